* input stage and bias, gate swept with sum held, for mismatch screening

* Run by benches/blocks/screen.py, which puts a corner's model header, the
* block netlists and any gate offsets ahead of this deck. Vgate steps in
* 0.25 mV so that one photon (0.69 mV on the gate) spans a few points.

.param vref_level=0.55 ibias_level=10u

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vsum sum vss {vref_level}
Ibias vdd ibias {ibias_level}
Vota ota_bias vss 0.6
Vfollower fol_bias vss 0.6
Vgate in vss 0.7

xstage in sum vbn vdd vss input_stage
xbias ibias ota_bias fol_bias vbn vdd vss bias

.control
set num_threads=1
dc vgate $start $stop 0.25m
wrdata stage_sweep.txt i(vsum) v(vbn)
.endc
.end
