maincompress noise of the gate in reset

* Phases are held as in the reset (rst, pre and unity on), with sample on as
* well, so the reset level generator's sense switches are closed and its loop
* has an operating point. The gate's noise in this state is what the opening
* reset switch freezes on it for the next frame. The held loop's drift over
* the 66 ns from the sample opening to the reset opening is not in it.

.include fixture.sp

Vrst_phase rst vss {vdd}
Vpre_phase pre vss {vdd}
Vunity_phase unity vss {vdd}
Vphi_a_phase phi_a vss 0
Vphi_b_phase phi_b vss 0
Vsample_phase sample vss {vdd}

Itest vss in dc 0 ac 1

.control
set num_threads=1
set sqrnoise
* ngspice's noise analysis does not run with KLU, which the channel's runs use
option sparse
op
noise v(in) itest dec 20 1k 10g 1
print onoise_total
.endc
.end
