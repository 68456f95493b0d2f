* subtraction mirror trim sweep with sum held, for mismatch screening

* Run by benches/blocks/screen.py --trim with a corner's model header and the
* mirror's netlist ahead of it.

.param code = 0
.param vsum = 0.55

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 7u
Vsum sum 0 {vsum}

Vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

Xmirror iref sum trim0 trim1 trim2 trim3 trim4 trim5 vdd vss subtract_mirror

.control
set num_threads=1
* every op starts a new plot, so each current is printed rather than stored
let index = 0
while index < 64
  alterparam code = $&index
  reset
  op
  print i(vsum)
  let index = index + 1
end
.endc
.end
