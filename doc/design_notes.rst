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

**Mismatch moves the load knee away from the shared vrst.** The replica is two
0.8 by 0.2 um devices and the loads are 0.2 um long, so their threshold
mismatch moves the knee current by several percent. The knee then moves by
about 10 mV of gate voltage in a typical sample, as much as the flat width of
the gm peak. In the 24-sample runs at ss_cold and ss_hot a few samples sit
past the peak, and one photon falls to 0.17 mV there. The mismatch rows stay
open.

**The load current moved with the process.** In the same sweeps, loads of
0.15 um length let the rest current swing from 40 to 57 uA over the corners,
because the replica sees a large drain voltage and the loads a small one. At
0.2 um the current into sum at vrst stays between 45 and 51 uA at every
corner (bias table).

**The gate falls below -0.1 V at ss_cold.** pfet_01v8 has about 1.05 V of
threshold at -20 C, so the gm peak of M1 sits at vrst = 0.42 V there, and the
gate reaches about -0.27 V at 3e6 electrons (vrst from the bias table less
the 0.69 V swing). A wider M1 only lowers this logarithmically, and M1 must
stay a pfet_01v8. The reset switch's NMOS junction is then forward biased by
about 0.27 V at -20 C, which has not been simulated at the gate yet. This is
listed as open.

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

Drivers and sequencer
---------------------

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
shared machine (`signoff sim signoff/maincompress.toml frame --corner ss_cold
--samples 0 -j 1`, and the same for transfer). On a quieter machine the new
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
corners (`signoff sim signoff/maincompress.toml frame --corner C -j 1`):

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
