Design notes
============

Each entry is a failure met while designing the channel, with its cause and
the fix that went in. Every figure comes from the schematic in ngspice. The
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
between 38 and 42 uA (bias table).

**The gate falls below -0.1 V at ss_cold.** pfet_01v8 has about 1.05 V of
threshold at -20 C, so with the earlier 40 by 0.5 um M1 vrst was 0.42 V there,
and the gate reached about -0.27 V at 3e6 electrons (vrst from the bias table
less the 0.69 V swing). M1 is now 48 by 0.35 um and vrst 0.49 V at ss_cold,
so the gate reaches about -0.2 V. A wider M1 only lowers this
logarithmically, and M1 must stay a pfet_01v8. The reset switch's NMOS
junction is then forward biased by about 0.2 V at -20 C, which has not been
simulated at the gate yet. This is listed as open.

**The replica feed was the largest noise source at ss_hot.** The replica's
8 uA flowed into sum through XPR, whose gate followed the unfiltered flicker
noise of XMR, XMP and XPD, and the small replica devices. The feed is now
4 uA, XPR's gate is filtered by 1 MOhm of res_high_po into 10 pF of MOS
capacitance (pole near 16 kHz), and XPD, XPR are 32 by 8 um. We judge the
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

**The curve is too flat from 100 to 200 photons (open).** A code step under
sqrt(n)/4 photons of the 10-bit, 0.5 V ADC (0.488 mV LSB) needs an
incremental gain of at least 4 LSB / sqrt(n), 1.95 mV / sqrt(n), whose
integral is 3.9 mV sqrt(n). The transfer bench prints sqrt_slope_ratio, the
least ratio over neighbouring sweep points from 30 photons up of the signal's
rise to that integral's rise, (s2 - s1) / (3.9 mV (sqrt(n2) - sqrt(n1))).
This secant ratio is exact for a square-root curve and is a design figure,
not a row. The branch 1 clamp leaves only branch 2 between 100 and 200
photons, and every attempt so far falls short there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Least ratio, ss_hot
     - Least ratio, ss_cold
     - Why it fell short
   * - Earlier stage (0.2 um loads, vrst at the gm peak)
     - 0.92 (100 to 200 photons)
     - 
     - The short loads taper branch 1 softly, but not past about 100 photons.
   * - Long matched loads, vrst 12 mV above the peak (this design)
     - 0.59 (100 to 200 photons)
     - 0.66 (100 to 200 photons)
     - L = 1 um loads clamp harder, so branch 1 adds almost nothing past 100 photons.
   * - Branch 2 stronger or bent earlier (DC sweeps only)
     - 0.8 to 1.0 in the DC estimate
     - 
     - R2 of 12 kOhm lifts 100 to 200 photons, but the full scale at ff_cold
       rises to about 600 mV. A smaller MN2 (8 to 14 um at L = 1, or 3 to 6 um
       at L = 0.2 to 0.3) clamps branch 2 above 300 to 400 photons, where the
       curve goes flat.

The first two rows come from ``signoff sim signoff/maincompress.toml transfer
--corner ss_hot --samples 0`` (and ss_cold) on the schematic. The DC estimate
maps the stage's DC current onto the held signal with a gain fitted to the
transfer at ss_hot. Between 100 and 200 photons the transfer's ratio is about
0.75 of the DC estimate, because sum rises and the gate capacitance grows at
large signals. A closer fit needs a third branch whose load
clamps near 300 to 400 photons, or a branch 1 that tapers from 50 to 300
photons without giving back the knee's matching.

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
(XPD, XPR) at 32 by 8 um. M1 is 48 by 0.35 um with about 1.1 kOhm of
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
current at least equal to the tail current restored 67 degrees or more.

**The NMOS cascode of the OTA was in triode with ota_out at 0.25 V.** Wider,
lower-Vdsat folding sources and a resized cascode-gate diode keep the folding
nodes near 0.15 V.

**The OTA's cascode-gate lines took a 24 mV kick at each flip.** They carry
only about 3.6 uA. MOS decoupling of 0.8 pF and 0.5 pF now holds them.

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

**Mirror noise is still above its budget (open).** With the main output cut
to 34 uA the mirror gives 138 e at ss_hot against the 120 e of the
architecture's Noise section (the .noise estimate of the Input stage
section). Its output noise is near 4kT I / V_R, so more degeneration would
lower it, but the 0.25 V now in place already uses most of the headroom above
the 0.55 V sum. This has not been changed yet.

**Trim units shared one mismatch draw.** The cells were single instances with
m = 2 to 32 and one shared resistor, so the units of a cell drew one threshold
and the simulated spread of a cell was that of one unit. Every unit is now
its own 1 by 4 um instance with its own 727 um resistor, so the binary
weights get their real spread. Over the 24 seeds
the steps stay between 0.30 and 0.37 uA at ss_hot and ss_cold, so the trim
stays monotonic (``benches/blocks/screen.py ss_hot --trim``, the mirror alone
with sum held at 0.55 V).

**The trim range started above the new stage's rest current.** With the
replica current halved and the loads at 1 um, the current into sum at vrst
is 37.8 to 42.0 uA (bias table). The main output was cut from 38 to 34 uA
(four 12.75 um units, XRO lengthened to keep 0.25 V), so the range covers
about 34.5 to 55 uA.

Drivers and sequencer
---------------------

**The sequencer counted twice per clock in ngspice.** The adc_bridge passed
through the unknown state, and Verilog counts both 0 to x and x to 1 as rising
edges. The bridges now have one threshold at vdd/2.

**Delaying only the turn-on edge shortened the phi windows** to about 47.6 ns.
Each phase path now has the same delay on both edges, and only unity has an
early turn-off and a late turn-on.

**Gate-chain and MIM RC delays spread by 1.8 to 2.3 times over the corners,**
too much for a 0.3 to 0.5 ns gap. The gap is now the difference of two
poly-resistor delays into MOS capacitance, with gate buffers that take out the
rest of the corner spread.

Testbenches
-----------

**The baseline drifted by 0.6 mV a frame.** The testbench started with every
switch open, so sum sat near ground at the operating point. When the reset
closed, the mirror's output devices left triode and kicked its 15 kHz gate
filter by about 30 mV, which then took tens of microseconds to settle. The
testbench now holds the reset phase until the sequencer's first reset, so the
operating point is the reset one. The empty frames now agree within 0.02 mV.

**A search of all 64 trim codes took 38 s a run.** The search now simulates the
two ends of the range, then the best guess and its neighbours, all in one
ngspice run, so the kit's models are read once.

**Decks run by hand gave about 6 percent more gain than under signoff.** The
kit's models need ngspice's HSPICE compatibility mode, which signoff sets in
the .spiceinit of its run folders. A plain ngspice run of the same deck
without it reads the models differently. Decks run by hand must use that
.spiceinit (set ngbehavior=hsa).
