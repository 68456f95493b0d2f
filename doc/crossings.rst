Crossing runs
=============

The specification's corners put the slow process at 1.62 V and the fast one
at 1.98 V and -20 C. Its ranges also allow the crossings in between, so each
block's shortest bench is run at four of them, outside CI, with
``make crossings``. The crossing corners and the budgets that judge the
benches are in benches/crossings.toml.

The channel makes its gate reset level in the pixel, from one reference
current per corner. ``make crossings`` therefore first runs the bias bench at
each crossing and writes build/crossings/bias.csv with the same rule as
``make bias``, and every bench then reads its reference current from that
table. The reset level is what the rest-level generator gives with that
current, within 0.2 mV of the bias rule's vrst at every crossing.

=====================  =======  ======  ======  =============  =========  =======
Crossing               Process  Supply  Temp.   Resistors and  Reference  Reset
                                                capacitors     current    level
=====================  =======  ======  ======  =============  =========  =======
slow_cold              ss       1.62 V  -20 C   high           2.53 uA    0.498 V
fast_hot_low_supply    ff       1.62 V  70 C    low            2.01 uA    0.711 V
fast_passives_high     ff       1.98 V  -20 C   high           1.99 uA    0.897 V
slow_passives_low      ss       1.62 V  70 C    low            2.62 uA    0.664 V
=====================  =======  ======  ======  =============  =========  =======

Results
-------

Every figure below comes from one run of ``make crossings`` at commit
648e0bd (ngspice 45 and Icarus). The input stage, the reset switch and the
subtraction mirror ran from their extracted layouts (capacitance only), as in
the channel's sign-off. The OTA, flip filter, follower, drivers, bias and
rest-level generator ran as schematics with junction areas and estimated
wire loads. Note that signoff's summary says "met on the schematic" for
every row of a run, extracted blocks or not.

=================================================  ==========  ==========  ==========  ==========
Figure (budget)                                    slow cold   fast hot,   fast, high  slow, low
                                                               low supply  passives    passives
=================================================  ==========  ==========  ==========  ==========
one photon, frame bench (at least 2 mV)            3.15 mV     3.39 mV     3.11 mV     3.76 mV
recovery, frame bench (at most 1 mV)               0.044 mV    0.156 mV    0.037 mV    0.036 mV
power, frame bench                                 0.609 mW    0.649 mW    0.838 mW    0.628 mW
full-scale over empty supply current               1.15        1.26        1.37        1.20
trim code, frame bench                             23          26          28          34
least switch gap, frame bench (above 0 ns)         0.44 ns     0.29 ns     0.19 ns     0.43 ns
window mismatch, frame bench (at most 0.1 ns)      0.027 ns    0.026 ns    0.023 ns    0.033 ns
phase margin, loop bench (at least 60 deg)         74.6        64.4        78.6        67.1
knee margin of vrst (at least 20 mV)               33.5 mV     43.0 mV     31.0 mV     31.0 mV
rest current of the stage                          34.9 uA     36.1 uA     37.0 uA     38.5 uA
reset level less vrst                              0.00 mV     0.16 mV     -0.09 mV    -0.03 mV
the same, 20 K below and above                     -2.80 and   0.38 and    -1.82 and   -0.07 and
                                                   2.35 mV     0.40 mV     1.14 mV     -0.94 mV
flip settling, OTA testbench (at most 10 ns)       8.28 ns     9.49 ns     9.97 ns     9.22 ns
reset settling error (at most 0.5 mV)              0.089 mV    0.052 mV    0.075 mV    0.063 mV
reset settling time to 0.5 mV                      25.7 ns     39.3 ns     27.4 ns     39.9 ns
least trim step (above 0)                          0.328 uA    0.335 uA    0.340 uA    0.320 uA
largest trim step (at most 2 % of 50 uA)           0.71 %      0.74 %      0.75 %      0.70 %
least switch gap, drivers alone (above 0 ns)       0.52 ns     0.33 ns     0.22 ns     0.50 ns
window mismatch, drivers alone (at most 0.1 ns)    0.046 ns    0.012 ns    0.019 ns    0.025 ns
failed checks of the drivers deck (0)              0           0           0           0
=================================================  ==========  ==========  ==========  ==========

Every row holds at all four crossings. One photon gives at least 3.11 mV,
the largest recovery is 0.16 mV with the fast process at 70 C and 1.62 V,
and the trim codes lie between 23 and 34. The full-scale frame draws up to
1.37 times an empty one (fast process, high passives), above the 1.2 of our
own row, which is open in signoff/pending. The reset level follows the bias
rule within 3 mV at every crossing, also 20 K to either side with the
corner's own current, and the knee margin stays at 31 mV or more.

Switch timing
-------------

The drivers close each switch only once its partner's own NMOS gate line has
fallen, so a gap is the delay of a sense inverter, a gate and an output stage.
It moves with the transistors alone and no longer with the resistor corner.
The gaps are shortest with the fast process at 1.98 V and -20 C (0.19 ns in
the channel, between unity and phi_a) and longest with the slow process
(0.44 ns at slow_cold), and no pair overlaps at any crossing. Both windows
run from unity opening, to phi_a opening and to sample opening, and they
agree within 0.033 ns in the channel.

The frame bench reads these figures from the gate overdrive of every switch
device in the channel. The drivers deck (benches/logic_cosim.sp) runs the
sequencer through d_cosim into the drivers alone, with 40 fF on each line of
the filter's switches and 20 fF on those of the reset and sample switches. A
switch counts as closed there while either of its devices conducts, the NMOS
taken against the lowest level of its signal range and the PMOS against the
highest (0.25 to 0.7 V for the filter, the ADC's 0.54 to 1.04 V for the sample
switch, the rails for the reset switch). The deck reads every pair that must
not overlap in three frames and checks that no pair conducts at once anywhere
after the sequencer's reset. It also checks that each window is within
0.25 ns of 48 ns, that each complement switches within 50 ps of its line
(at most 18.3 ps here), that cycle 0 starts on the 12th edge, and that a frame
cut by enable still ends in cycles 23 and 24. Its gaps run 0.03 to 0.08 ns
longer than the channel's, whose loads and signal levels differ from the
deck's.

Thin figures and failures
-------------------------

Two figures are thin. The flip settles in 9.97 ns with high capacitors and
the fast process at 1.98 V, and the phase margin is 64.4 degrees with the
fast process at 70 C and 1.62 V.

The follower testbench's headroom copy gives no value for i_145 and in_145
at fast_hot_low_supply, because its source never reaches 1.45 V while the
input is swept up to 1.3 V. No row reads these two figures, and the frame
bench at that crossing leaves the follower 744 mV of headroom.

The crossings run with ngspice's default solver, because KLU stops the
mirror testbench's .noise run.
