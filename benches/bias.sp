maincompress gate bias sweep

* Input stage and bias on their own, sum held at vref, gate swept. The stage
* current against the gate voltage gives the gm curve whose peak sets vrst.

.param vref_level=0.55 ibias_level=10u

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vsum sum vss {vref_level}
Ibias vdd ibias {ibias_level}
Iota ota_bias vss 0
Ifollower fol_bias vss 0
Vgate in vss 0.7

xstage in sum vbn vdd vss input_stage
xbias ibias ota_bias fol_bias vbn vdd vss bias

.control
set num_threads=1
dc vgate -0.4 1.6 0.5m
wrdata bias_sweep.txt i(vsum)
.endc
.end
