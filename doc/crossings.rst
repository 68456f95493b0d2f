Crossing runs
=============

The specification's corners put the slow process at 1.62 V and the fast one
at 1.98 V and -20 C. Its ranges also allow the crossings in between, so each
block's shortest bench was run once at four of them, outside CI, with
``make crossings``. The crossing corners and the budgets that judge the block
benches are in benches/crossings.toml. Every figure below comes from that run
on the schematic, with vrst from the bias bench at each crossing (the same
rule as ``make bias``).

=====================  =======  ======  ======  =============  ==============
Crossing               Process  Supply  Temp.   Resistors and  vrst
                                                capacitors
=====================  =======  ======  ======  =============  ==============
slow_cold              ss       1.62 V  -20 C   high           0.488 V
fast_hot_low_supply    ff       1.62 V  70 C    low            0.699 V
fast_passives_high     ff       1.98 V  -20 C   high           0.890 V
slow_passives_low      ss       1.62 V  70 C    low            0.655 V
=====================  =======  ======  ======  =============  ==============

Results
-------

=============================================  ==========  ==========  ==========  ==========
Figure (budget)                                slow cold   fast hot,   fast, high  slow, low
                                                           low supply  passives    passives
=============================================  ==========  ==========  ==========  ==========
one photon, frame bench (at least 2 mV)        3.43 mV     3.92 mV     3.31 mV     4.10 mV
recovery, frame bench (at most 1 mV)           0.062 mV    0.090 mV    0.061 mV    0.091 mV
power, frame bench                             0.574 mW    0.610 mW    0.770 mW    0.584 mW
least switch gap, frame bench                  0.39 ns     0.37 ns     0.50 ns     0.30 ns
phase margin, loop bench (at least 60 deg)     73.0        62.0        76.3        64.7
knee margin of vrst (at least 20 mV)           42.5 mV     38 mV       49 mV       38 mV
rest current of the stage                      38.2 uA     41.1 uA     39.1 uA     41.8 uA
flip settling, OTA testbench (at most 10 ns)   8.28 ns     9.49 ns     9.97 ns     9.22 ns
reset settling error (at most 0.5 mV)          1.2e-6 mV   5.8e-7 mV   8.2e-7 mV   1.2e-6 mV
least trim step (above 0)                      0.33 uA     0.33 uA     0.34 uA     0.32 uA
unity gaps, drivers (0.3 to 0.5 ns)            0.34 to     0.33 to     0.47 to     0.26 to
                                               0.41 ns     0.40 ns     0.54 ns     0.33 ns
=============================================  ==========  ==========  ==========  ==========

The channel keeps every row of the specification that the crossings can
reach: one photon, recovery and stability hold at all four, with the trim
code between 11 and 21. The knee margin and the trim range hold, because the
rest current stays between 38 and 42 uA.

Two budgets of the blocks break. The break-before-make gaps come from the
difference of two poly RC delays, which moves with the resistor corner, while
the gates that read them move with the transistors. With low resistors and
slow transistors the unity gaps fall to 0.26 ns, and with high resistors and
fast transistors they grow to 0.54 ns, outside the drivers' 0.3 to 0.5 ns.
Neither overlaps (the 10 percent points of the drives stay 0.155 ns apart at
least), and one photon and recovery hold at both, so the case is listed in
signoff/pending rather than mended. A mend would need a delay whose
resistor and transistor parts track, for example a current-starved delay
biased from a poly resistor.

Two figures are thin: the flip settles in 9.97 ns with high capacitors and
the fast process at 1.98 V, and the phase margin is 62 degrees with the fast
process at 70 C and 1.62 V.
