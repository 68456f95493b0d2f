maincompress gate sweep for the channel model

* The channel is held in reset with the integrator open and sum forced to
* vref, as in the trim search. The reset switch takes the gate to vrst, so
* stepping vrst sweeps the gate: i(vforce) is the stage's net current into
* sum, and a slow ramp of vrst gives the gate node's capacitance. ota_out is
* held at its level at the end of an empty frame, because left open the OTA
* drives it to a rail, and the open unity switch then leaks into sum and
* the sweep needs gmin stepping at every point.

.include fixture.sp

Vrst_phase rst vss {vdd}
Vpre_phase pre vss {vdd}
Vunity_phase unity vss 0
Vphi_a_phase phi_a vss 0
Vphi_b_phase phi_b vss 0
Vsample_phase sample vss 0
Vforce xchan.sum vss {vref_level}
Vota xchan.ota_out vss {2*vref_level-vpre_level}

.control
.endc
.end
