maincompress frame testbench

* Five frames: settle, empty, one photon, 3e6 electrons, empty. Each charge
* is a current pulse out of the gate node with 2 ns edges and 10 ns of flat
* top, placed in cycle 9, inside the flat top of the filter.

.include fixture.sp
.include sequencer.sp

* cycle 0 of the first frame: the release after enable ends on clock edge 12 at 93.1 ns
.param tclk=6n tframe={37*tclk} tfirst=93.1n
.param photon_current={3000*1.602176634e-19/12n}

Ione in vss PULSE(0 {photon_current} {tfirst+2*tframe+9*tclk} 2n 2n 10n 1)
Ifull in vss PULSE(0 {1000*photon_current} {tfirst+3*tframe+9*tclk} 2n 2n 10n 1)

.options reltol=1e-3
.control
set num_threads=1
save v(out) v(sample) i(vsupply) v(xchan.vbn) v(xchan.sum) v(xchan.xfollower.source)
save v(xchan.ota_out) v(xchan.xfilter.plate_a) v(xchan.xfilter.plate_b) v(vref) v(vpre) v(in) v(vrst)
save v(xchan.unity_d) v(xchan.unity_b) v(xchan.phi_a_d) v(xchan.phi_a_b) v(xchan.phi_b_d) v(xchan.phi_b_b)
save v(xchan.pre_d) v(xchan.pre_b) v(xchan.rst_d) v(xchan.rst_b) v(xchan.sample_d) v(xchan.sample_b)
save @m.xchan.xfilter.xnu.msky130_fd_pr__nfet_01v8[vth] @m.xchan.xfilter.xpu.msky130_fd_pr__pfet_01v8[vth] @m.xchan.xfilter.xna1.msky130_fd_pr__nfet_01v8[vth]
save @m.xchan.xfilter.xpa1.msky130_fd_pr__pfet_01v8[vth] @m.xchan.xfilter.xna2.msky130_fd_pr__nfet_01v8[vth] @m.xchan.xfilter.xpa2.msky130_fd_pr__pfet_01v8[vth]
save @m.xchan.xfilter.xnb1.msky130_fd_pr__nfet_01v8[vth] @m.xchan.xfilter.xpb1.msky130_fd_pr__pfet_01v8[vth] @m.xchan.xfilter.xnb2.msky130_fd_pr__nfet_01v8[vth]
save @m.xchan.xfilter.xpb2.msky130_fd_pr__pfet_01v8[vth] @m.xchan.xfilter.xnpa.msky130_fd_pr__nfet_01v8[vth] @m.xchan.xfilter.xppa.msky130_fd_pr__pfet_01v8[vth]
save @m.xchan.xfilter.xnpb.msky130_fd_pr__nfet_01v8[vth] @m.xchan.xfilter.xppb.msky130_fd_pr__pfet_01v8[vth] @m.xchan.xreset.xmn.msky130_fd_pr__nfet_01v8[vth]
save @m.xchan.xreset.xmp.msky130_fd_pr__pfet_01v8[vth] @m.xchan.xfollower.xsn.msky130_fd_pr__nfet_01v8[vth] @m.xchan.xfollower.xsp.msky130_fd_pr__pfet_01v8_lvt[vth]
tran 0.05n 1180n 0 1n
wrdata frame_wave.txt v(out) v(sample) i(vsupply) v(xchan.vbn) v(xchan.sum) v(xchan.xfollower.source)

* Gate overdrive of every switch device
* Each is the gate-source voltage less the device's own threshold, taken
* against the lower channel terminal of an NMOS and the higher of a PMOS.
define lower(a, b) (a + b - abs(a - b)) / 2
define upper(a, b) (a + b + abs(a - b)) / 2
let unity_xnu = v(xchan.unity_d) - lower(v(xchan.sum), v(xchan.ota_out)) - @m.xchan.xfilter.xnu.msky130_fd_pr__nfet_01v8[vth]
let unity_xpu = upper(v(xchan.sum), v(xchan.ota_out)) - v(xchan.unity_b) - abs(@m.xchan.xfilter.xpu.msky130_fd_pr__pfet_01v8[vth])
let phi_a_xna1 = v(xchan.phi_a_d) - lower(v(xchan.xfilter.plate_a), v(xchan.sum)) - @m.xchan.xfilter.xna1.msky130_fd_pr__nfet_01v8[vth]
let phi_a_xpa1 = upper(v(xchan.xfilter.plate_a), v(xchan.sum)) - v(xchan.phi_a_b) - abs(@m.xchan.xfilter.xpa1.msky130_fd_pr__pfet_01v8[vth])
let phi_a_xna2 = v(xchan.phi_a_d) - lower(v(xchan.xfilter.plate_b), v(xchan.ota_out)) - @m.xchan.xfilter.xna2.msky130_fd_pr__nfet_01v8[vth]
let phi_a_xpa2 = upper(v(xchan.xfilter.plate_b), v(xchan.ota_out)) - v(xchan.phi_a_b) - abs(@m.xchan.xfilter.xpa2.msky130_fd_pr__pfet_01v8[vth])
let phi_b_xnb1 = v(xchan.phi_b_d) - lower(v(xchan.xfilter.plate_b), v(xchan.sum)) - @m.xchan.xfilter.xnb1.msky130_fd_pr__nfet_01v8[vth]
let phi_b_xpb1 = upper(v(xchan.xfilter.plate_b), v(xchan.sum)) - v(xchan.phi_b_b) - abs(@m.xchan.xfilter.xpb1.msky130_fd_pr__pfet_01v8[vth])
let phi_b_xnb2 = v(xchan.phi_b_d) - lower(v(xchan.xfilter.plate_a), v(xchan.ota_out)) - @m.xchan.xfilter.xnb2.msky130_fd_pr__nfet_01v8[vth]
let phi_b_xpb2 = upper(v(xchan.xfilter.plate_a), v(xchan.ota_out)) - v(xchan.phi_b_b) - abs(@m.xchan.xfilter.xpb2.msky130_fd_pr__pfet_01v8[vth])
let pre_xnpa = v(xchan.pre_d) - lower(v(xchan.xfilter.plate_a), v(vref)) - @m.xchan.xfilter.xnpa.msky130_fd_pr__nfet_01v8[vth]
let pre_xppa = upper(v(xchan.xfilter.plate_a), v(vref)) - v(xchan.pre_b) - abs(@m.xchan.xfilter.xppa.msky130_fd_pr__pfet_01v8[vth])
let pre_xnpb = v(xchan.pre_d) - lower(v(xchan.xfilter.plate_b), v(vpre)) - @m.xchan.xfilter.xnpb.msky130_fd_pr__nfet_01v8[vth]
let pre_xppb = upper(v(xchan.xfilter.plate_b), v(vpre)) - v(xchan.pre_b) - abs(@m.xchan.xfilter.xppb.msky130_fd_pr__pfet_01v8[vth])
let rst_xmn = v(xchan.rst_d) - lower(v(in), v(vrst)) - @m.xchan.xreset.xmn.msky130_fd_pr__nfet_01v8[vth]
let rst_xmp = upper(v(in), v(vrst)) - v(xchan.rst_b) - abs(@m.xchan.xreset.xmp.msky130_fd_pr__pfet_01v8[vth])
let sample_xsn = v(xchan.sample_d) - lower(v(xchan.xfollower.source), v(out)) - @m.xchan.xfollower.xsn.msky130_fd_pr__nfet_01v8[vth]
let sample_xsp = upper(v(xchan.xfollower.source), v(out)) - v(xchan.sample_b) - abs(@m.xchan.xfollower.xsp.msky130_fd_pr__pfet_01v8_lvt[vth])
set wr_singlescale
wrdata frame_switches.txt unity_xnu unity_xpu phi_a_xna1 phi_a_xpa1 phi_a_xna2 phi_a_xpa2 phi_b_xnb1 phi_b_xpb1 phi_b_xnb2 phi_b_xpb2 pre_xnpa pre_xppa pre_xnpb pre_xppb rst_xmn rst_xmp sample_xsn sample_xsp
.endc
.end
