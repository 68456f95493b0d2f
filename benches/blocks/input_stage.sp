input stage testbench: one photon on the gate

* The gate starts at the corner's vrst and then floats on the sensor, as it
* does after the reset opens. Sum is held at vref, where the OTA holds it.

.param vrst=0.69 vref_level=0.55 feed=4u
.param tphoton=100n photon_current={3000*1.602176634e-19/12n}

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vsum sum vss {vref_level}

* replica feed from the bias block
Ifeed vdd vbn {feed}

* sensor pixel and the channel's wire estimate on in
Cdetector in vss 0.5p
Cwire_in in vss 20f

* one photon (3000 e) out of the gate, 2 ns edges and 10 ns flat
Iphoton in vss PULSE(0 {photon_current} {tphoton} 2n 2n 10n 1)

xstage in sum vbn vdd vss input_stage

.ic v(in)={vrst}
.options reltol=1e-4
.control
set num_threads=1
save v(in) v(vbn) i(vsum)
tran 0.05n 200n
wrdata stage_wave.txt v(in) v(vbn) i(vsum)
.endc
.end
