maincompress full-scale frame testbench

* A settling frame and then two frames of 3e6 electrons each, for the supply
* current with every frame at full scale. The charge pulses are those of the
* frame testbench, repeated every frame.

.include fixture.sp
.include sequencer.sp

.param tclk=6n tframe={37*tclk} tfirst=93.1n
.param photon_current={3000*1.602176634e-19/12n}

Ifull in vss PULSE(0 {1000*photon_current} {tfirst+tframe+9*tclk} 2n 2n 10n {tframe})

.options reltol=1e-3
.control
set num_threads=1
save v(out) v(sample) i(vsupply)
tran 0.05n 760n 0 1n
wrdata frame_full_wave.txt v(out) v(sample) i(vsupply)
.endc
.end
