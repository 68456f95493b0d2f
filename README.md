# maincompress

maincompress is one channel of a hybrid X-ray pixel front end that records
bursts at 4.5 MHz. It resolves a single 10 keV photon (3000 electrons) and
still fits 1000 photons into the 0.5 V span of the pixel's 10-bit SAR ADC.
Three PMOS branches turn the detector charge into a current through NMOS
loads that sit in triode at rest and rise in resistance with signal, so the
response bends toward a square root. A flip-capacitor filter integrates that
current twice around the photon's arrival and subtracts, and a source follower
hands the result to the ADC's 1 pF sampling capacitor. The gate's reset level
is made in the pixel by a replica of the first branch referred to vdd, so it
follows the supply and temperature. The channel uses SKY130 1.8 V devices over
1.62 to 1.98 V and -20 to 70 C.

```
 irst (one current per corner, design/bias.csv) -> [rest_level] (replica of branch 1, referred to vdd)
                                                       | vrst
 detector  [reset_switch] -----------------------------+       vref   vpre
 0.5 pF       |                                                  |      |
  in ---------+--[input_stage]-- sum ------+--------[flip_filter + ota]-- ota_out --[follower]-- out -> 1 pF ADC
              M1 + MN1 branch    (virtual  |          Cf flips A/B,          pfet_01v8_lvt,
              M2 + MN2 branch     ground)  |          unity switch in        sample switch
              M3 + MN3 branch              |          reset and flat top
              vbn (load replica)           |
                                   [subtract_mirror] <- iref, trim0..trim5
 clk, rst_n, enable -> [sequencer] -> phases -> [drivers] -> every switch      [bias] <- ibias
```

## Results

The input stage, the reset switch and the subtraction mirror are drawn in
Magic, and every channel bench simulates their extracted netlists
(capacitance only) with the other blocks, the reset level generator among
them, as schematics with junction areas and estimated wire loads. The figures
below come from one run of `.ci/run` in a fresh clone of commit 5a04bcf
with an empty HOME, which took 1372 s (22.9 minutes) on 8 cores in all. Its `signoff run
signoff/maincompress.toml` ran every bench at its corners (ngspice 45, Icarus
and the stock flow), with 24 fixed seeds at ss_cold and ss_hot for the
mismatch rows, and every planted fault was caught. It ended SIGNOFF OPEN:
every row of the specification is met, and the one row of our own that is
not (the supply-current ratio) is listed in signoff/pending. `signoff sim
signoff/maincompress.toml BENCH --corner CORNER` runs one bench at one
corner. Open items are listed in signoff/pending with their reasons.

The noise figure is a .noise estimate weighted by the filter's weighting
function, plus the gate's noise in reset, which the opening reset switch
freezes on it, from a .noise of the reset phase weighted by a short transient
with the reset level moved. The noise bench holds the phases of the second
integration and adds elements of its own, which make no noise and are open in
band. A 1 MH inductor from ota_out to sum, in series with a DC source, gives
the integrator its operating point (ota_out 50 mV below sum), and a 1 MH
inductor from the reset level gives the gate its DC level. At 1 kHz they
carry under 1 % of the current in Cf and 4 % of that in the gate node. A
capacitor on ota_out is 0 F in every run but the last .noise run, where 1 F
shorts ota_out to find what each source adds after it (the follower and its
bias). Every sweep runs from 1 kHz to 20 GHz, because a burst of frames lasts
about 600 us and anything slower is an offset of the burst. In the Source
column, "extracted" means the channel on the three extracted blocks, "model"
the channel model with its parameters from block runs of the extracted
channel at the same corner (see Channel model), "logic" the sequencer's
testbenches in Icarus, and "flow" the routed sequencer from the stock
OpenROAD flow (see Sequencer flow).

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt, one photon at tt | at least 2 mV | 3.33 mV | tt | extracted | met |
| one_photon | at least 2 mV | 2.68 to 4.36 mV | worst ss_hot | extracted | met |
| rises, least rise between sweep points | at least 0.05 mV | 2.67 mV | ss_hot | extracted | met |
| full_scale, output at 3e6 e | at most 500 mV | 265 to 460 mV | worst ff_cold | extracted | met |
| end_gain, incremental gain at 3e6 e over small-signal gain | at most 0.25 | 0.033 to 0.041 | worst tt | extracted | met |
| recovery, empty frame after full scale | at most 1 mV | 0.027 to 0.048 mV | worst ff_cold | extracted | met |
| power | at most 0.9 mW | 0.730 mW | tt | extracted | met |
| stability, worst phase margin | at least 60 deg | 69.0 deg | ff_cold | extracted | met |
| enc | at most 300 e | 290 e | ss_hot | extracted | met |
| one_photon_mismatch | at least 2 mV | 2.60 mV in the worst of 48 samples | ss_hot | extracted | met |
| rises_mismatch | at least 0.05 mV | 2.60 mV | ss_hot | extracted | met |
| full_scale_mismatch | at most 500 mV | 326 mV | ss_cold | extracted | met |
| end_gain_mismatch | at most 0.25 | 0.038 | ss_hot | extracted | met |
| gain_spread, sigma over mean | at most 0.03 | 0.0165 | ss_cold (0.0153 at ss_hot) | extracted | met |
| enc_stretch, gain_spread_stretch | 150 e, 0.01 | 290 e, 0.0165 | | extracted | stretch, missed |
| code_step_low, code step up to 4 photons | at most 0.5 photon | 0.156 to 0.183 photon | worst ss_hot | model | met |
| code_step_sqrt, code step over sqrt(n) up to 1000 photons | at most 0.25 | 0.220 to 0.223 | worst ss_cold (at 60 photons) | model | met |
| model_agreement, model against transistors | at most 2 % of full scale | 1.56 % | tt | model against extracted | met |
| logic_bench, failures of the self-checking bench | 0 | 0 | one run | logic | met |
| logic_reset, unknown outputs after reset | 0 | 0 | one run | logic | met |
| flow_violations, detailed route violations | at most 0 | 0 | slow and fast Liberty | flow | met |
| flow_setup_slow, flow_setup_fast, with the flow_derate of 5 % early and late | at least 0 ns (derate at least 5 %) | 0.964 ns slow, 2.968 ns fast (derate 5.00 %) | slow and fast Liberty | flow | met |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.416 ns slow, 0.139 ns fast | slow and fast Liberty | flow | met |

Rows of our own, from the same run (drift points from signoff/drift.toml):

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| drift_one_photon, one photon at a drift point | at least 2 mV | 2.78 to 3.35 mV | worst ss_hot at 50 C | extracted | met |
| drift_recovery | at most 1 mV | 0.030 to 0.049 mV | worst tt at 1.85 V | extracted | met |
| drift_gain, gain against the setting at the supply points | at most 5 % | 0.36 and 0.53 % | tt at 1.75 and 1.85 V | extracted | met |
| skew_gap, least gap, phase lines skewed by 1 ns | above 0 ns | 0.187 ns | ff_cold | extracted | met |
| skew_one_photon, skew_recovery | at least 2 mV, at most 1 mV | 3.08 mV, 0.066 mV | ss_cold, ff_cold | extracted | met |
| supply_full_ratio, full-scale frame over empty frame | at most 1.2 | 1.15 to 1.42 | worst ff_cold | extracted | missed, open |
| power_full, every frame at full scale | at most 0.9 mW | 0.873 mW | tt | extracted | met |
| settling of the reset switch (signoff/reset_switch.toml) | at most 0.5 mV | 0.04 to 0.11 mV | worst ff_cold | extracted switch, generator schematic | open until the generator is drawn |

Design figures from the same runs: the least ratio of the transfer's secant
slopes to the code-step bound of 1.95 mV/sqrt(n) from 30 photons up is 1.17
at ss_hot and 1.22 at ss_cold (1.11 to 1.28 over the seeds), the least gap
between switches that must not overlap is 0.19 ns (ff_cold) to 0.44 ns
(ss_cold), the two integration windows agree within 0.03 ns, and vbn less
sum moves 4.9 to 6.0 mV from rest to full scale. The trim codes are 23 to 35
over the corners, 18 to 29 over the seeds at ss_cold and 30 to 40 at ss_hot.
doc/crossings.rst holds the crossing runs (`make crossings`, with the reset
level generator and the drivers of this release).

## Drawn blocks

Each drawn block has its own configuration of kind analog in signoff/, which
runs Magic and KLayout DRC, netgen LVS and extraction, and holds the block
alone to one row of its budget in a short testbench at the four corners.
`make layout` builds the GDS in build/layout from the scripts in layout/, and
`make pictures` draws the PNGs in doc/ with KLayout.

| Block | Size | Area | Matching | Row of its own, extracted layout, worst corner (`signoff run signoff/BLOCK.toml`) |
|---|---|---|---|---|
| input_stage | 54.3 x 23.9 um | 1298 um2 | MN1, MN2, MN3 and the replica interdigitated in one row at L = 1 between dummies; each PMOS branch in its own well between dummies, and the low-Vt clamps on d1 and d3 in wells of their own | photon current at least 156 nA: 245 nA at ss_hot |
| reset_switch | 4.26 x 5.45 um | 23 um2 | none; the in side is one junction of each device | settling to the level from its generator at most 0.5 mV: 0.11 mV at ff_cold (generator from its schematic, so the row stands open until it is drawn) |
| subtract_mirror | 123.3 x 126.3 um | 15575 um2 | reference between the four output units in one row, 63 trim units in four rows with every cell centred on the array, dummies at every row's ends | largest trim step at most 2 %: 0.73 % at ff_cold |

![input stage](doc/layout_input_stage.png)
![reset switch](doc/layout_reset_switch.png)
![subtraction mirror](doc/layout_subtract_mirror.png)

## Reset level

The gate's reset level comes from design/rest_level.spice in the pixel. It is
a replica of branch 1 referred to vdd: ten copies of R1's body in series and
a 34 by 1 um PMOS in its own well on its source, carrying a reference current
irst of 1.84 to 2.71 uA (a tenth to a fifteenth of branch 1's). A loop
integrates the replica's current less the reference on a 3.6 pF MIM node,
and an lvt NMOS follower drives the level from that node onto the reset
switch. The replica senses the level only while phi_a or sample is on, so the
charge of a full-scale gate never reaches the loop, and the follower settles
the gate within the reset. The level therefore moves with the supply, and
with temperature and process as M1 does, and one reference current per
corner sets it on the rest-point rule (12 mV above the gm peak, away from the
knee). The generator draws 9.9 uA at tt besides its 2.4 uA reference (a DC
operating point of its schematic alone with the tt models), and
holds about 700 um2 of device gate and 2160 um2 of
MIM capacitor, which can sit above the devices.

`make bias` writes design/bias.csv. For each corner it finds the rule's
level, the reference current (in 10 nA steps) whose level lies on it, the
current that this puts into the pin with the source's 10 MOhm, the level's
slope, and the rule and the level 20 K either side with the current kept.
CI rebuilds the table and fails if it differs.

| Corner | irst (source) | Into the pin | Rule's level | Level | Rule's level, -20 K / +20 K | Level, -20 K / +20 K |
|---|---|---|---|---|---|---|
| tt | 2.33 uA | 2.44 uA | 0.7845 V | 0.7844 V | 0.7490 / 0.8205 V | 0.7479 / 0.8207 V |
| ss_cold | 2.53 uA | 2.62 uA | 0.4980 V | 0.4980 V | 0.4645 / 0.5320 V | 0.4617 / 0.5343 V |
| ss_hot | 2.71 uA | 2.80 uA | 0.6540 V | 0.6539 V | 0.6185 / 0.6895 V | 0.6186 / 0.6889 V |
| ff_cold | 1.84 uA | 1.97 uA | 0.9080 V | 0.9080 V | 0.8725 / 0.9440 V | 0.8705 / 0.9456 V |

The level moves 30 to 34 mV per uA, so a reference must hold irst within
about 0.1 uA for 3 mV of level.

After power-up the filtered bias nodes take about 70 us to settle (worked by
hand from 1 MOhm into about 10 pF, design review row E4) and frames before
then carry no valid signal: a power-up with the sequencer running gives
no photon signal in its first microseconds, and no run has been carried on to
settling.

## Drift

signoff/drift.toml sets the bias and the trim at a corner's own supply and
temperature and then runs the frame at a point moved from it, with both
kept. Its four points are those that the former fixed level failed or came
closest to failing, and `make drift` runs the whole table
(benches/drift_all.toml, outside CI). The bench fails if the trim search or
the frames at the setting fail, and never searches the trim again at the
point. Extracted core, `make drift` at commit 5a04bcf:

| Point | Setting | One photon | Recovery | Gain against the setting | Residual current |
|---|---|---|---|---|---|
| tt at 1.75 V (CI) | tt, 1.80 V, 27 C | 3.32 mV | 0.030 mV | -0.36 % | -0.16 uA |
| tt at 1.85 V (CI) | tt, 1.80 V, 27 C | 3.35 mV | 0.049 mV | +0.53 % | +0.48 uA |
| tt at 7 C | tt, 1.80 V, 27 C | 3.48 mV | 0.025 mV | +4.48 % | -0.22 uA |
| tt at 47 C | tt, 1.80 V, 27 C | 3.20 mV | 0.060 mV | -4.04 % | +0.59 uA |
| ss_cold at 1.67 V | ss_cold, 1.62 V, -20 C | 3.12 mV | 0.029 mV | -0.85 % | +0.38 uA |
| ss_cold at 0 C (CI) | ss_cold, 1.62 V, -20 C | 3.00 mV | 0.033 mV | -4.82 % | +0.43 uA |
| ss_hot at 1.67 V | ss_hot, 1.62 V, 70 C | 2.66 mV | 0.008 mV | -0.60 % | +0.37 uA |
| ss_hot at 50 C (CI) | ss_hot, 1.62 V, 70 C | 2.78 mV | 0.032 mV | +3.86 % | -0.51 uA |
| ff_cold at 1.93 V | ff_cold, 1.98 V, -20 C | 4.32 mV | 0.064 mV | -0.85 % | -0.45 uA |
| ff_cold at 0 C | ff_cold, 1.98 V, -20 C | 4.13 mV | 0.064 mV | -5.24 % | +0.04 uA |

Rows of our own: one photon at least 2 mV and recovery at most 1 mV at every
point, and the gain within 5 % of the setting's at the supply points. At the
temperature points the gain moves 4 to 5 % with the input stage's gm, which
no row bounds.

## Supply current

The frame bench prints the mean supply current of the empty and of the
full-scale frame and their ratio, and the power with every frame at full
scale from a short deck of full-scale frames of its own. The d1 and d3
clamps take M1's and M3's excess to vss, so the ratio is 1.15 (ss_cold) to
1.42 (ff_cold), 1.28 at tt (CI run of 5a04bcf, extracted core),
against the 1.2 of our own row, which stands open in signoff/pending with
its attempt. The power with every frame at full scale is 0.873 mW at tt,
against 0.9 mW.

## Pins

The channel is the subcircuit `channel` in design/channel.spice. The
testbenches feed it as listed here.

| Pin | Direction | What it expects |
|---|---|---|
| in | input | the detector (0.5 pF), collected charge is electrons |
| out | output | the ADC's 1 pF sampling capacitor, held after cycle 23 |
| irst | bias | reference of the reset level, into the pin from vdd, one value per corner from design/bias.csv (1.96 to 2.80 uA into the pin); the level moves 30 to 34 mV per uA, so the current must be held within about 0.1 uA |
| vref | bias | 0.55 V, line resistance at most 500 Ohm |
| vpre | bias | 0.43 V, line resistance at most 500 Ohm |
| iref | bias | 7 uA into the pin from vdd, reference of the subtraction mirror |
| ibias | bias | 10 uA into the pin from vdd, reference of the OTA and follower bias |
| trim0 to trim5 | static logic | subtraction trim code, trim0 the least significant bit, about 0.34 uA a step from about 27.1 uA at code 0 (tt) |
| rst, pre, unity, phi_a, phi_b, sample | logic | the six phases from the sequencer |
| vdd, vss | supply | 1.62 to 1.98 V |

## Use

Two commands do all the set-up on a fresh machine with the tools below on
the PATH. The first runs the channel at the typical corner and prints the
one-photon and full-scale outputs (transfer bench). The second runs the tests.

```
make channel
make test
```

`make signoff` runs the whole sign-off (the three drawn blocks and the drift
points beside the channel), and `.ci/run` is what CI runs. `make drift` runs
every drift point of the table and `make skew` every case of the skew bench,
both outside CI, in build/drift and build/skew.
`make datasheet` draws the curves of doc/datasheet.rst (doc/datasheet_NAME.png)
and writes its row table (doc/datasheet_rows.rst) from the channel sign-off's
run folder, build/signoff/maincompress by default or another given as
`RUNS=DIR`.
`make linearity` writes doc/linearity.rst from long records of the channel
model (see Channel model), and `make logic` runs the sequencer's testbenches.
`make crossings` runs each block's shortest bench at the crossings of the
supply, temperature and process ranges (benches/crossings.toml, outside CI),
and doc/crossings.rst records its results. Each make target creates a Python
environment in build/venv from requirements.txt the first time.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending |
| ngspice 45 with the XSPICE d_cosim model and ivlng | every analog bench |
| Icarus Verilog 13 (/usr/local/bin/iverilog) | the sequencer for d_cosim, the logic bench and the reset test |
| Python 3.11 or newer | benches and measurements (numpy, scipy, pytest, matplotlib) |
| SKY130 PDK in $PDK_ROOT | device models, Magic's device generators and the DRC and LVS rules |
| Magic, netgen and KLayout | the drawn blocks: layout scripts, extraction, DRC and LVS (by signoff), and the PNGs (the klayout module of $PYTHON_EXE) |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and OpenROAD | the sequencer from RTL to a routed layout on sky130_fd_sc_hd |

## Sequencer timing

The sequencer runs from a 166.7 MHz clock (6 ns). A frame is 37 cycles.

| Cycles | Phase | Phases high |
|---|---|---|
| 0 to 7 | first integration | phi_a |
| 8 to 15 | flat top, photon arrives, Cf flips | unity |
| 16 to 23 | second integration, output tracks | phi_b, sample |
| 24 | hold | phi_b |
| 25 to 34 | reset | rst, pre, unity |
| 35 to 36 | release | unity |

With rst_n low or enable low the sequencer holds the reset phase. The reset
level's loop is open while the reset phase is held, so after a held reset the
first few frames start with the gate below its level and are not valid. With
enable kept high between bursts the loop stays closed. A frame that has
started always runs through cycle 24. Cycle 0 starts on the 12th
rising clock edge counted from the first edge that samples enable high.

The drivers (design/drivers.spice) close a switch that hands over to another
only once the other's own gate line has fallen, and open every switch straight
through, so no two switches that must not conduct together overlap for any
skew between the phase lines, and both windows are set by the lines alone.
Integration starts when unity opens, so window 1 runs from unity opening to
phi_a opening and window 2 from unity opening to sample opening. The frame
bench prints both and the least gap of every pair. The skew bench delays
phase lines by 1 ns against the others. CI runs its two worst cases at
ss_cold and ff_cold (phi_b late, and unity with phi_a late), and `make skew`
runs all nine cases. The datasheet gives the gain's change per 0.1 ns of
skew for each pair that sets a window.

## Channel model

model/channel.sv is a real-number SystemVerilog model of one channel for
records too long for the transistors. A photon's charge steps the gate along
the gate node's charge-voltage table, the input stage's step at that gate
voltage is integrated over each window, the integrator's table turns the
charge of the second window less the first into ota_out at the sample
opening, and the follower's table gives the held output. A noise term of the
corner's ENC is added to each held output. model/record.sv runs the model
under rtl/sequencer.sv, one frame for each photon count of a list.

The model bench (`signoff sim signoff/maincompress.toml model --corner
ss_hot --samples 0`, or ss_cold or tt) makes every table from block runs at
its corner: a slow triangle of the gate with sum held (gate charge),
frames of the input stage with photon charges (the stage's step as the
second window takes it), frames of the channel with current steps into sum
(integrator and follower), and the noise bench's estimate (ENC). It writes
channel_model.par in its run folder, runs the model in Icarus at every count
up to 40 and every fourth up to 1000, and prints the code steps referred to
photons for the 10-bit, 0.5 V ADC. At tt it also runs 19 photon counts on the
transistors and prints the largest gap between model and transistors in
percent of the transistor full scale. `make linearity` runs 1e5 frames with
noise at ss_cold, ss_hot and tt from the parameter files of a sign-off run
(build/signoff/maincompress, or `RUNS=DIR`) and writes doc/linearity.rst.
doc/linearity.rst holds the records from the parameters of the CI run of
commit a31e18f, before the reset level generator and the present drivers;
there every band of the three records met its allowed code step (the rms
error of the read-back count was 0.073 to 0.092 photon up to 4 photons, 0.5
allowed, and 2.08 to 2.80 photons from 501 to 1000, 5.6 allowed, from the
model). They have not been made again from the present run.

| Figure | Corner | Value (model) |
|---|---|---|
| code_step_low_ph, largest code step up to 4 photons | ss_cold, ss_hot | 0.156, 0.183 photon |
| code_step_sqrt_ratio, largest code step over sqrt(n) from 4 to 1000 photons | ss_cold, ss_hot | 0.223 (at 60 photons), 0.220 (at 408) |
| agreement_pct, model against 19 transistor points, share of full scale | tt | 1.56 % (at 300 photons) |
| rest_gain_ratio, model's one-photon gain over the transistors' | ss_cold, ss_hot, tt | 0.996, 1.000, 0.998 |

These come from the model bench in the CI run above (parameters from block
runs of the extracted channel at each corner). From 50 photons up the model
reads 2.9 to 5.5 mV below the transistors at tt. The gap forms between 20 and
75 photons, around branch 1's knee, and then stays. The stage table comes
from the stage alone with sum held, and what the whole channel adds there has
not been run down. The
planted fault tests/faults/cf_length_slip.patch (one Cf square entered ten
times long) fails function_tt at tt, and through the model's tables it moves
code_step_low to 0.62 photon at ss_cold and 0.76 at ss_hot, against 0.5, so
the sign-off plants it twice: as cf_length_slip for function_tt and as
cf_length_slip_model for code_step_low. The noise bench judges the flatness of
a and g/Cf by what their spread does to the held variance (0.37 % with the
fault, against 10 %), so the faulted channel gets its figures.

## Sequencer logic bench

The sequencer is checked in Icarus by two testbenches in benches/logic, which
`make logic` compiles and runs (build/logic holds their logs). signoff runs
the same script as the command bench logic. The self-checking bench
(sequencer_tb.sv) drives rtl/sequencer.sv from a 6 ns clock and compares the
phases after every edge with a reference sequencer. It checks the cycle of
every phase edge in each frame, both 48 ns windows, and that sample opens
exactly one cycle before phi_b. It also checks the start on the 12th edge for
enable raised at five points of the clock period, enable pulses too short to
start a frame, enable falling at eight points of the frame, and rst_n at nine.
The sequencer then drives the channel model (model/channel.sv with
tests/cases/channel_model_tt.par and +noiseless) and the ADC model
(model/adc.sv, 0.5 V below a top of 1.04 V) through the photon train 0, 1, 0,
3, 10, 0, 100, 1000, 0, 1. Each code must lie within 2 % of the transistor
full scale (351.10 mV, plus one code) of the code of the transistor signal
from the model bench at tt, and each empty frame within one code of the
pedestal. The reset test (reset_tb.sv) applies random enable and 60
asynchronous resets over about 25000 cycles and counts the output bits that are
unknown at any edge after the first reset, or straight after rst_n falls.

| Figure | Meaning | Value |
|---|---|---|
| bench_failures | failed checks of the self-checking bench | 0 |
| reset_unknowns | unknown or floating output bits after reset | 0 |

These come from `signoff sim signoff/maincompress.toml logic --corner tt`.
The planted fault tests/faults/short_phi_b_window.patch (the flat top decoded
one cycle too long) gives 138 failures.

## Sequencer flow

The sequencer goes from rtl/sequencer.sv to a routed layout on
sky130_fd_sc_hd through the stock OpenROAD-flow-scripts flow, with our
settings in flow/config.mk and flow/constraint.sdc. The flow repairs timing
at two corners at once, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V),
with a hold margin of 0.1 ns. The clock is 6 ns. Inputs arrive from the
periphery logic 0.3 to 2.0 ns after the clock edge through a buf_2, and the
phases must reach the switch drivers (10 fF) within 1.5 ns. A 5 % derate
(early 0.95, late 1.05) on cell and net delays sits in the SDC, so the flow
repairs against it and carries it into its final SDC.

`make flow` runs flow/run, which writes everything to build/flow (signoff
runs the same script as the bench flow, in its own run folder). After the
flow it times the routed layout (6_final.odb with its extracted SPEF) once at
each corner alone, and reads the derate back from the constraints that the
timer held. It prints one figure a line:

| Figure | Meaning |
|---|---|
| route_violations | violations left by the detailed router, from its report, which must agree with the router's own count |
| setup_slack_slow_ns, setup_slack_fast_ns | worst setup and recovery slack over all paths |
| hold_slack_slow_ns, hold_slack_fast_ns | worst hold and removal slack over all paths |
| derate_pct | least early or late derate that the timer applied |

`signoff sim signoff/maincompress.toml flow --corner tt` gave 0 violations,
setup slack of 0.964 ns (slow) and 2.968 ns (fast), hold slack of 0.416 ns
(slow) and 0.139 ns (fast), and a derate of 5.00 %. The die is 53 by 53 um
and the core 45 by 44 um, at 37 % utilisation after synthesis (13
registers). The flow runs on four threads (NUM_CORES=4), which gave the
same violations and slacks as one thread. Two runs of `flow/run` side by
side took 140 and 143 s of wall time; on one thread a run took 3 min 37 s,
about half of it in pin access and detailed routing.

## Layout of the project

| Path | Content |
|---|---|
| design/ | one subcircuit a block (rest_level.spice the gate's reset level), design/channel.spice the top level alone, design/bias.csv the generated bias table of reference currents and levels |
| rtl/sequencer.sv | the frame sequencer |
| model/ | the real-number channel model (channel.sv), its frame recorder (record.sv) and the ADC model (adc.sv) |
| flow/ | the sequencer's flow: ORFS configuration, SDC, the script flow/run, its timing script and the report parsing in flow_reports.py |
| layout/ | Magic Tcl scripts of the drawn blocks, one a block, written to build/layout by `make layout`, and picture.py for their PNGs |
| benches/ | testbench decks, the command-bench driver run.py, its channel decks and trim search in decks.py, the noise estimate in noise_estimate.py, the drift bench in drift.py, the measurements in measure.py, the model bench model.py and the long records of linearity.py |
| benches/blocks/ | testbenches and screening scripts of single blocks. input_stage, reset_switch and subtract_mirror are the benches of the drawn blocks' own configurations; the others run by hand with a corner's model header placed ahead of them, or by `make crossings` |
| benches/logic/ | the sequencer's self-checking bench, its reset test and their runner run.py |
| benches/logic_cosim.sp | the sequencer and drivers through d_cosim, run by `make crossings` |
| benches/crossings.toml | the crossing corners and the block budgets that `make crossings` judges |
| benches/drift_all.toml | every drift point of the table, for `make drift` |
| signoff/ | the locked limits, the channel's configuration, the drift points' configuration (drift.toml), one configuration of kind analog for each drawn block, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | the design review table, the design notes, the crossing runs, the layout pictures, the datasheet with datasheet.py, which draws its curves, and linearity.rst, written by `make linearity` |
