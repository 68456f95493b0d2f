Design notes
============

Each entry is a failure met while designing the channel, with its cause and
the fix that went in. Every figure comes from the schematic in ngspice unless
its note says it comes from an extracted layout. The
channel figures are from the frame, transfer, noise and bias benches run by
signoff, and the block figures from the block testbenches in benches/blocks
and benches/logic_cosim.sp, each run at the four corners with the corner's
model header ahead of it.

Input stage
-----------

**The gm peak was a cliff.** In DC sweeps of the stage with long NMOS loads
and an undegenerated M1 (the bias bench's circuit with the earlier sizes), gm
stayed within 1 percent of its peak over only 1 to 3 mV of gate voltage, and
the branch clamped about 35 photons past it. We degenerated M1 with about
0.6 kOhm of res_high_po and shortened the loads to 0.2 um. gm is now flat over
6 to 13 mV either side of the peak, and branch 1 tapers instead of clamping.

**Mismatch moved the load knee past the rest point.** With vrst at the gm
peak, the knee of branch 1 (where the saturating load MN1 clamps M1) lay only
about 30 mV of gate voltage below the rest point. The replica was two 0.8 by
0.2 um devices, whose threshold sigma is 19 mV each once the kit's short and
narrow device factors are applied, and MN1 was 8 by 0.2 um. The knee moved by
23 mV per sigma of the replica and 7 mV per sigma of MN1 (table in the
Mismatch section), so a few seeds in 24 had their rest point on the cliff.
The 24-seed transfer runs of the last sign-off run gave 0.22 mV for one photon at ss_hot sample 13 and
a gain spread of 0.32 at ss_cold. The fix is described in the Mismatch
section: loads and replica at L = 1 um, the replica at 4 by 1 um, a filtered
feed of 4 uA from L = 4 to 8 um devices, and vrst 12 mV above the gm peak on
the side away from the knee.

**The load current moved with the process.** In the same sweeps, loads of
0.15 um length let the rest current swing from 40 to 57 uA over the corners,
because the replica sees a large drain voltage and the loads a small one. At
0.2 um the current into sum at vrst stayed between 45 and 51 uA at every
corner. With the loads and the replica now at the same 1 um length it stays
between 38.6 and 42.6 uA with the third branch (bias table).

**The replica feed had 0.21 V of headroom at ss_cold.** At full scale vbn
reaches 1.41 V at 1.62 V, which left 0.21 V across the 32 by 8 um feed
device, near its saturation voltage at 4 uA (frame bench deck at ss_cold with
vbn saved, schematic). XPD and XPR are now 96 by 8 um, which lowers their
saturation voltage by about the square root of three. vdd less vbn is then
0.22 V, vbn minus sum moves 5.0 instead of 5.3 mV at ss_cold, and the bias
table moved by at most 1 mV.

**The gate falls below -0.1 V at ss_cold.** pfet_01v8 has about 1.05 V of
threshold at -20 C, so with the earlier 40 by 0.5 um M1 vrst was 0.42 V there,
and the gate reached about -0.27 V at 3e6 electrons (vrst from the bias table
less the 0.69 V swing). M1 is now 48 by 0.35 um and vrst 0.49 V at ss_cold,
so the gate reaches about -0.24 V. A wider M1 only lowers this
logarithmically, and M1 must stay a pfet_01v8. The reset switch's NMOS
junction is then forward biased by about 0.24 V at -20 C. The junctions are in
every transient (junction areas on both devices), so we measured what the
gate loses. In the frame testbench's deck at ss_cold (the deck that
``signoff sim signoff/maincompress.toml frame --corner ss_cold`` writes, run
again with v(in) and the vrst line's current saved), the gate's lowest level is
-0.237 V in the full-scale frame, and the charge that flows through the reset
switch from the end of the reset to the sample is 5 e, against 0.1 e in an
empty frame and 3e6 e collected. The junction currents (ibd and ibs of both
devices) read below 1 pA, the size of the simulator's gmin current. The
loss is negligible, so the plan's -0.1 V is not a limit here.

**The replica feed was the largest noise source at ss_hot.** The replica's
8 uA flowed into sum through XPR, whose gate followed the unfiltered flicker
noise of XMR, XMP and XPD, and the small replica devices. The feed is now
4 uA, XPR's gate is filtered by 1 MOhm of res_high_po into 10 pF of MOS
capacitance (pole near 16 kHz), and XPD, XPR are long (L = 8 um). We judge the
shares with a .noise of the current into a held sum
(benches/blocks/stage_noise.sp, ``benches/blocks/screen.py ss_hot --noise``),
weighted by 64 sin^4(pi f T) cos^2(pi f T) / (2 pi f Cf)^2 with T = 48 ns and
Cf = 3.1 pF. The gain at the integrator output is the transfer's one-photon
signal at ss_hot over 3000 e, divided by a follower gain of 0.93 (0.96 uV/e
now, 0.79 uV/e before). These are estimates from .noise.

.. list-table::
   :header-rows: 1

   * - Source at ss_hot
     - Earlier stage
     - Now
     - Budget
   * - M1, white and flicker
     - 159 e
     - 134 e
     - 140 e
   * - rest of the stage (M2, loads, degeneration)
     - 163 e
     - 111 e
     - 100 e
   * - bias and replica
     - 504 e
     - 68 e
     - 50 e
   * - subtraction mirror
     - 170 e
     - 138 e
     - 120 e
   * - these blocks together
     - 579 e
     - 233 e
     - 

The bias share is still above its 50 e budget. The 4 uA that still enters
sum carries the noise of XPR itself, which the filter does not reach. A replica whose current
does not enter sum (its source on vref, for example) would remove it, at the
cost of vbn no longer following sum.

**The curve was too flat from 100 to 200 photons (partly open).** A code
step under sqrt(n)/4 photons of the 10-bit, 0.5 V ADC (0.488 mV LSB) needs an
incremental gain of at least 4 LSB / sqrt(n), 1.95 mV / sqrt(n), whose
integral is 3.9 mV sqrt(n). The transfer bench prints sqrt_slope_ratio, the
least ratio over neighbouring sweep points from 30 photons up of the signal's
rise to that integral's rise, (s2 - s1) / (3.9 mV (sqrt(n2) - sqrt(n1))).
This secant ratio is exact for a square-root curve and is a design figure,
not a row. We aim for at least 1.15 at ss_cold and ss_hot.

Branch 1 is linear up to its knee near 55 photons and then clamps, and branch
2 alone gave too little between 100 and 200 photons. A third branch now fills
that gap. It is a copy of branch 2 with about 17 kOhm of degeneration (R3)
and a 5 by 1 um load (MN3, 1.25 times the replica), so it rests near 0.7 uA
and clamps at 4.1 to 4.5 uA near 300 photons. Because branch 2 grows faster
than linearly, most of the full scale was spent above 400 photons, so R2 went
from 34 to about 51 kOhm to make room for branch 3 within the full scale at
ff_cold. The rest current rises by about 0.7 uA (bias table), and branch 3 adds
about 4 percent to the one-photon gain.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Least ratio, ss_hot
     - Least ratio, ss_cold
     - Full scale, ff_cold
     - Why it fell short
   * - Earlier stage (0.2 um loads, vrst at the gm peak)
     - 0.92 (100 to 200 photons)
     - 
     - 
     - The short loads taper branch 1 softly, but not past about 100 photons.
   * - Long matched loads, vrst 12 mV above the peak
     - 0.56 (100 to 200 photons)
     - 0.71 (100 to 200 photons)
     - 473 mV
     - L = 1 um loads clamp harder, so branch 1 adds almost nothing past 100 photons.
   * - Branch 2 stronger or bent earlier (DC sweeps only)
     - 0.8 to 1.0 in the DC estimate
     - 
     - about 600 mV
     - R2 of 12 kOhm lifts 100 to 200 photons, but the full scale at ff_cold
       rises too far. A smaller MN2 (8 to 14 um at L = 1, or 3 to 6 um
       at L = 0.2 to 0.3) clamps branch 2 above 300 to 400 photons, where the
       curve goes flat.
   * - 4: third branch (R3 17 kOhm, MN3 4 by 1 um), R2 unchanged
     - 1.29 (100 to 200 photons)
     - 1.13 (200 to 400 photons)
     - 501 mV
     - The full scale at ff_cold passes the 500 mV of the specification.
   * - 5: third branch (MN3 5 by 1 um), R2 of 51 kOhm (this design)
     - 1.05 (400 to 700 photons)
     - 1.18 (400 to 700 photons)
     - 468 mV
     - Met at ss_cold. At ss_hot the weaker branch 2 leaves 400 to 700
       photons short.

Attempt 5 gives a full scale of 296 mV at ss_cold, 268 mV at ss_hot and
355 mV at tt, one photon of 3.45, 2.94, 4.66 and 3.61 mV at ss_cold, ss_hot,
ff_cold and tt, and a least ratio of 1.46 at tt. Attempt
4 gave 324 and 288 mV of full scale at ss_cold and ss_hot. Over the 24
mismatch seeds of ``signoff sim signoff/maincompress.toml transfer --corner
ss_hot --samples 24`` (schematic), attempt 5 gives one photon of 2.89 to
3.01 mV, a full scale of 243 to 295 mV, an end gain ratio of at most 0.034,
a gain spread of 1.3 percent and a least ratio of 1.02 to 1.07. The 24-seed
run at ss_cold has not been made yet. The second row and
rows 4 and 5 come from ``signoff sim signoff/maincompress.toml transfer
--corner ss_hot --samples 0`` (and ss_cold, ff_cold) on the schematic. The DC
estimate maps the stage's DC current onto the held signal with a gain fitted
to the transfer. Above 100 photons the transfer's ratio is about 0.72 of the
DC estimate, because sum rises and the gate capacitance grows at large
signals, so we look for at least 1.6 in the DC estimate.

The DC estimate shows where the rest of the margin lies. Between R2, R3 and
MN3 we could not lift the least DC ratio at ss_hot above about 1.6 while
holding the DC full scale at ff_cold to that of the second row, because
branch 1 still spends about 150 mV at ss_cold on its first 50 photons. With
vrst at the gm peak instead of 12 mV above it, and attempt 5's branches, the
DC estimate gives the same least ratio (1.46 at ss_cold and 1.47 at ss_hot)
with a full scale about 60 mV lower at every corner, which would leave room
for a stronger branch 2. The rest current then rises by about 4 uA (46.6 uA
at ss_hot, inside the trim range) and the knee margin falls to about 30 mV.
This needs a new rule for the bias table and the 24-seed runs, and has not
been tried in the transfer yet.

**The second window saw a flat step from 85 to 100 photons.** The model
bench's stage frames (the stage with its reset switch, detector and bias,
sum held at vref, a photon-like charge in cycle 9, current of the second
window less the first) gave at ss_hot a step of 14.66 uA at 85 photons and
14.53 uA at 100, where the DC curve gives 14.07 and 14.42 uA. The channel
itself, run by hand at ss_hot on the extracted core with frames of 80, 85,
90, 95, 100 and 110 photons after an empty frame, held 160.53, 161.83,
162.03, 162.02, 162.22 and 163.22 mV. Between 85 and 100 photons that is a
code step of about 19 photons where sqrt(90)/4 = 2.4 is allowed. The
transfer bench's points at 50 and 100 photons could not see it. Past branch
1's knee MN1 saturates, and d1 climbs toward the rail for some 50 ns (0.62 to
1.63 V at tt after a 60 mV gate step, the stage alone). M1 then sits in
triode, and its gate-drain capacitance pulls the floating gate back up during
the second window. Larger charges settle sooner, so the window's step
flattens. A low-Vt PMOS from d1 to vss with its gate on sum and its body on d1
(XMC1, 8 by 0.35 um) is off at rest and, past the knee, holds d1 0.4 to 0.6 V
above sum (0.93 and 1.18 V at tt for gate steps of 60 and 200 mV). d1 now
settles within 40 ns. The same clamp on d3 (XMC3, 2 by 0.35 um) removed a
smaller dip where branch 3 hands over to branch 2 near 280 photons. The
model's code step over sqrt(n), which had no finite value at ss_hot before
the clamps and was 0.35 (ss_hot) and 0.285 (ss_cold) with the d1 clamp
alone, is 0.217 and 0.221 with both, with the one-photon signal 1 % lower and the full scale
at ff_cold 2 mV lower (``signoff sim signoff/maincompress.toml model``
and ``transfer``, each ``--corner ss_hot`` and ``ss_cold``, extracted core).
Before the clamps, three changes of branch sizes had been tried against the
DC curve: moving branch 3's clamp later with R3, MN3 and R2 (best 0.252 with
the ff_cold full scale held under 475 mV), a clamp on branch 2 to cap the
full scale at ff_cold (it clamped first at ss_cold, 1.7 to 2.9 at 1000
photons), and the d1 clamp alone (0.35 at ss_hot, at the branch 3
handover).

**The clamps draw up to 0.26 mA a pixel at full scale, and a limiter did not
hold the code step (attempt 1).** XMC1 and XMC3 shunt M1's and M3's excess to
vss with nothing to bound it, so a full-scale frame draws 475 uA against 371
uA for an empty one at tt, and the ratio stays near 1.28 (frame bench, row
supply_full_ratio, which is listed as open). The first attempt drained each
clamp into a node held at vss by a sink on vbn (1.1 by 1 um for M1, 0.42 by
4 um for M3), and that node drove a PMOS limiter between vdd and R1 or R3
(40 by 0.15 um and 4 by 0.15 um, R1 shortened to 2.6 um and R3 to 15.25 um to
keep the degeneration). At rest the clamp is off and the limiter is about
0.1 kOhm of R1, so vrst and gm moved by at most 1 mV and 0.002 mS. Past the
knee the clamp's current lifts the node and the limiter holds M1 at MN1's
current plus the sink's, 94 to 122 uA against 172 to 430 uA without it. A
full-scale frame then drew 1.07 to 1.11 times an empty one at the four
corners, and 0.739 mW at tt with every frame at full scale. It was drawn, and
signoff/input_stage.toml passed. A limiter with its gate on vss instead would
have been 3 to 4 kOhm in M1's source, more than all of R1.

Two faults took it out again. The model's code step over sqrt(n) rose to
0.270 at ss_cold (at 252 photons) and 0.252 at ss_hot (at 300), against 0.25:
the slope fell from 0.39 mV per photon between 150 and 200 photons to 0.11
between 260 and 300 at ss_cold, where the limiters take the gm that MN1's
and MN3's rising drains used to add (``signoff run
signoff/maincompress.toml`` on the extracted stage, model bench). The
transfer bench's secants had not shown it (least ratio 1.15 at ss_hot). Where
the limit sets in moves the loss between the corners: a sink of 1.6 by 2 um
gave a least secant ratio of 1.16 at ss_cold, one of 1.8 by 1 um 1.13 at
ss_hot. And with the limiters in, gmin and source stepping failed at the
channel's operating point for some mismatch seeds (sample 21 at ss_cold in
the sign-off run), and on the schematic ngspice's transient fallback stalled
for over 10 minutes on the model bench's integrator frames at ss_cold. The limiters also made most points past
the knee of the bias bench's gate sweep need gmin stepping. The design and its
layout are in commit bf9492a, for a second attempt that limits branch 1 only,
above the stretch where branch 3 hands over.

**The bias bench's sweeps.** The bias bench now finds the gm peak with a
coarse sweep and sweeps 100 mV either side of it finely, and holds the gate
at 1.6 V, where the stage is off, under its reference sweeps. ``make bias``
takes 21 s for the four corners side by side.

Mismatch
--------

The kit's mismatch model is switched on in the model header by
``MC_MM_SWITCH=1`` and a seed (``.option seed=N``), which is how a signoff
run with ``--samples`` differs from its nominal header. Every subcircuit
instance then draws once: the MOS threshold (sigma 3.356 mV um / sqrt(WL)
for nfet_01v8 and 5.856 mV um / sqrt(WL) for pfet_01v8), the sheet
resistance of a poly resistor's body and head, and the MIM capacitance.
For nfet_01v8 the kit multiplies the threshold sigma by a short and narrow
device factor, 2.25 at 0.8 by 0.2 um, 1.35 at 8 by 0.2 um and about 1.1 at
L = 1 um. Copies made with m share the draw of their instance.

We made the tables below with the stage and bias DC bench
(benches/blocks/stage_sweep.sp, run by ``benches/blocks/screen.py CORNER
--sensitivity``). It holds sum at 0.55 V, sweeps the gate and reads the
current into sum. Each device in turn is moved by one sigma of its own
mismatch, a threshold shift applied as a DC source in series with its gate
and a resistor as the length change that moves it by one sigma. The gain
change is the change of gm over one photon (0.69 mV) below vrst, and the knee
is the gate voltage where gm has fallen to half its peak on the clamp side.
A group with several devices adds them as root sum of squares. The
subtraction mirror adds a current into a held sum that does not depend on the
gate, so it moves neither gain nor knee. Its mismatch changes the current
that the trim search then matches.

Sensitivity of the earlier stage, per sigma of each group (vrst at the gm
peak, 0.419 V at ss_cold and 0.585 V at ss_hot):

.. list-table::
   :header-rows: 1

   * - Group
     - One sigma
     - ss_cold gain
     - ss_cold knee
     - ss_hot gain
     - ss_hot knee
   * - M1, 40 by 0.5 um
     - 1.31 mV
     - 0.03 %
     - 1.3 mV
     - 0.01 %
     - 1.5 mV
   * - M2, 4 by 1 um
     - 2.93 mV
     - 0.05 %
     - 0
     - 0.06 %
     - 0
   * - MN1, 8 by 0.2 um
     - 3.58 mV
     - 3.2 %
     - 7.0 mV
     - 3.2 %
     - 6.5 mV
   * - MN2, 8 by 0.3 um
     - 2.66 mV
     - 0
     - 0
     - 0
     - 0
   * - replica, two 0.8 by 0.2 um
     - 18.9 mV each
     - 7.9 %
     - 23.0 mV
     - 9.6 %
     - 22.6 mV
   * - replica feed (XMR, XMP, XPD, XPR)
     - 1.0 to 1.4 mV
     - 1.1 %
     - 2.9 mV
     - 1.2 %
     - 2.8 mV
   * - R1, 0.84 kOhm
     - 1.8 %
     - 0.5 %
     - 0.8 mV
     - 0.4 %
     - 0.8 mV
   * - R2, 27 kOhm
     - 0.7 %
     - 0.02 %
     - 0
     - 0.01 %
     - 0
   * - subtraction mirror
     - 
     - 0
     - 0
     - 0
     - 0

The replica sets the knee current of both loads, and the knee in gate
voltage moves by about 1.2 times its threshold error, so its 13 mV of
combined sigma put the knee 23 mV away per sigma. With the peak only about
30 mV above the cliff, ten of the 48 seeds at the slow corners lost most of
their gain.
The same bench over the 24 seeds at ss_hot gave a gm spread of 0.23 and
0.075 mS in the worst seed, against 0.29 mS nominal, which agrees with the
transfer runs.

The stage now works as follows. The loads and the replica share L = 1 um,
MN1 is 54 by 1 um and MN2 27 by 1 um, and the replica is one 4 by 1 um device
fed with 4 uA. The feed mirror (XMR, XMP) is at L = 4 um and the PMOS pair
(XPD, XPR) at 96 by 8 um. M1 is 48 by 0.35 um with about 1.1 kOhm of
degeneration at ss. vrst is placed 12 mV above the gm peak, on the side away
from the knee (``make bias``, REST_OFFSET in benches/run.py), which leaves
about 40 mV from the rest point down to the knee on nominal devices
(knee_margin_mv in the bias table). Sensitivity of this stage, made the same
way at the bias table's vrst:

.. list-table::
   :header-rows: 1

   * - Group
     - One sigma
     - ss_cold gain
     - ss_cold knee
     - ss_hot gain
     - ss_hot knee
   * - M1, 48 by 0.35 um
     - 1.43 mV
     - 0.64 %
     - 1.5 mV
     - 0.51 %
     - 1.5 mV
   * - M2, 4 by 1 um
     - 2.93 mV
     - 0.06 %
     - 0
     - 0.05 %
     - 0
   * - MN1, 54 by 1 um
     - 0.47 mV
     - 0.07 %
     - 1.0 mV
     - 0.08 %
     - 1.0 mV
   * - MN2, 27 by 1 um
     - 0.67 mV
     - 0
     - 0
     - 0
     - 0
   * - replica, 4 by 1 um
     - 1.84 mV
     - 0.22 %
     - 4.3 mV
     - 0.26 %
     - 4.3 mV
   * - replica feed (XMR, XMP, XPD, XPR)
     - 0.4 to 1.0 mV
     - 0.11 %
     - 1.8 mV
     - 0.12 %
     - 1.6 mV
   * - R1, 1.1 kOhm
     - 1.4 %
     - 0.75 %
     - 1.0 mV
     - 0.71 %
     - 1.0 mV
   * - R2, 35 kOhm
     - 0.65 %
     - 0.01 %
     - 0
     - 0.01 %
     - 0
   * - subtraction mirror
     - 
     - 0
     - 0
     - 0
     - 0

The knee now moves by about 5 mV per sigma of all groups together, against
about 40 mV of margin. The gain spread is set by M1 and R1, whose current and
degeneration set gm at the rest point. The DC bench over the 24 seeds
(``benches/blocks/screen.py ss_hot --vrst 0.642`` and ``ss_cold --vrst
0.488``) gave a gm spread of 1.0 percent at ss_hot and 1.1 percent at
ss_cold, and at least 33 mV from the rest point down to the knee in every
seed.

The transfer runs over the 24 seeds (``signoff sim signoff/maincompress.toml
transfer --corner ss_hot,ss_cold --samples 24 -j 2``, schematic) confirm
this:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
     - Limit
   * - one photon, least of 24
     - 3.09 mV
     - 2.62 mV
     - at least 2 mV
   * - least rise
     - 3.09 mV
     - 2.62 mV
     - at least 0.05 mV
   * - full scale, largest
     - 320 mV
     - 280 mV
     - at most 500 mV
   * - end gain, largest
     - 0.045
     - 0.048
     - at most 0.25
   * - gain spread, sigma over mean of one photon
     - 0.0138
     - 0.0126
     - at most 0.03
   * - trim code
     - 7 to 15
     - 20 to 28
     - 0 to 63

The stretch target of 1 percent gain spread is still missed. The largest
share is R1's head resistance (about a third of R1), which a wider resistor
would reduce.


Reset level
-----------

The gate's reset level is made in the pixel by design/rest_level.spice. A
copy of R1 ten times over and a 34 by 1 um PMOS in its own well carry a
reference current of 1.84 to 2.71 uA (a tenth to a fifteenth of branch 1's),
so the level follows vdd, temperature and M1's process. A loop integrates the
replica's current less the reference on a 6 pF node (hold), and an lvt NMOS
follower from vdd drives the level from hold. The replica senses the level
only while phi_a or sample is on, so the loop is held through the reset. The
bias table gives the reference current of each corner, in 10 nA steps, for
the level that the rest-point rule finds (``make bias``).

**A loop that sensed its own output rang and overshot after every reset.**
The first cut sensed the level continuously. When the reset switch connected
a full-scale gate, the level fell by about 0.6 V, hold slewed to the rail,
and the level overshot by 0.25 to 0.45 V before it came back through the
reference current alone. The follower's pole with the gate on the level
(its gm over 0.7 pF) also sat under the loop's crossover, so the level rang
for 60 ns after the reset opened (scratch decks of the generator, reset
switch and 0.63 pF gate at the four corners). The replica now senses the
level through small switches that are open through the reset, so the gate's
charge never reaches the loop, and the follower settles the gate onto the
held level with all the current it needs.

**Sensing switches on rst captured part of the gate's dip.** With the sense
switches opened by rst, the reset switch began to conduct before the sense
switches had opened, and hold ended 40 to 55 mV high after a full-scale
frame. They are now closed by phi_a and sample, which open 6 ns before the
reset closes and stay open until 12 ns after it opens. The gate then ends
the reset within 0.02 to 0.07 mV of the level that the generator held before
it (``signoff sim signoff/reset_switch.toml reset_switch`` at the four
corners, the switch extracted, the generator from its schematic).

**The loop capacitor was a drain junction.** The first hold capacitor was
written with hold on the device's first port, which is its drain in the
kit's d g s b order, so it gave about 4 fF instead of 0.5 pF. The loop then
had no dominant pole. The capacitors now have their gate on the node.

**One of M1's fingers as the replica gave 5.7 mV of level per sigma.** A
6 by 0.35 um PMOS, an exact copy of one finger of M1, has a threshold sigma
of 5.7 mV over 16 seeds at ss_hot, against 1.4 mV for 14 by 1 um and 1.5 mV
for M1 itself. The gm plateau falls about 0.6 percent per mV on either side
of the rest point, so that alone would have given about 3 percent of gain
spread. The replica is 34 by 1 um, and its longer channel moves the level by
tens of mV, which the reference current of each corner takes up.

**The reference current's source resistance moved the level by 3.5 mV.**
The channel's fixture feeds every reference current through 10 MOhm from
vdd, and the first bias bench fed the generator from an ideal source. The
extra 0.12 uA put the level 3.5 mV below the table's at tt. The bias bench
now feeds it the same way.

**An operating point with the loop held has no solution.** With phi_a and
sample both off, hold is a floating node, and ngspice's operating point is
then not defined. The trim search, the gate sweep of the model bench, the
noise decks and the loop bench's reset and flat-top configurations hold
sample on, which closes only the follower's sample switch besides, and the
sequencer bench's hold pulse holds sample on with the reset until the first
frame.

**The sense switches first followed the drivers' sample.** They were driven
from sample_d, which the drivers now close only once phi_b's gate line is up.
The DC benches (trim search, noise, the model's gate sweep) hold sample on
without phi_b, so the loop stayed open there and the trim search failed. The
generator now reads the phase lines ahead of the drivers through inverters of
its own.

**The level adds noise to the gate that the reset freezes.** With a stiff
source the gate froze its kTC, 87 uV at ss_hot, which came to 53 e. The
generator's loop and follower add their own, and the gate's noise in reset is
133 uV over 1 kHz to 10 GHz, 81 e through the frozen-reset weight of 0.55
(``signoff sim signoff/maincompress.toml noise --corner ss_hot``, extracted
core). ENC is 286 e. The loop's own drift while it is held, 66 ns from the
sample opening to the reset opening, is not in the estimate. By hand it is
about 30 uV (the replica's and sink's current noise, about 1e-24 A^2/Hz,
integrated on 6 pF for 66 ns), which through the same weight is about 18 e
in quadrature and would raise ENC by under 1 e. A larger loop
capacitor lowers the loop's share, at about 130 um^2 per pF.


Integrator and filter
---------------------

**One photon gave 1.7 mV at ss_hot, first with Cf = 5 pF and again with
3.8 pF.** The capacitor corner raises Cf by about 10 percent at the slow
corners, and gm is lowest at ss_hot. Cf is now three 22.5 um squares of
cap_mim_m3_1, about 3.1 pF, which gives 2.2 mV at ss_hot. The full scale at
ff_cold then reaches 0.4 V, so vpre was lowered from 0.45 to 0.43 V, and the
second integration starts near 0.67 V to keep the OTA output above 0.25 V.

**The OTA's DC gain was 42 dB.** The PMOS mirror sources were in triode and
the short folding sources had a low output resistance. Lvt mirror devices, a
re-biased cascode gate and longer folding sources give 54 to 55 dB.

**Flip settling took 9.9 ns at ss_hot.** The switches' own capacitance on sum
and on the plates set the settling, not their resistance. Smaller switches
(6 um on sum, 16 um on ota_out) settle the flip in 9.1 ns.

**Phase margin fell to 59 degrees at ss_cold** with ota_out high while sinking,
where the ota_out-side switch is resistive. A 16 um switch there and a folding
current at least equal to the tail current restored 67 degrees or more. The
present OTA has a folding current below its tail current, and the loop bench's
full-scale configurations keep 66 degrees or more at every corner.

**The NMOS cascode of the OTA was in triode with ota_out at 0.25 V.** Wider,
lower-Vdsat folding sources and a resized cascode-gate diode kept the folding
nodes near 0.15 V. With the present 2 um folding sources they sit near 0.18 V
at ss_cold.

**The OTA's cascode-gate lines took a 24 mV kick at each flip.** They carry
only about 3.6 uA. MOS decoupling of 0.8 pF and 0.5 pF now holds them.

**The loop bench hid 49 degrees at ff_cold.** Its lumped 0.6 pF on sum and
0.15 pF on ota_out left out the stage, mirror, replica, follower and ADC
load. The loop bench now opens the loop inside the channel itself: it writes a
copy of design/channel.spice whose OTA drives a separate node, places Tian's
two probes between that node and ota_out, and holds the switches as each phase
leaves them (reset, phi_a, flat top, phi_b with the sample closed), with the
gate at rest and at full scale (vrst less 0.69 V). With the former OTA the
worst margin was 48.6 degrees at ff_cold in the reset and flat-top
configurations (unity, 201 MHz crossover), and 56.8 degrees at tt
(``signoff sim signoff/maincompress.toml loop``, schematic). Note that the
integrating configurations have little loop gain below a few MHz, because the
stage's conductance at sum (about 12 uS) takes the current that Cf would carry.

**The OTA could not hold sum at full scale.** Sinking the full-scale current
(23 to 29 uA over the corners, gate at vrst less 0.69 V) took 46 mV across
the input pair at ss_cold, and vbn minus sum moved 7.5 mV at tt. The tail now
carries about 160 uA at tt into a 160 um pair, and each cascode branch about
35 uA. Sum now moves 25 mV at full scale at tt and ff_cold (loop bench), and
vbn minus sum 4.6 mV at tt, 3.6 mV at ss_hot, 2.3 mV at ss_cold and 4.4 mV at
ff_cold (frame bench). This is still above the 1 mV of the plan. A smaller
excursion needs a class-AB output or a stage whose drive does not depend on
sum. The channel draws 0.704 mW at tt (frame bench), 0.155 mW more than before.

**The larger pair moved the crossover to 211 MHz and the margin to 52
degrees.** A load of about 0.6 pF (cap_mim_m3_1, 17.3 um square) through about
0.9 kOhm of res_high_po is now placed on ota_out. The resistor puts a zero near
the folding-node pole. The worst margins are 61.8 degrees at ff_cold, 67.5 at
tt, 72.0 at ss_hot and 73.2 at ss_cold, each in the unity configuration at
rest (loop bench, schematic). Without the resistor a 0.6 pF load gave 58
degrees at ff_cold, and 1.35 kOhm pushed the small flip's settling to 10.0 ns
at ss_hot.

**The flip settles within 10 ns.** The OTA settling testbench
(benches/blocks/ota_settle.sp, 0.1 percent of the step) gives 8.0 and 9.7 ns at
ss_hot, 8.3 and 8.6 ns at ss_cold, 9.0 and 9.0 ns at tt and 7.3 and 7.2 ns at
ff_cold, for the full-size and the empty-frame step. The former OTA gave 9.0
and 6.9 ns at ss_hot.

Follower and sample switch
--------------------------

**The sample switch had a dead band near 0.9 V at ss_cold.** A standard
pfet_01v8 and nfet_01v8 pair both turn off there at 1.62 V. The switch's PMOS
is now a pfet_01v8_lvt.

**Follower settling left 1 mV after 48 ns.** The source node's step coupled
into the bias line of a long current source, which took 17 ns to recover. The
source units are now 20/1 um, with a quarter of the gate area.

**The hold step was 4 to 6 mV and depended on the signal.** The wide switch's
channel charge landed on the sample. A smaller switch with half-size dummies
on out brings it within 0.2 mV.

**The follower's bias line carried the reference chain's noise into the
sample.** The bias block's follower sink, the follower's bias diode and the
reference diode behind them reach the current source four times amplified,
and with the filter weights of the noise bench they gave about 135 e of the
ENC at ss_hot (noise bench at ss_hot, schematic, before and after). An RC of
about 20 kOhm into 2 pF of PMOS gate capacitance now sits between the diode
and the source devices. Its 40 ns time constant keeps the gate line's kick
from the source node (1 to 2 mV in a full-scale frame at tt) from reaching the
next frame, and recovery stays at 0.05 mV (frame bench at tt).

Subtraction mirror
------------------

**Trim steps were not monotonic.** Multi-finger and narrow devices do not scale
with width in the kit's models. Every trim cell is now made of identical
1 um by 4 um units.

**The trim range started 17 percent below the stage current.** The main output
was cut from 40 to 38 uA, so the range covers about 38 to 60 uA.

**Mirror noise was above 2 pA/sqrt(Hz).** Degeneration of 0.2 V set about
4kT I / V_R. It is now 0.25 V, and the gate filter is 1 MOhm into about 10 pF
of MOS capacitance, so the filter's own noise stays low in band.

**Mirror noise looked above its budget in the stage's own estimate.** With
the main output cut to 34 uA the .noise estimate of the Input stage section
gave 138 e at ss_hot against the 120 e of the architecture's Noise section.
That estimate takes a nominal held gain. The noise bench of the whole channel,
with the held gain of its own transient (0.975 uV/e), gives the mirror 101 e
at ss_hot (``signoff sim signoff/maincompress.toml noise --corner ss_hot``,
schematic), within the budget, so the mirror was left as it is.

**Trim units shared one mismatch draw.** The cells were single instances with
m = 2 to 32 and one shared resistor, so the units of a cell drew one threshold
and the simulated spread of a cell was that of one unit. Every unit is now
its own 1 by 4 um instance, so the binary weights get their real spread.

**A resistor per trim unit took 46 mm of poly.** Each of the 63 units first had
its own 727 um res_high_po, about 46 mm of resistor in all and 63 extra
devices in every run. The units of a cell now share one resistor of 727 um
over the unit count, as before, which keeps 0.25 V of degeneration in 1.4 mm
of poly. The layout draws a cell's resistor as one string of segments, each
with its own mismatch draw, which together spread like one resistor of the
same area. Over the 24 seeds the steps stay between 0.21 and
0.40 uA at ss_hot and ss_cold, so the trim stays monotonic
(``benches/blocks/screen.py ss_hot --trim`` and ss_cold, the mirror alone with
sum held at 0.55 V, schematic).

**The trim range started above the new stage's rest current.** With the
replica current halved and the loads at 1 um, the current into sum at vrst
is 37.8 to 42.0 uA (bias table). The main output was cut from 38 to 34 uA
(four 12.75 um units, XRO lengthened to keep 0.25 V), so the range covers
about 34.5 to 55 uA.

Drivers and sequencer
---------------------

**The unity gaps leave their window at the passive crossings.** The gaps
are the difference of two poly RC delays read by low-threshold gates, so they
follow the resistor corner while the gates follow the process. With low
resistors and the slow process they fall to 0.26 ns, and with high resistors
and the fast process they reach 0.54 ns, against 0.3 to 0.5 ns (``make
crossings``, schematic, doc/crossings.rst). No pair overlaps there, and one
photon and recovery hold, so this is listed as open rather than mended. A delay
whose resistor and transistor parts track, such as a current-starved stage
biased from a poly resistor, would hold the window.

**The sequencer counted twice per clock in ngspice.** The adc_bridge passed
through the unknown state, and Verilog counts both 0 to x and x to 1 as rising
edges. The bridges now have one threshold at vdd/2.

**Delaying only the turn-on edge shortened the phi windows** to about 47.6 ns.
Each phase switch (phi_a, phi_b and sample) now has the same path, with one
RC delay on both edges, so both windows move together. The unity switch opens
through a single inverter and closes through a longer RC.

**pre closed before phi_b opened.** At cycle 24 to 25 the earlier drivers
let pre and phi_b conduct together for 0.041 ns at tt and 0.034 ns at ss_cold
(the frame bench's gap_pre_phi_b_ns with those drivers), because the pre path
had the same delay as phi_b. For that moment vpre was tied to sum and vref to
ota_out. pre now closes on the unity switch's late edge, so it follows phi_b
by the same gap as unity does.

**The drivers took most of the channel's devices and CPU time.** Two-section
RC delay pairs with gate chains for corner compensation came to 224 of the
channel's 307 devices. Each path now has a single poly RC delay read by one
low-threshold gate, so the drivers have 94 devices and the channel 177. The
one-core user time at ss_cold went from 71 s to 39 s for a frame run and from
176 s to 92 s for a transfer run, with the two benches run side by side on a
shared machine (``signoff sim signoff/maincompress.toml frame --corner ss_cold
--samples 0 -j 1``, and the same for transfer). On a quieter machine the new
drivers took 25 s and 65 s.

**Standard gates reading an RC node spread the gaps over the corners.** With
standard-threshold sense gates, benches/logic_cosim.sp gave unity gaps of 0.33
to 0.34 ns at ff_cold and 0.52 to 0.73 ns at ss_cold. Near its switching point
at ss_cold a standard gate is close to subthreshold, so on a ramp of 0.3 to
0.8 ns it adds up to 0.4 ns. Low-threshold NAND and inverter devices bring
the gaps to 0.34 to 0.42 ns at all four corners in the same bench.

The frame bench measures every switch on its gate overdrive, the
gate-source voltage of each device less the threshold of its type, so a
switch counts as closed while one of its devices conducts. The thresholds come
from one probe device of each type in the bench, with its source at 0.5 V,
so the bench names no device inside the channel and still runs when a fault
removes one. It prints the least gap of
every pair that must never conduct at once, the largest gap of a unity
handover, the two integration windows and their largest mismatch. The pairs
are unity and phi_a, unity and phi_b, phi_a and phi_b, pre and phi_a, pre and
phi_b, rst and phi_a (the reset must be released before the first
integration), and sample with pre and with rst (the output is held from cycle
23 on). These are the frame bench's figures on the schematic at the four
corners (``signoff sim signoff/maincompress.toml frame --corner C -j 1``):

=======  ============  ==========  ========  ==========  =========
Corner   unity         pre after   least     window      sum
         handovers     phi_b (ns)  gap (ns)  mismatch    excursion
         (ns)                                (ns)        (mV)
=======  ============  ==========  ========  ==========  =========
tt       0.39 to 0.42  0.41        0.39      0.041       54.9
ss_cold  0.39 to 0.43  0.43        0.39      0.056       47.4
ss_hot   0.40 to 0.43  0.43        0.40      0.053       52.6
ff_cold  0.37 to 0.39  0.38        0.37      0.033       53.9
=======  ============  ==========  ========  ==========  =========

Each window is about 48.15 ns, since the RC delays a closing edge slightly
more than an opening one. This is the same for every phase switch, so the two
windows still agree. The sum excursion is sum at the full-scale frame's
sampling instant against the empty frame before it. It comes from the OTA's
limited sinking current, not from the switch timing.

**ota_out still falls to 0.22 V for about 0.3 ns at the full-scale reset** at
ss_cold (the frame bench's deck run by hand with ota_out saved). When phi_b
opens, sum is still about 50 mV above vref, and the OTA slews its lightly
loaded output down until unity closes 0.4 ns later. The earlier drivers gave
0.25 V at the same point. The sample has opened 6 ns before, so the held value
is not affected. The OTA's output current sets this, not the drivers.

**Break-before-make from the partner's gate line.** The former drivers made
each gap open-loop from a poly RC, which gave 0.3 to 0.5 ns. The routed
sequencer alone spreads the phases by 0.4 ns and the array adds more, so a
skew between lines could close one switch before its partner had opened.
Each closing edge is now gated by an inverter that reads the partner's driven
NMOS gate line and trips near 0.7 V, below where the switch stops
conducting. The gap is then the sense, the gate and the output stage, 0.19 ns
at ff_cold and 0.44 ns at ss_cold, for any skew. Openings pass straight
through, so the windows are set by the phase lines alone and agree within
0.03 ns.

**Sample closing while unity is closed.** With the unity line 1 ns late, the
empty frame after full scale moved by 0.83 mV at tt. The sample switch closed
while unity was still closed, and its kick from the previous held value
passed through the follower to ota_out. From there it reached sum, which was
still tied to ota_out, and was taken into the next window. Rerunning at
reltol 1e-4 gave the same memory, and delaying unity's opening edge alone
reproduced it. sample now closes only once phi_b's gate line is up. Cf is
then in the loop when the kick arrives, and the recovery at that skew is
0.048 mV.

**Windows start when unity opens.** The current that flows in the gap before
a phase switch closes is held on sum's 1.2 pF and then moved onto Cf, so
integration starts at unity opening, not at phase closing. The frame bench
reads window 1 from unity opening to phi_a opening and window 2 from unity
opening to sample opening. A line skew moves the gain only through window 2,
by about 0.23 to 0.26 % for every 0.1 ns between unity and sample.

Noise estimate
--------------

ngspice has no periodic noise analysis, so ENC is a .noise estimate at the
operating point of the second integration (phi_b and sample closed), weighted
by the filter's transfer from each source to the held sample. Every source's
density at ota_out and at out comes from two .noise runs, and three AC runs of
the same operating point give the transfers that the weights need. The held
value is then divided by the held charge gain of a short transient at the same
corner (settle, empty and one-photon frames of the frame testbench).

The sources fall into four groups:

- A current into sum (input stage, M1, mirror, bias, reset switch) is
  integrated over the second window less the first and divided by Cf. For a
  stationary spectrum at the integrator output this is the weight
  64 sin^4(pi f T) cos^2(pi f T), with T = 48 ns. The bench also adds the
  voltage that the current leaves on sum through the OTA's finite
  transconductance, from the AC transfers of a current into sum.
- A voltage s on sum (the OTA's own noise and the vref line) enters as
  (1+a) s(3T) - a s(2T) - a s(T) + a s(0) with a = C_sum / Cf, plus the
  current that s drives through the conductance g at sum, which is integrated
  like signal. Both paths are summed before squaring. a and g/Cf come from the
  AC ratio of ota_out to sum, which is 1 + a + g / (j w Cf) for such a source
  (at ss_hot a = 0.24 and g = 11.6 uS).
- The switches in series with Cf in the second integration are sampled once
  at 3T.
- The follower, sample switch and ADC capacitor count once at out. The bench
  takes, for every group, what it adds at out beyond the follower's transfer of
  its ota_out density.

Two corrections keep the estimate close to the transistors. Every term but the
direct s(3T) reaches the sample as charge on Cf, which follows sum only through
the switches in series with Cf (a pole near 80 MHz at ss_hot), so those terms
are filtered by the measured ratio of the voltage across Cf to sum less
ota_out. The terms of the second window are still moving when the sample
opens, so they also pass the follower and sample switch (about 5 ns). The
precharge leaves kT/Cf on Cf every frame, with Cf taken from the AC run, and it
is part of enc_e. The sweeps start at 10 kHz. Slower drifts of the OTA's offset
pass to the output with a weight of one and are treated as a pedestal.

The AC plateau of the charge gain reads 0.92 uV/e at ss_hot at out, the
transient 0.81 uV/e (noise bench, schematic). The AC plateau only sees the
integrating part of the transfer. In the transient the OTA must sink the signal
current, which leaves an input error of the current over its transconductance
(about 2.2 kOhm at ss_hot with the former OTA) on sum at 3T, so the held signal
loses about Cf / (Gm T), 17 percent with the former OTA and 8 percent now. The
sample switch and 1 pF lag the ramp by a little more. The bench therefore
divides by the transient's gain and prints the AC figure beside it.

**The estimate was checked on transistors.** benches/blocks/noise_check.py
runs 51 frames of the frame testbench at tt with no charge, and a seeded PWL
current into sum (independent samples every 1 ns, 7.2e-22 A^2/Hz). Over the
last 50 frames the held output at out varies by 1.662 mV rms, and the noise
bench's weights for that source predict 1.712 mV, a ratio of variances of
0.94 against a one-sigma spread of 0.20 for 50 frames. The run was
``python3 benches/blocks/noise_check.py build/signoff/maincompress.sim.noise/spec/noise/tt``
after ``signoff sim signoff/maincompress.toml noise --corner tt``, with the
first OTA change below (schematic). The former weight of 16 sin^4 cos^2 would
have predicted half that rms.

**ENC is about 580 e at ss_hot against 300 e.** The shares below come from
``signoff sim signoff/maincompress.toml noise --corner ss_hot`` (schematic), in
e rms. The bias block's row includes what its follower sink adds through the
follower. The bias block's replica chain and the mirror are reworked in their
own blocks.

================================  ===========  ===========  ===========  ===========
Source                            Former OTA   Attempt 1    Attempt 2    Attempt 3
================================  ===========  ===========  ===========  ===========
bias block (replica chain)        532          492          495          502
input stage without M1            155          145          143          147
M1                                130          120          120          122
subtraction mirror                139          125          124          125
OTA                               232          142          125          115
vref line                         33           31           31           28
follower, sample switch and ADC   140          125          124          120
filter switches                   27           23           23           20
drivers                           71           59           59           61
precharge kT/Cf                   46           43           42           44
other bench sources               10           8            8            9
enc_e                             652          580          577          582
held charge gain (uV/e at out)    0.738        0.803        0.809        0.775
================================  ===========  ===========  ===========  ===========

Attempt 1 doubled the tail current to about 130 uA into a 160 um pair, gave
the folding sources 2 um length and about 0.12 V of saturation voltage, and
added the compensating load described under the integrator. The OTA fell from
232 to 142 e, most of it from the pair's larger transconductance and from the
held gain, which rose 9 percent with the smaller input error. The folding
sources still gave about 100 e each, because the output window leaves them at
most about 0.18 V, where their transconductance stays near that of the pair.

Attempt 2 moved 20 uA from the cascode branches to the tail (about 150 uA of
tail, 30 uA per cascode branch). The OTA fell to 125 e. The weaker mirror pole
then took the margin at ff_cold to 54 degrees, and a larger load (17.3 um
square) brought it back to 61.8 degrees with 9.7 ns of flip settling at
ss_hot. This is the design in place.

Attempt 3 halved the sample switch and its dummies on top of attempt 2, to
halve the noise bandwidth that the sample sees. The OTA fell to 115 e and the
follower's share to 120 e, but the held gain fell 4 percent, because the
sample lags the ramp further, and ENC rose to 582 e. It was not kept.

The OTA and the reference lines stay above their 100 e budget at 125 and 31 e.
A further cut needs the folding sources' transconductance well below the
pair's, which the 0.25 V bottom of the output window does not allow in a
folded cascode. What the stages after ota_out add is mostly the follower's
bias line, not its sampling. Of the 139 e that they add at tt (attempt 1), the
bias block's follower sink (XMF) gives 91 e, the follower's bias diode 63 e and
the reference diode 47 e, all through the follower's current source, against
64 e of kT/C on the ADC's 1 pF. A filter on
the follower's gate line would take most of this out.

**The reset's kTC stays on the gate for the whole frame and does not quite
cancel.** The subtraction removes a constant current only as far as the OTA
holds sum, and the gate's reset noise is such a current for the whole frame.
.noise cannot see it, because the reset switch is open in the second
integration. The noise bench now runs the short frames twice, the second time
with vrst 1 mV higher, and adds the held output per volt of gate offset
(0.58 V/V at ss_hot, against about 3.3 V/V for a photon's gate step) times
sqrt(kT / C_gate), with C_gate from the photon's gate step (0.60 pF). It adds
53 e at ss_hot. The OTA's own noise at the precharge is not stored on Cf,
because plate A is precharged from the vref line and not from sum.

**The reference diode's noise reaches out by three paths.** It feeds the OTA,
the follower and the replica, which can cancel in part at out, so its remainder
after ota_out came out a few percent negative and stopped the bench. The
bench now splits the reference diode, the OTA's sink and the follower's sink
out of the bias block, weights the OTA's sink as a voltage on sum, and takes a
remainder below zero by less than 2 percent of what passes the follower as
zero, which overstates the noise slightly.

**a and g drifted across their band with the third branch.** The replica's
and the loads' slow poles bend the ratio of ota_out to sum below about
300 kHz, so a spread by 0.034 between 100 kHz and 1 MHz at ss_hot, over the
bench's 10 percent. a and g are now read between 300 kHz and 3 MHz, still
well below the loop's bandwidth (0.318 and 8.1 uS at ss_hot).

**ENC is 264 e at ss_hot on the schematic.** The shares of the channel as
built, from ``signoff sim signoff/maincompress.toml noise --corner ss_hot``,
in e rms:

==========================================  ======
Source                                      ENC
==========================================  ======
M1                                          109
input stage without M1                      81
subtraction mirror                          101
OTA                                         111
OTA's bias sink                             9
vref line                                   27
bias block, replica chain                   59
reference diode                             85
follower's bias sink                        35
follower, sample switch and ADC             95
filter switches                             19
drivers                                     46
precharge kT/Cf                             35
reset kTC frozen on the gate                53
other bench sources                         6
enc_e                                       264
held charge gain (uV/e at out)              0.975
==========================================  ======

The reference diode is now the largest share outside the signal path. It
reaches the replica through the 16 kHz filter, but the OTA and the follower
through their own gate lines.

**The part after ota_out kept a cross term.** We used to find what a source
adds after ota_out by subtracting its noise through the follower from its
noise at out. That difference keeps the cross term between the two paths,
unweighted. Once the sweeps went down to 1 kHz, the integrated path was
thousands of times the direct one, and the bias mirror's share fell to about
a tenth, so ENC fell as the band grew (235 e at tt). The bench now runs a
last .noise with ota_out shorted by 1 F and takes the direct path from there.
It adds that to the weighted path as amplitudes, because the noise run gives
no phase, so the sum is an upper bound.

**The coefficient fit refused a larger Cf.** The noise bench rejected a and
g/Cf when either spread by more than 10 % over 0.3 to 3 MHz. With Cf four
times larger, g/Cf is small, and a spread that comes from the switch
resistance at the top of the band (about w^2 R C_sum) went over it, so a
legitimate channel got no figure. The fit is now judged by what its spread
does to the total held variance, with each coefficient set to its least and
largest value in the band, against a 10 % limit. The planted Cf slip gives
0.37 % and the channel 0.25 % at ss_hot. The check that the voltage across
Cf follows sum less ota_out is made below 100 kHz only, because the weights
use the measured transfer above that.

**The band started at 10 kHz.** The sweeps now start at 1 kHz, because a
burst of frames lasts about 600 us and anything slower is an offset of the
burst. At 1 kHz the bench's 1 MH inductors carry under 1 % of the current in
Cf and 4 % of that in the gate node. The flicker share at ss_hot went from
1.9 % to 5.9 %. For currents into sum, the voltage they leave on sum is still
weighted as if the integrator were never reset, which between 1 and 10 kHz
adds about 37 e (mirror) and 36 e (stage) in quadrature, so ENC is overstated
by roughly 6 e at ss_hot.

Layout
------

Input stage
~~~~~~~~~~~

The stage is drawn by layout/input_stage.tcl in 54.3 by 23.9 um. MN1, MN2,
MN3 and the replica share one NMOS row of 4 to 5 um fingers at L = 1, with
the replica and MN3 in the middle and MN1 and MN2 interleaved symmetrically
about them, between one dummy at each end. Each PMOS branch has its own
n-well tied to its own source, with its fingers between dummies, and so has
each of the two low-Vt clamps on d1 and d3 (see Input stage), right of
branch 3. Before the clamps the stage was 53.2 by 23.9 um. The three
poly resistors lie along x above the wells. It passed Magic and KLayout DRC,
LVS and extraction at its first ``signoff run signoff/input_stage.toml``.

**The loads' knee moved up by 6 to 10 mV on the extracted stage.** The loads
are drawn as 4.5 um fingers where the schematic had 13.5 um ones, so the
kit's models took them from the bin for 7 um and wider into the 3 to 5 um bin
of the replica. The bias bench on the extracted stage put vrst 6 mV higher at
tt and 10 mV higher at ss_cold, with 3 to 5 percent less gm at rest and 2 to
3 uA less rest current. We kept the equal fingers, because the knee of the
loads must track the replica's. The schematic is now split as drawn (MN1
nf=12, MN2 nf=6, M2 and M3 nf=2), and the bias table is generated on the
extracted stage. The stage's row at tt then reads 276.5 nA on the schematic
and 271.8 nA extracted, with the same rest current of 39.41 uA (``signoff sim
signoff/input_stage.toml stage --corner tt``, with and without
``--schematic``). The rest of the difference is the wiring on in.

**Ten of 24 mismatch samples at ss_cold fell below the trim range.** With the
lower rest current, ``signoff sim signoff/maincompress.toml transfer --corner
ss_cold --samples 24`` stopped in samples whose stage current lay below the
mirror's lowest code, and the nominal run trimmed to code 1 of 63. The
mirror's main output now gives 27.1 uA at code 0 instead of 34.5 uA (four
9.9 um units over 8.27 um of resistor), so the nominal codes are 23 (ss_cold),
28 (ff_cold), 34 (tt) and 37 (ss_hot), and the 24 samples trim to codes 19 to
29 at ss_cold and 33 to 43 at ss_hot.

**The ENC margin at ss_hot fell from 36 to 20 e.** ``signoff sim
signoff/maincompress.toml noise --corner ss_hot`` gives 279.6 e on the
extracted core against 263.5 e on the schematic before the layout. The model
schematic split as drawn, with the mirror centred as below, gives 270.5 e
(table below), so those two changes give 7 e and the wiring 9 e. Extraction adds 15 fF on in (the gate
node's capacitance is 0.628 pF against 0.613 pF), which lowers the held
charge gain from 0.941 to 0.916 uV/e, and 31 fF on sum, mostly between the
load buses. No row moved by more than its margin between schematic and
extraction.

The stage's own row (``signoff sim signoff/input_stage.toml stage --corner
C``) on the extracted stage, and on the schematic before it was split as
drawn, each on its own bias table:

=======  ======================  ======================
Corner   photon current,         photon current,
         schematic (nA)          extracted (nA)
=======  ======================  ======================
tt       284.0                   271.8
ss_cold  291.4                   271.7
ss_hot   261.8                   247.3
ff_cold  314.1                   302.2
=======  ======================  ======================

The channel on its extracted core against the schematic. The extracted
figures come from ``signoff sim signoff/maincompress.toml BENCH --corner C``
with the three drawn blocks extracted, and the schematic ones from the same
command with ``--schematic`` after the changes above. The mismatch figures
come from ``--samples 24`` at ss_cold and ss_hot.

==================================  ==========  ==========  ==========
Figure                              Corner      Schematic   Extracted
==================================  ==========  ==========  ==========
one photon (frame bench)            ss_hot      2.82 mV     2.75 mV
full scale (transfer bench)         ff_cold     460.3 mV    466.8 mV
ENC (noise bench)                   ss_hot      270.5 e     279.6 e
gate node capacitance               ss_hot      0.613 pF    0.628 pF
one photon, worst of 48 samples     ss_hot                  2.69 mV
gain spread, 24 samples             ss_cold                 0.0125
least slope ratio, nominal          ss_hot                  1.00
==================================  ==========  ==========  ==========

Subtraction mirror
~~~~~~~~~~~~~~~~~~

layout/subtract_mirror.tcl places every device from the kit's generators in
rows. From the bottom up these are the resistor block with the two gate filter
capacitors beside it, four rows of trim units, and the mirror row, which has the
cascodes and the bypass capacitor to its left and the trim switches to its
right. Gate contacts point up and source and drain strips point down, each into
the channel of metal2 tracks next to the row, one track a net. A metal3 spine
a net at the right edge joins the tracks, and every port leaves at the top of
its spine. A substrate ring and a tap strip in each channel tie vss in metal1.

The mirror row holds XMO1, XMO2, XMR, XMO3 and XMO4 in that order between two
dummies, all at L = 2 um, so XMR sits on the centroid of the output units. Each
trim row holds 16 units between two end dummies. Rows 2 and 3 repeat rows 1
and 0 turned about the array centre, so every cell of two or more units has its
centroid there. Cell 0 is a single unit next to the centre, with a dummy in the
slot opposite. The long resistors are strings of segments near 45 um (22 for
XRF, 16, 8, 4 and 2 for XRT0 to XRT3), with a dummy strip at each end of the
block.

The figures below come from ``signoff run signoff/subtract_mirror.toml`` (area,
wiring and the extracted rows) and ``signoff sim signoff/subtract_mirror.toml
mirror --corner C --schematic`` (schematic rows). The frame figures come from
``signoff sim signoff/maincompress.toml frame --corner tt -j 1`` with the
extracted mirror in the channel, and with ``--schematic``.

============================  =================  =================
Figure                        Extracted layout   Schematic
============================  =================  =================
Area                          123.1 x 126.1 um
Wiring capacitance            1111 fF
Largest trim step, tt         0.725 %            0.725 %
Largest trim step, ss_cold    0.714 %            0.714 %
Largest trim step, ss_hot     0.721 %            0.721 %
Largest trim step, ff_cold    0.728 %            0.728 %
Gate filter pole, tt          14.4 kHz           14.7 kHz
Frame one_photon, tt          3.594 mV           3.594 mV
Frame recovery, tt            0.070 mV           0.067 mV
============================  =================  =================

With mismatch the largest step stays between 0.68 and 0.84 percent and the
smallest at 0.21 uA or more, so the extracted trim stays monotonic
(``signoff sim signoff/subtract_mirror.toml mirror --corner ss_cold --samples
8``, extracted layout).

**The extracted trim steps were 17 percent larger than the schematic's.** The
first extraction gave a largest step of 0.393 uA (0.785 percent of 50 uA) at
tt against 0.337 uA on the schematic, and cells 0 to 4 together sank 0.056 uA
less. The kit's res_high_po model puts a 590 ohm end resistance in every
device, so a string of 16 segments carries 15 ends more than the one resistor
of the schematic, 1.3 percent more resistance for cells 0 to 3. Shortening the
drawn strings alone would have missed the 1 percent that LVS allows for XRT0.
The schematic now holds the same strings as the layout, each segment shortened
by 0.53 um (590 ohm of body) per extra end, and XRF likewise. The schematic
and the extracted layout now agree to four digits. The largest step is still
0.363 uA against 0.337 uA before, because a short segment sees a fraction of
the voltage and so loses less of the model's negative voltage coefficient.

The table's frame figures were taken with the mirror's first main output
(34.5 uA at code 0). The output units are now 9.9 um over 8.27 um of
resistor, 27.1 uA at code 0, to centre the trim on the extracted stage's rest
current (see the input stage above). The area, the trim steps and the
filter pole did not change (``signoff run signoff/subtract_mirror.toml``).

**Latch-up rule LU.2 failed at 161 places.** Magic's rules in the sign-off DRC
want every n diffusion within 15 um of a p tap, and the first cut tapped the
substrate only in the ring around a 128 by 143 um block. A tap strip now runs
through every channel between its two groups of tracks, where no stub crosses
it, and tap columns stand beside the 30 um tall filter capacitors.

**The ring's corners broke the contact rules.** Where the licon and mcon strips
of two sides met, Magic reported metal1 and li enclosures short of 0.06 and
0.08 um, and then slivers under 0.17 um. The contact strips of each side now
stop short of the corners, 0.4 um on the horizontal sides and 0.9 um on the
vertical ones.

Testbenches
-----------

**Runs grew slower as the channel grew, and slow down further under load.**
With the present channel (third branch, 63 trim units as separate instances,
94 driver devices) a frame run takes 45.9 s and a transfer run 122 s of one
core at ss_cold, each measured with /usr/bin/time around ``signoff sim
signoff/maincompress.toml frame --corner ss_cold --samples 0 -j 1`` (and
transfer) on an otherwise idle machine, against budgets of 60 s and 150 s.
With eight runs side by side on the eight cores the same transfer run takes
about 180 s of CPU and 300 s of wall time, so the 48-sample mismatch set took
23 minutes. A resistor for every trim unit had first added 63 more devices;
the units of a cell now share one resistor (see the subtraction mirror).

**The baseline drifted by 0.6 mV a frame.** The testbench started with every
switch open, so sum sat near ground at the operating point. When the reset
closed, the mirror's output devices left triode and kicked its 15 kHz gate
filter by about 30 mV, which then took tens of microseconds to settle. The
testbench now holds the reset phase until the sequencer's first reset, so the
operating point is the reset one. The empty frames now agree within 0.02 mV.

**A search of all 64 trim codes took 38 s a run.** The search now simulates the
two ends of the range, then the best guess and its neighbours, all in one
ngspice run, so the kit's models are read once.

**The sign-off outgrew the CI budget.** With the model, logic and flow
benches added, the 52 transfer runs took 244 to 285 s each at eight side by
side in CI, and the run was heading for about 35 minutes. The cost is device
evaluation at the timepoints that the bench clock's edges force (18,849
timepoints and 58,765 iterations in a transfer run at ss_cold, 71 % of its
time in loading the devices). We tried, on the same transfer run at ss_cold:
KLU as the linear solver, which cut the run from 255 to 266 s to 231 to 239 s
at eight side by side and left every held output within 0.1 uV, so it is set
for every channel run in signoff/maincompress.toml; device bypass, which read
one photon as 2.47 mV against 3.19 mV and was dropped; vntol and abstol ten
times looser, which saved 2 % of the iterations and moved the full scale by
0.05 mV, and was dropped; a sine clock squared by two kit inverters, which
was slower; and 0.2 ns instead of 10 ps in the clock's bridge, which changed
nothing. ngspice's noise analysis does not run with KLU, so the noise bench
sets the sparse solver for itself. signoff starts the model and flow benches
among its last runs, so the model bench starts every deck that needs only
the trim at once (two decks of its dense transistor sweep at tt, the stage's
frames and the noise decks) and runs them beside its gate sweep and
integrator frames, which took its tt run from 4.7 to 2.6 minutes, and the
flow runs on four threads (140 s against 225 s), with the same routed result
and slacks. Before these two changes a whole CI run took 1909 s on 8 cores,
over the 30 minutes that CI is allowed; with them the CI run of commit
a31e18f on a clean clone took 1545 s, of which 1302 s in the channel's
rows (its transistor, model, logic and flow benches). Runs of the same transfer deck took from
140 to 260 s on different days on this kind of machine, so the margin is
about 15 percent.

**Decks run by hand gave about 6 percent more gain than under signoff.** The
kit's models need ngspice's HSPICE compatibility mode, which signoff sets in
the .spiceinit of its run folders. A plain ngspice run of the same deck
without it reads the models differently. Decks run by hand must use that
.spiceinit (set ngbehavior=hsa).

**A check of the full-scale deck stopped a planted fault.** The frame bench's
second deck of full-scale frames first had to hold within 10 % of the frame
bench's own full-scale signal. Without plate A's precharge (a planted fault)
the second full-scale frame in a row held 792 mV against 355 mV, so the bench
failed instead of giving the recovery figure that must catch the fault. The
deck's frames must now hold at least half the frame bench's full scale, which
shows only that the charge arrived.

**The screening script named no kit file at tt.** The kit names its typical
resistor and capacitor corner "nom" in continuous/ and "typical" in rescap/.
benches/blocks/screen.py used "nom" for both, so ``screen.py tt`` failed on a
missing file. It now runs at tt (24 seeds, gm spread 0.0233, schematic stage
and bias).

Channel model
-------------

**DC sweeps of the channel needed gmin stepping at every point.** The model
bench's first gate sweep held the channel in reset with sum forced, as the
trim search does, and ran a DC sweep of vrst. Under the kit's HSPICE
compatibility every point went through gmin stepping, and 205 points took
146 s at ss_hot. With the integrator open the OTA drives ota_out to a rail,
and the open unity switch then leaks some 27 nA into sum. ota_out is now held
at its empty-frame level, and the gate and the follower are swept by slow
triangles (20 us each way), so that half the sum of the two directions is the
static current and half the difference over the slope is the capacitance.
The sweep's current agreed with operating points within 14 nA (0.1 %) at
seven gate levels at tt, and the run takes about 10 s.

**The model's gain was 12 % high with Cf from the AC run.** With the
integrator taken as 1/Cf (3.51 pF from the noise bench's AC run at ss_hot)
and the follower's DC gain of 0.938, the model read one photon as 3.10 mV
against 2.75 mV from the transistors. The follower lags ota_out by about
5 ns (its phase at 1 to 10 MHz), so its gain for the 48 ns ramp of the
second window is 0.876, and the integrator behaves as 3.73 pF once the
flip's transient and sum's load are in. Both now come from frames of the channel with a
current step into sum from cycle 9 (model_integrator.sp), read at the sample
opening, so the model's one-photon gain is within 0.4 % of the transistors'
at ss_cold, ss_hot and tt (rest_gain_ratio of the model bench).

**Window A was read from the wrong bit, and every span went to the phases
that followed it.** The first model integrated phi_a on the unity bit and
credited each span between events to the phases after the event. With the
photon in the flat top 87 ns counted as the second window, and the logic
bench read 3 to 1000 photons 22 to 429 codes high (see below). The phase bits
now have names, and each span goes to the phases that held during it. A test
worked by hand (tests/test_channel_model.py) checks one photon to 0.1 uV.

**The DC stage curve missed the knee's dynamics.** On the DC current curve
the model read 5 to 10 mV low from 50 to 100 photons at tt (2.8 % of full
scale at 70 photons). After a photon near the knee, the stage's current into
sum overshoots and settles over tens of nanoseconds, so the second window
takes more than the DC step. The stage table now holds the step that the
second window takes after a photon in cycle 9, from frames of the stage
(model_stage.sp). These frames showed the flat step of the input stage
described under Input stage.

Sequencer logic bench
---------------------

**The channel model read the photon train too high.** In the first logic
bench run (``signoff sim signoff/maincompress.toml logic --corner tt``, the
model with the parameters of the model bench at tt) the sequencer's timing
checks all passed, but four of the ten frames missed the transistor curve by
more than the 15.5 codes allowed (2 % of the 352.98 mV transistor full scale,
plus one code). Every empty frame read the pedestal code of 37.

=======  ==========  ================  ==========
Photons  Model code  Transistor code   Difference
=======  ==========  ================  ==========
1        51          44                7
3        80          58                22
10       181         107               74
100      905         476               429
1000     1023        759               264 (clipped)
=======  ==========  ================  ==========

The cause was in the model, not the sequencer: its integration credited each
span to the phases after an event, and it read window A from the unity bit
(see Channel model). With the model mended and its integrator, follower and
stage tables taken from frames, and with the input stage's clamps in, the
bench reads every frame of the train within the tolerance, now 2 % of the
353.90 mV transistor full scale plus one code
(``python3 benches/logic/run.py``, parameters and transistor codes from
``signoff sim signoff/maincompress.toml model --corner tt --samples 0``):
bench_failures = 0, reset_unknowns = 0.

**A string comparison broke the bench without stopping it.** The first bench
kept each phase edge's name in a queue of strings and switched on it. Icarus
13 cannot compare an element of a string queue, printed a VVP ERROR line at
every frame and still exited with status 0 and a figure. The bench now keeps
the bit index and level of each edge, and the runner fails on any VVP ERROR,
FATAL or ERROR line of the simulator as well as on a non-zero exit.

**The reset test cannot see a counter without its reset.** Run by hand with
a copy of the sequencer whose count register lacked its reset, the reset test
gave reset_unknowns = 0. Icarus takes an unknown if condition as false, so
the decode of an unknown count falls through to a known pattern (unity
alone), and enable low at the next edge loads the idle cycle. The logic
bench catches it (395 failures), because its reference expects the reset
pattern there. A copy whose phases register lacked its reset gave
reset_unknowns = 48.

Sequencer flow
--------------

**Hold failed at eight registers after clock tree synthesis.** With the tree
built, the flow's own timing found hold and removal misses at eight
endpoints, the worst at reset_meta's RESET_B by 0.628 ns including the
0.1 ns hold margin (4_1_cts.log of ``make flow``). The cause is the tree itself.
rst_n and enable arrive as early as 0.3 ns after the clock edge at the port,
while the two levels of clkbuf_8 delay the registers' clock by 0.5 ns at the
fast corner, and the removal time of dfrtp_1 adds to that. The flow's hold
repair inserted two delay buffers (one dlygate4sd3_1 on rst_n), and the
routed layout now has 0.139 ns of hold slack at the fast corner and 0.416 ns
at the slow one (``signoff sim signoff/maincompress.toml flow --corner tt``,
routed layout). No other step of the flow failed. The detailed router left 9
violations after its first pass and none after its fourth.
