maincompress gate sweep for the channel model

* The channel is held as in the trim search, integrator open and sum forced to
* vref, but with the reset switch open, as the gate is through a frame. A
* source on the gate sweeps it: i(vforce) is the stage's net current into sum,
* and a slow ramp gives the gate node's capacitance. sample stays on, so the
* reset level generator's loop has an operating point. ota_out is
* held at its level at the end of an empty frame, because left open the OTA
* drives it to a rail, and the open unity switch then leaks into sum and
* the sweep needs gmin stepping at every point.

.include fixture.sp

.param vrst=0.69

Vrst_phase rst vss 0
Vpre_phase pre vss {vdd}
Vunity_phase unity vss 0
Vphi_a_phase phi_a vss 0
Vphi_b_phase phi_b vss 0
Vsample_phase sample vss {vdd}
Vforce xchan.sum vss {vref_level}
Vota xchan.ota_out vss {2*vref_level-vpre_level}
Vsweep in vss {vrst}

.control
.endc
.end
