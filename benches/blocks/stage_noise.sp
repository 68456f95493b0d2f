* input stage, bias and subtraction mirror: noise of the current into a held sum

* Run by benches/blocks/screen.py --noise with a corner's model header and
* the block netlists ahead of it. Hsense turns the current into the held sum
* into a voltage (1 V per A), so the output spectrum is in A^2/Hz.

.param vref_level=0.55 vrst=0.64 code=22

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vsum sum vss {vref_level}
Hsense sense 0 Vsum 1
Ibias vdd ibias 10u
Iref vdd iref 7u
Vota ota_bias vss 0.6
Vfollower fol_bias vss 0.6
Vgate in vss {vrst} ac 1

Vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

xstage in sum vbn vdd vss input_stage
xbias ibias ota_bias fol_bias vbn vdd vss bias
xmirror iref sum trim0 trim1 trim2 trim3 trim4 trim5 vdd vss subtract_mirror

.control
set num_threads=1
set sqrnoise
op
print i(vsum)
noise v(sense) vgate dec 200 10k 1g 1
setplot noise1
set filetype=ascii
write stage_noise.raw all
.endc
.end
