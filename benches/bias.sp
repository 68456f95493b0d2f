maincompress gate bias sweep and reset level

* Input stage and bias on their own, sum held at vref, gate swept. The stage
* current against the gate voltage gives the gm curve whose peak sets the rest
* point. The reset level generator runs beside them with its sense switches
* closed, as in phi_a and sample, and its reference current is swept.

.param vref_level=0.55 ibias_level=10u

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vsum sum vss {vref_level}
Ibias vdd ibias {ibias_level}
Iota ota_bias vss 0
Ifollower fol_bias vss 0
* The stage is off between the gate sweeps, which keeps the reference sweeps fast.
Vgate in vss 1.6
* the reference current's source, as in the channel's fixture
Irst vdd irst 2.6u
Rirst_source vdd irst 10meg
Vsense_on sense_on vss {vdd}

xstage in sum vbn vdd vss input_stage
xbias ibias ota_bias fol_bias vbn vdd vss bias
xrest irst vrst sense_on sense_on vdd vss rest_level

.control
set num_threads=1
dc vgate -0.4 1.6 0.5m
wrdata bias_sweep.txt i(vsum)
dc irst 0.5u 6u 20n
wrdata bias_level.txt v(vrst)
.endc
.end
