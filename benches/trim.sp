maincompress subtraction trim search

* The channel is held in reset with the integrator open, and sum is forced to
* vref. The current into Vforce is then the stage and replica current less
* the mirror's, for each trim code in turn. sample is on, so the reset level
* generator's loop is closed and the gate sits at its level.

.include fixture.sp

Vrst_phase rst vss {vdd}
Vpre_phase pre vss {vdd}
Vunity_phase unity vss 0
Vphi_a_phase phi_a vss 0
Vphi_b_phase phi_b vss 0
Vsample_phase sample vss {vdd}
Vforce xchan.sum vss {vref_level}

.control
set num_threads=1
op
print i(vforce)
.endc
.end
