* reset switch testbench: settling from its reset level generator, on-resistance, injection, leakage

* benches/blocks/reset_switch.py sets irst and vrst from the corner's row of the bias table
.param irst=2.6u vrst=0.8
.param start = {vrst - 0.69}

Vdd vdd 0 {vdd}
Vss vss 0 0

* reset level generator, fed from vdd
Irst vdd irst {irst}
Rirst_source vdd irst 10meg
Xlevel irst vrst phi_a sample vdd vss rest_level

* Phases through 100 Ohm: sample opens at 2 ns, reset closes from 5 ns to
* 65 ns, phi_a closes at 77 ns, as in a frame
Vsd sd 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
Vad ad 0 pwl(0 0 77n 0 77.2n {vdd})
Vrd rd 0 pwl(0 0 5n 0 5.2n {vdd} 65n {vdd} 65.2n 0)
Vrb rb 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 65n 0 65.2n {vdd})
Rsd sd sample 100
Rad ad phi_a 100
Rrd rd rst 100
Rrb rb rst_b 100

* gate node, starting 0.69 V below the level
Xsw gate vrst rst rst_b vdd vss reset_switch
Cgate gate 0 0.7p
.ic v(gate)={start}

* on-resistance copy, 1 mV across
Vron ron_src 0 {vrst + 1m}
Xron ron_src vrst_r vdd vss vdd vss reset_switch
Vron_r vrst_r 0 {vrst}

* leakage copy, open with the gate node at -0.1 V
Vleak leak_node 0 -0.1 ac 1
Xleak leak_node vrst_l vss vdd vdd vss reset_switch
Vleak_r vrst_l 0 {vrst}

.control
set num_threads=1
save gate vrst vron#branch vleak#branch
op
let ron_kohm = 1m / abs(i(vron)) / 1000
let leak_pa = -i(vleak) * 1e12
let level_v = v(vrst)
print ron_kohm leak_pa level_v

ac lin 1 1meg 1meg
let cin_ff = -imag(i(vleak)) / (2*pi*1meg) * 1e15
print cin_ff

* Settling, stopped just before rst falls, against the level before the
* reset, so the generator's own settling counts
tran 0.02n 64.9n
meas tran level_before find v(vrst) at=4.9n
let err = level_before - v(gate)
meas tran err_end find err at=64.9n
meas tran settle_at when err=0.5m fall=last
let err_mv = abs(err_end) * 1000
let settle_ns = (settle_at - 5n) * 1e9
print err_mv settle_ns

* injection when rst falls
tran 0.02n 120n
meas tran before find v(gate) at=64.9n
meas tran after find v(gate) at=110n
let injection_mv = (after - before) * 1000
print injection_mv
quit
.endc
.end
