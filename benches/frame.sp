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

* Threshold probes, one of each switch device type with its source at 0.5 V,
* near the middle of the switched signal levels. The gap figures read their
* thresholds, so the deck names no device inside the channel.
Vprobe_source probe_source vss 0.5
Vprobe_drain_n probe_drain_n probe_source 0.05
Vprobe_drain_p probe_source probe_drain_p 0.05
XPROBE_N probe_drain_n probe_source probe_source vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
XPROBE_P probe_drain_p probe_source probe_source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPROBE_PL probe_drain_p probe_source probe_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=17.16 ps=17.16

.options reltol=1e-3
.control
set num_threads=1
save v(out) v(sample) i(vsupply) v(xchan.vbn) v(xchan.sum) v(xchan.xfollower.source)
save v(xchan.ota_out) v(xchan.xfilter.plate_a) v(xchan.xfilter.plate_b) v(vref) v(vpre) v(in) v(xchan.vrst)
save v(xchan.unity_d) v(xchan.unity_b) v(xchan.phi_a_d) v(xchan.phi_a_b) v(xchan.phi_b_d) v(xchan.phi_b_b)
save v(xchan.pre_d) v(xchan.pre_b) v(xchan.rst_d) v(xchan.rst_b) v(xchan.sample_d) v(xchan.sample_b)
save @m.xprobe_n.msky130_fd_pr__nfet_01v8[vth] @m.xprobe_p.msky130_fd_pr__pfet_01v8[vth] @m.xprobe_pl.msky130_fd_pr__pfet_01v8_lvt[vth]
tran 0.05n 1180n 0 1n
wrdata frame_wave.txt v(out) v(sample) i(vsupply) v(xchan.vbn) v(xchan.sum) v(xchan.xfollower.source)

* Gate overdrive of every switch device
* Each is the gate-source voltage less the threshold of its type, taken
* against the lower channel terminal of an NMOS and the higher of a PMOS.
let vth_n = @m.xprobe_n.msky130_fd_pr__nfet_01v8[vth]
let vth_p = abs(@m.xprobe_p.msky130_fd_pr__pfet_01v8[vth])
let vth_p_lvt = abs(@m.xprobe_pl.msky130_fd_pr__pfet_01v8_lvt[vth])
define lower(a, b) (a + b - abs(a - b)) / 2
define upper(a, b) (a + b + abs(a - b)) / 2
let unity_xnu = v(xchan.unity_d) - lower(v(xchan.sum), v(xchan.ota_out)) - vth_n
let unity_xpu = upper(v(xchan.sum), v(xchan.ota_out)) - v(xchan.unity_b) - vth_p
let phi_a_xna1 = v(xchan.phi_a_d) - lower(v(xchan.xfilter.plate_a), v(xchan.sum)) - vth_n
let phi_a_xpa1 = upper(v(xchan.xfilter.plate_a), v(xchan.sum)) - v(xchan.phi_a_b) - vth_p
let phi_a_xna2 = v(xchan.phi_a_d) - lower(v(xchan.xfilter.plate_b), v(xchan.ota_out)) - vth_n
let phi_a_xpa2 = upper(v(xchan.xfilter.plate_b), v(xchan.ota_out)) - v(xchan.phi_a_b) - vth_p
let phi_b_xnb1 = v(xchan.phi_b_d) - lower(v(xchan.xfilter.plate_b), v(xchan.sum)) - vth_n
let phi_b_xpb1 = upper(v(xchan.xfilter.plate_b), v(xchan.sum)) - v(xchan.phi_b_b) - vth_p
let phi_b_xnb2 = v(xchan.phi_b_d) - lower(v(xchan.xfilter.plate_a), v(xchan.ota_out)) - vth_n
let phi_b_xpb2 = upper(v(xchan.xfilter.plate_a), v(xchan.ota_out)) - v(xchan.phi_b_b) - vth_p
let pre_xnpa = v(xchan.pre_d) - lower(v(xchan.xfilter.plate_a), v(vref)) - vth_n
let pre_xppa = upper(v(xchan.xfilter.plate_a), v(vref)) - v(xchan.pre_b) - vth_p
let pre_xnpb = v(xchan.pre_d) - lower(v(xchan.xfilter.plate_b), v(vpre)) - vth_n
let pre_xppb = upper(v(xchan.xfilter.plate_b), v(vpre)) - v(xchan.pre_b) - vth_p
let rst_xmn = v(xchan.rst_d) - lower(v(in), v(xchan.vrst)) - vth_n
let rst_xmp = upper(v(in), v(xchan.vrst)) - v(xchan.rst_b) - vth_p
let sample_xsn = v(xchan.sample_d) - lower(v(xchan.xfollower.source), v(out)) - vth_n
let sample_xsp = upper(v(xchan.xfollower.source), v(out)) - v(xchan.sample_b) - vth_p_lvt
set wr_singlescale
wrdata frame_switches.txt unity_xnu unity_xpu phi_a_xna1 phi_a_xpa1 phi_a_xna2 phi_a_xpa2 phi_b_xnb1 phi_b_xpb1 phi_b_xnb2 phi_b_xpb2 pre_xnpa pre_xppa pre_xnpb pre_xppb rst_xmn rst_xmp sample_xsn sample_xsp
.endc
.end
