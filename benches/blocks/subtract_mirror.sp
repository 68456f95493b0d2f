* subtraction mirror testbench: trim range, output impedance, noise, gate filter pole

.param code = 0
.param vsum = 0.55

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 7u ac 1

* summing node held by a source, current read by a 0 V ammeter
Vsum sum_src 0 {vsum}
Vam sum_src sum 0
Hsense sense 0 Vam 1

* static trim bits
Vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

Xmirror iref sum trim0 trim1 trim2 trim3 trim4 trim5 vdd vss subtract_mirror

.control
set num_threads=1
save vam#branch xmirror.gate xmirror.gate_ref xmirror.drain sense

* trim sweep
let current = vector(64)
let index = 0
while index < 64
  alterparam code = $&index
  reset
  op
  let current[index] = i(vam)
  let index = index + 1
end
let step = current[1,63] - current[0,62]
let i0_ua = current[0] * 1e6
let i31_ua = current[31] * 1e6
let i63_ua = current[63] * 1e6
let step_max_ua = vecmax(step) * 1e6
let step_min_ua = vecmin(step) * 1e6
let step_max_pct = vecmax(step) / 50u * 100
print i0_ua i31_ua i63_ua step_min_ua step_max_ua step_max_pct

* headroom and output impedance near code 30
alterparam code = 30
reset
dc Vsum 0.45 0.65 0.005
let gout = deriv(i(vam))
meas dc i_050 find i(vam) at=0.5
meas dc i_055 find i(vam) at=0.55
meas dc g_055 find gout at=0.55
let rout_mohm = 1 / g_055 / 1e6
let headroom_pct = (i_050 / i_055 - 1) * 100
print rout_mohm headroom_pct
meas dc v_drain find v(xmirror.drain) at=0.55
meas dc v_gate find v(xmirror.gate) at=0.55

* gate filter pole
ac dec 50 100 100meg
let ratio = abs(v(xmirror.gate) / v(xmirror.gate_ref))
meas ac pole_hz when ratio=0.7071 fall=1
let pole_khz = pole_hz / 1000
print pole_khz

* output current noise at code 30 and code 63
noise v(sense) Iref lin 2 1meg 10meg
setplot previous
let n_1meg_pa = onoise_spectrum[0] * 1e12
let n_10meg_pa = onoise_spectrum[1] * 1e12
print n_1meg_pa n_10meg_pa

alterparam code = 63
reset
noise v(sense) Iref lin 2 1meg 10meg
setplot previous
let n63_1meg_pa = onoise_spectrum[0] * 1e12
let n63_10meg_pa = onoise_spectrum[1] * 1e12
print n63_1meg_pa n63_10meg_pa
quit
.endc
.end
