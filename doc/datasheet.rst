maincompress channel datasheet
==============================

maincompress is one channel of a hybrid X-ray pixel front end for bursts at
4.5 MHz, on SKY130 1.8 V devices. It takes the charge of a 0.5 pF sensor
pixel and gives a held voltage for the pixel's 10-bit SAR ADC (0.5 V span,
1 pF sampling capacitor). The response is compressed toward a square root, so
one 10 keV photon (3000 e) moves the output by at least 2 mV and 1000 photons
(3e6 e) still fit in the ADC's span. Three PMOS branches with NMOS loads
convert the gate voltage into a current, a flip-capacitor filter integrates
that current for 48 ns before and after the photon's arrival and subtracts,
and a source follower drives the ADC. The block diagram is in the README.

The figures and curves below come from the channel sign-off, which CI runs as
``signoff run signoff/maincompress.toml``. ``make datasheet`` then draws the
curves and writes the row table from that run's folder
(build/signoff/maincompress, or another given as ``RUNS=DIR``), and every
picture names the run it was made from in its footer. The figures and curves
here come from the CI run of commit 5a04bcf on a clean clone. The model's
long records with noise are in the report "Linearity of the channel model"
(``make linearity``).

Pins
----

The channel is the subcircuit ``channel`` in design/channel.spice. Logic
levels are 0 V and vdd, and every phase is asserted high.

============================== =========== ==================================== ==============================================================
Pin                            Direction   Level                                Purpose
============================== =========== ==================================== ==============================================================
in                             input       the reset level at rest, down to     sensor pixel (0.5 pF), which collects electrons
                                           about 0.69 V lower at 3e6 e
out                            output      falls with charge                    ADC sampling capacitor (1 pF), tracks in cycles 16 to 23 and
                                                                                is held from the end of cycle 23
irst                           bias        one value per corner into the pin    reference of the gate's reset level
                                           from vdd, see below
vref                           bias        0.55 V                               OTA reference, line resistance at most 500 Ohm
vpre                           bias        0.43 V                               precharge of the feedback capacitor, line resistance at most
                                                                                500 Ohm
iref                           bias        7 uA into the pin from vdd           reference of the subtraction mirror
ibias                          bias        10 uA into the pin from vdd          reference of the OTA, follower and load replica bias
trim0 to trim5                 input       static logic                         subtraction trim code, trim0 the least significant bit
rst, pre, unity                input       logic                                reset, precharge and unity-gain phases from the sequencer
phi_a, phi_b, sample           input       logic                                integration and sample phases from the sequencer
vdd                            supply      1.62 to 1.98 V
vss                            supply      0 V
============================== =========== ==================================== ==============================================================

Supplies and bias
-----------------

The channel works from 1.62 to 1.98 V and from -20 to 70 C. vref, vpre, iref
and ibias are the same at every corner. The gate's reset level is made in the
pixel by a replica of the input stage's first branch referred to vdd, so it
follows the supply, and follows temperature and process as M1 does. It must
sit 12 mV above the input stage's maximum of gm (averaged over plus and minus
10 mV), on the side away from the load knee, and the reference current irst
that puts it there is set once for each corner. ``make bias`` finds both on
nominal devices and writes them to design/bias.csv. The level moves 30 to
34 mV per uA of irst, so the reference must hold irst within about 0.1 uA.

After power-up the filtered bias nodes take about 70 us to settle (worked by
hand from 1 MOhm into about 10 pF in the design review, section Review of the
changes, row E4), and frames before then carry no valid signal. A power-up
with the sequencer running gives no photon signal in its first microseconds,
and no run has been carried on to settling.

======= ====== ===== ============ ========= ======== ========== =========== ========== ===========
Corner  vdd    Temp  irst, source irst, pin Level    Rule -20 K Level -20 K Rule +20 K Level +20 K
======= ====== ===== ============ ========= ======== ========== =========== ========== ===========
tt      1.80 V 27 C  2.33 uA      2.44 uA   0.7844 V 0.7490 V   0.7479 V    0.8205 V   0.8207 V
ss_cold 1.62 V -20 C 2.53 uA      2.62 uA   0.4980 V 0.4645 V   0.4617 V    0.5320 V   0.5343 V
ss_hot  1.62 V 70 C  2.71 uA      2.80 uA   0.6539 V 0.6185 V   0.6186 V    0.6895 V   0.6889 V
ff_cold 1.98 V -20 C 1.84 uA      1.97 uA   0.9080 V 0.8725 V   0.8705 V    0.9440 V   0.9456 V
======= ====== ===== ============ ========= ======== ========== =========== ========== ===========

The source column is the current of an ideal source with 10 MOhm beside it,
as the benches feed it, and the next column the current that then flows into
the pin. Rule is the level that the rest-point rule finds 20 K below and above
the corner, and Level the generator's level there with the same current. With the bias and trim set at a corner's own supply and temperature,
the channel keeps its rows with the supply 50 mV away and the temperature
20 K away (one photon 2.66 to 4.32 mV and recovery at most 0.064 mV over the ten
points of the table, and the gain within 0.85 % of the setting's at the
supply points, from ``make drift`` at commit 5a04bcf, extracted core).

An empty frame draws 378 uA from the supply at tt (frame bench, CI run of
commit 5a04bcf, extracted core). The d1 and d3 clamps
take M1's and M3's excess to vss, so a full-scale frame draws 1.15 (ss_cold)
to 1.42 (ff_cold) times as much, 1.28 at tt, a step that every lit pixel takes from the
shared supply at once, and the power with every frame at full scale is
0.873 mW at tt. The project's own bound on that ratio, 1.2, is not met
yet and stands open in signoff/pending.

The subtraction mirror removes the input stage's rest current from the
summing node. Its trim code (trim5 to trim0) adds about 0.34 uA a step to
about 27.1 uA at code 0 (tt; the mirror's design in the design notes, section
Subtraction mirror, with its least step of 0.32 to 0.34 uA at the crossings in
the report "Crossing runs", schematic), and is set once per channel so that the
net rest current is near zero. The sign-off benches choose the code for every
corner and mismatch seed from operating points of the channel held in reset
(code 35 at ss_hot in the CI run of commit 5a04bcf, for example). There is no
gain trim.

Timing
------

The phases come from the sequencer (rtl/sequencer.sv), which is shared by the
array. It runs from a 6 ns clock (166.7 MHz), and a frame is 37 cycles, which
is 222 ns or a frame rate of 4.5 MHz. Both integration windows are 48 ns. The
subtraction cancels the bias current and the reset's kTC charge only while the
two windows are equal, and the photon must arrive in the flat top.

========= ======= ================================= ==================
Cycles    Time    Phase                             Phases asserted
========= ======= ================================= ==================
0 to 7    48 ns   first integration                 phi_a
8 to 15   48 ns   flat top, feedback capacitor      unity
                  flips
16 to 23  48 ns   second integration, out tracks    phi_b, sample
24        6 ns    hold                              phi_b
25 to 34  60 ns   reset                             rst, pre, unity
35 to 36  12 ns   release                           unity
========= ======= ================================= ==================

With rst_n low or enable low the sequencer holds the reset phase, and a frame
that has started always runs through cycle 24. The reset level's loop is open
while the reset phase is held, so after a held reset the first few frames
start with the gate below its level and are not valid. With enable kept high
between bursts the loop stays closed. Cycle 0 starts on the 12th rising clock
edge, counted from the first edge that samples enable high.

Each phase line can reach a pixel with its own delay, since the sequencer is
shared by the array. A switch that hands over to another closes only once the
other's gate line has fallen, so no two switches that must not conduct
together overlap for any skew between the lines. The least gap between such a
pair is 0.19 ns at ff_cold and 0.44 ns at ss_cold, with or without skew.

Integration starts when unity opens, because the current that flows in the gap
is held on the summing node and reaches the feedback capacitor when the phase
switch closes. Window 1 therefore runs from unity opening to phi_a opening,
and window 2 from unity opening to sample opening. The gain follows window 2.
The table gives the change of the one-photon gain for every 0.1 ns by which
the second line of a pair lags the first, with the third line held as listed.
A skew common to every pixel scales every gain alike, while one that differs
from pixel to pixel adds to the gain spread. The skew between phi_a and sample
also sets the window mismatch, through which the bias current left after the
trim reaches the held output as an offset.

============== =================== =========== ===========
Pair           Third line          ss_cold     ff_cold
============== =================== =========== ===========
unity, sample  phi_a with unity    +0.23 %     +0.26 %
unity, phi_a   sample with unity   0.00 %      0.00 %
phi_a, sample  unity midway        +0.11 %     +0.12 %
============== =================== =========== ===========

These come from the skew bench's sweep of lines delayed by 1 ns
(``MAINCOMPRESS_SKEW_CASES=all signoff sim signoff/maincompress.toml skew
--corner ss_cold,ff_cold -j 1``, which ``make skew`` runs, extracted core).
The one-photon signal scatters by about 0.02 mV from run to run, so each
figure holds to about 0.05 %.

Rows of the specification
-------------------------

Every row is judged at the four corners unless the specification names fewer
(ENC at ss_hot, power and the model's agreement at tt, the code step at
ss_cold and ss_hot), and the mismatch rows over 24 fixed seeds at ss_cold and
ss_hot. The Where column gives the corner or seed of the worst figure.
In the Source column, "extracted core" means transistor benches of the whole
channel in which the input stage, reset switch and subtraction mirror are
their extracted layouts (capacitance only), and the other blocks, the reset
level generator among them, are
schematics with junction areas and estimated wire loads. "model" is the
real-number channel model (model/channel.sv) with its parameters from block
runs at the same corner, "logic" the sequencer's benches in Icarus, and
"flow" the routed sequencer from the stock OpenROAD flow. ENC is a .noise
estimate weighted by the filter's weighting function, because ngspice has no
periodic noise analysis.

.. include:: datasheet_rows.rst

Curves
------

The transfer curve at the four corners, from the transfer bench (extracted
core). The signal is the held output of an empty frame less that of the frame
measured.

.. image:: datasheet_transfer.png

Incremental gain at ss_cold and ss_hot, from the model's fine grid and the
transistor sweep's secants. A code step of sqrt(n)/4 photons needs a slope of
at least 4 LSB / sqrt(n), which is 1.953 mV / sqrt(n) with an LSB of
500 mV / 1024.

.. image:: datasheet_gain.png

The ADC code step referred to photons (one LSB over the model's secant
slope) at ss_cold and ss_hot, against the specification's limits of 0.5 photon
up to 4 photons and sqrt(n)/4 from there to 1000 photons.

.. image:: datasheet_code_step.png

Model against transistors at tt, from the model bench's own transistor sweep
(extracted core). The lower plot gives the difference in percent of the
transistor full scale.

.. image:: datasheet_agreement.png

ENC by source at ss_hot, from the noise bench (extracted core). Each bar is
the ENC of one group of sources, and the squares of the bars add up to the
square of the total.

.. image:: datasheet_enc.png

One-photon signal of the 24 mismatch seeds at ss_cold and ss_hot, from the
transfer bench (extracted core), with the mean and sigma over mean of each
corner.

.. image:: datasheet_gain_spread.png

Layout
------

The input stage, reset switch and subtraction mirror are drawn in Magic from
the PDK's device generators and pass DRC and LVS. The OTA, flip filter,
follower, drivers and bias are schematics only.

=================== ==================== =========
Block               Size                 Area
=================== ==================== =========
input_stage         54.3 x 23.9 um       1298 um2
reset_switch        4.26 x 5.45 um       23 um2
subtract_mirror     123.3 x 126.3 um     15575 um2
=================== ==================== =========

.. image:: layout_input_stage.png

.. image:: layout_reset_switch.png

.. image:: layout_subtract_mirror.png
