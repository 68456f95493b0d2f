maincompress stage frames for the channel model

* The input stage with its reset switch and reset level generator, the
* detector and the bias block, sum held at vref. The reset switch closes in
* cycles 25 to 34 of every
* frame, as the sequencer drives it, and each frame after the first takes a
* photon-like charge in cycle 9. The current into sum over the second window
* less the first gives the stage's step as the integrator takes it, which
* near the branches' knees is not yet the DC step, because their drains
* settle over tens of nanoseconds.

.param vref_level=0.55 irst_level=2.6u ibias_level=10u
.param tclk=6n tframe={37*tclk} tfirst=60n
.param photon_current={3000*1.602176634e-19/12n}

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vsum sum vss {vref_level}
Ibias vdd ibias {ibias_level}
Iota ota_bias vss 0
Ifollower fol_bias vss 0
Irst vdd irst {irst_level}
Rirst_source vdd irst 10meg

* reset drive with the drivers' edges, closed at the operating point
Vrst_d rst_source vss PULSE({vdd} 0 {tfirst-2*tclk} 0.2n 0.2n {27*tclk-0.2n} {tframe})
Rrst_d rst_source rst_d 100
Vrst_b rst_b_source vss PULSE(0 {vdd} {tfirst-2*tclk} 0.2n 0.2n {27*tclk-0.2n} {tframe})
Rrst_b rst_b_source rst_b 100

* the generator's sense phases, phi_a in cycles 0 to 7 and sample in 16 to 23;
* sample is on from the operating point to cycle 24 of the first frame
Vphi_a phi_a_source vss PULSE(0 {vdd} {tfirst} 0.2n 0.2n {8*tclk-0.2n} {tframe})
Rphi_a phi_a_source phi_a 50
Vsample sample_source vss PULSE({vdd} 0 {tfirst+24*tclk} 0.2n 0.2n {29*tclk-0.2n} {tframe})
Rsample sample_source sample 50

Cdetector in vss 0.5p
Cwire_in in vss 20f

xstage in sum vbn vdd vss input_stage
xreset in vrst rst_d rst_b vdd vss reset_switch
xrest irst vrst phi_a sample vdd vss rest_level
xbias ibias ota_bias fol_bias vbn vdd vss bias

.options reltol=1e-5
.control
.endc
.end
