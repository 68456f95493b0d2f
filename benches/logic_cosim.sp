* Sequencer and drivers through d_cosim
* Run by `signoff sim benches/crossings.toml logic` after `make build`, which
* supplies the drivers, the models, temperature and vdd.

vsupply vdd 0 {vdd}

* Bench sources
* Clock edges sit at 3.1 ns + k * 6 ns. rst_n is released and enable raised
* between edges, so the first edge that samples enable high is at 45.1 ns and
* cycle 0 begins on edge 12 at 111.1 ns. Enable falls again at 677 ns, in
* cycle 20 of the third frame.
vclock clock_source 0 pulse 0 {vdd} 3n 0.2n 0.2n 2.8n 6n
rclock clock_source clock 50
vreset reset_source 0 pwl 0 0 20n 0 20.2n {vdd}
rreset reset_source reset_n 50
venable enable_source 0 pwl 0 0 40n 0 40.2n {vdd} 677n {vdd} 677.2n 0
renable enable_source enable 50

* Sequencer
* The input bridge has one threshold so that its output never passes through
* the unknown state. Icarus takes 0 to x and x to 1 as two rising edges, and
* the counter would then advance twice a cycle.
aclock [enable reset_n clock] [enable_digital reset_digital clock_digital] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
asequencer [enable_digital reset_digital clock_digital]
+ [sample_digital phi_b_digital phi_a_digital unity_digital pre_digital rst_digital] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=10p
aphases [sample_digital phi_b_digital phi_a_digital unity_digital pre_digital rst_digital]
+ [sample phi_b phi_a unity pre rst] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n input_load=1f

* Drivers and switch loads
xdrivers rst pre unity phi_a phi_b sample rst_d rst_b pre_d pre_b unity_d unity_b
+ phi_a_d phi_a_b phi_b_d phi_b_b sample_d sample_b vdd 0 drivers
cunity_d unity_d 0 40f
cunity_b unity_b 0 40f
cphi_a_d phi_a_d 0 40f
cphi_a_b phi_a_b 0 40f
cphi_b_d phi_b_d 0 40f
cphi_b_b phi_b_b 0 40f
cpre_d pre_d 0 40f
cpre_b pre_b 0 40f
crst_d rst_d 0 20f
crst_b rst_b 0 20f
csample_d sample_d 0 20f
csample_b sample_b 0 20f

* Threshold probes
* Each switch counts as closed while either device conducts, its NMOS taken
* against the lowest level of its signal range and its PMOS against the
* highest, where each conducts longest. The filter's switches carry 0.25 to
* 0.7 V and the sample switch the ADC's span of 0.54 to 1.04 V. The reset
* switch is taken against the rails, because after a full-scale frame its gate
* node can lie anywhere between them, and its partners are a cycle or more away.
vfilter_low filter_low 0 0.25
vfilter_high filter_high 0 0.7
vsample_low sample_low 0 0.54
vsample_high sample_high 0 1.04
vprobe_fn probe_fn filter_low 0.05
vprobe_fp filter_high probe_fp 0.05
vprobe_rn probe_rn 0 0.05
vprobe_rp vdd probe_rp 0.05
vprobe_sn probe_sn sample_low 0.05
vprobe_sp sample_high probe_sp 0.05
xprobe_fn probe_fn filter_low filter_low 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xprobe_fp probe_fp filter_high filter_high vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xprobe_rn probe_rn 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
xprobe_rp probe_rp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xprobe_sn probe_sn sample_low sample_low 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xprobe_sp probe_sp sample_high sample_high vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=17.16 ps=17.16

.control
set num_threads=1
save vdd clock phi_a filter_low filter_high sample_low sample_high vsupply#branch
save unity_d unity_b phi_a_d phi_a_b phi_b_d phi_b_b pre_d pre_b rst_d rst_b sample_d sample_b
save @m.xprobe_fn.msky130_fd_pr__nfet_01v8[vth] @m.xprobe_fp.msky130_fd_pr__pfet_01v8[vth]
save @m.xprobe_rn.msky130_fd_pr__nfet_01v8[vth] @m.xprobe_rp.msky130_fd_pr__pfet_01v8[vth]
save @m.xprobe_sn.msky130_fd_pr__nfet_01v8[vth] @m.xprobe_sp.msky130_fd_pr__pfet_01v8_lvt[vth]
tran 50p 800n 0 50p

let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10
let failures = 0

* Switch drives, positive while the switch conducts
define lesser(a, b) (a + b - abs(a - b)) / 2
define greater(a, b) (a + b + abs(a - b)) / 2
let vth_fn = @m.xprobe_fn.msky130_fd_pr__nfet_01v8[vth]
let vth_fp = abs(@m.xprobe_fp.msky130_fd_pr__pfet_01v8[vth])
let vth_rn = @m.xprobe_rn.msky130_fd_pr__nfet_01v8[vth]
let vth_rp = abs(@m.xprobe_rp.msky130_fd_pr__pfet_01v8[vth])
let vth_sn = @m.xprobe_sn.msky130_fd_pr__nfet_01v8[vth]
let vth_sp = abs(@m.xprobe_sp.msky130_fd_pr__pfet_01v8_lvt[vth])
let unity_drive = greater(v(unity_d) - v(filter_low) - vth_fn, v(filter_high) - v(unity_b) - vth_fp)
let phi_a_drive = greater(v(phi_a_d) - v(filter_low) - vth_fn, v(filter_high) - v(phi_a_b) - vth_fp)
let phi_b_drive = greater(v(phi_b_d) - v(filter_low) - vth_fn, v(filter_high) - v(phi_b_b) - vth_fp)
let pre_drive = greater(v(pre_d) - v(filter_low) - vth_fn, v(filter_high) - v(pre_b) - vth_fp)
let rst_drive = greater(v(rst_d) - vth_rn, v(vdd) - v(rst_b) - vth_rp)
let sample_drive = greater(v(sample_d) - v(sample_low) - vth_sn, v(sample_high) - v(sample_b) - vth_sp)

* Pairs that must never conduct at once, anywhere after the sequencer's reset
let awake = time gt 40n
let overlapping_pairs = 0
let both = awake * lesser(unity_drive, phi_a_drive)
if vecmax(both) > 0
  let overlapping_pairs = overlapping_pairs + 1
end
let both = awake * lesser(unity_drive, phi_b_drive)
if vecmax(both) > 0
  let overlapping_pairs = overlapping_pairs + 1
end
let both = awake * lesser(phi_a_drive, phi_b_drive)
if vecmax(both) > 0
  let overlapping_pairs = overlapping_pairs + 1
end
let both = awake * lesser(pre_drive, phi_a_drive)
if vecmax(both) > 0
  let overlapping_pairs = overlapping_pairs + 1
end
let both = awake * lesser(pre_drive, phi_b_drive)
if vecmax(both) > 0
  let overlapping_pairs = overlapping_pairs + 1
end
let both = awake * lesser(rst_drive, phi_a_drive)
if vecmax(both) > 0
  let overlapping_pairs = overlapping_pairs + 1
end
let both = awake * lesser(sample_drive, pre_drive)
if vecmax(both) > 0
  let overlapping_pairs = overlapping_pairs + 1
end
let both = awake * lesser(sample_drive, rst_drive)
if vecmax(both) > 0
  let overlapping_pairs = overlapping_pairs + 1
end
let failures = failures + overlapping_pairs

* Handovers and windows of frames 1 to 3
* Every switch edge is read within 4 ns after the clock edge that starts its
* cycle. A gap runs from one switch opening to its partner closing, and both
* windows start when unity opens: window 1 ends when phi_a opens, window 2
* when sample opens. pre and rst open at the end of cycle 34 of the frame
* before (of the release ahead of frame 1), and phi_b at the end of cycle 24.
let tzero = 111.1n
let gap_unity_phi_a_ns = 1e3
let gap_unity_phi_b_ns = 1e3
let gap_phi_a_phi_b_ns = 1e3
let gap_pre_phi_a_ns = 1e3
let gap_pre_phi_b_ns = 1e3
let gap_rst_phi_a_ns = 1e3
let gap_sample_pre_ns = 1e3
let gap_sample_rst_ns = 1e3
let window_mismatch_ns = 0
let windows_a = vector(3)
let windows_b = vector(3)
let frame = 0
while frame < 3
  let start = tzero + frame * 37 * 6n
  let from_release = start - 12n
  let to_release = from_release + 4n
  let from_0 = start
  let to_0 = from_0 + 4n
  let from_8 = start + 8 * 6n
  let to_8 = from_8 + 4n
  let from_16 = start + 16 * 6n
  let to_16 = from_16 + 4n
  let from_24 = start + 24 * 6n
  let to_24 = from_24 + 4n
  let from_25 = start + 25 * 6n
  let to_25 = from_25 + 4n
  meas tran pre_open_before when pre_drive=0 fall=1 from=$&from_release to=$&to_release
  meas tran rst_open_before when rst_drive=0 fall=1 from=$&from_release to=$&to_release
  meas tran unity_open_0 when unity_drive=0 fall=1 from=$&from_0 to=$&to_0
  meas tran phi_a_close_0 when phi_a_drive=0 rise=1 from=$&from_0 to=$&to_0
  meas tran phi_a_open_8 when phi_a_drive=0 fall=1 from=$&from_8 to=$&to_8
  meas tran unity_close_8 when unity_drive=0 rise=1 from=$&from_8 to=$&to_8
  meas tran unity_open_16 when unity_drive=0 fall=1 from=$&from_16 to=$&to_16
  meas tran phi_b_close_16 when phi_b_drive=0 rise=1 from=$&from_16 to=$&to_16
  meas tran sample_close_16 when sample_drive=0 rise=1 from=$&from_16 to=$&to_16
  meas tran sample_open_24 when sample_drive=0 fall=1 from=$&from_24 to=$&to_24
  meas tran phi_b_open_25 when phi_b_drive=0 fall=1 from=$&from_25 to=$&to_25
  meas tran unity_close_25 when unity_drive=0 rise=1 from=$&from_25 to=$&to_25
  meas tran pre_close_25 when pre_drive=0 rise=1 from=$&from_25 to=$&to_25
  meas tran rst_close_25 when rst_drive=0 rise=1 from=$&from_25 to=$&to_25

  let gaps = vector(2) * 0
  let gaps[0] = phi_a_close_0 - unity_open_0
  let gaps[1] = unity_close_8 - phi_a_open_8
  let gap_unity_phi_a_ns = lesser(gap_unity_phi_a_ns, vecmin(gaps) * 1e9)
  let gaps[0] = phi_b_close_16 - unity_open_16
  let gaps[1] = unity_close_25 - phi_b_open_25
  let gap_unity_phi_b_ns = lesser(gap_unity_phi_b_ns, vecmin(gaps) * 1e9)
  let gap_phi_a_phi_b_ns = lesser(gap_phi_a_phi_b_ns, (phi_b_close_16 - phi_a_open_8) * 1e9)
  if frame > 0
    let gap_phi_a_phi_b_ns = lesser(gap_phi_a_phi_b_ns, (phi_a_close_0 - phi_b_open_last) * 1e9)
  end
  let gaps[0] = phi_a_close_0 - pre_open_before
  let gaps[1] = pre_close_25 - phi_a_open_8
  let gap_pre_phi_a_ns = lesser(gap_pre_phi_a_ns, vecmin(gaps) * 1e9)
  let gaps[0] = phi_b_close_16 - pre_open_before
  let gaps[1] = pre_close_25 - phi_b_open_25
  let gap_pre_phi_b_ns = lesser(gap_pre_phi_b_ns, vecmin(gaps) * 1e9)
  let gaps[0] = phi_a_close_0 - rst_open_before
  let gaps[1] = rst_close_25 - phi_a_open_8
  let gap_rst_phi_a_ns = lesser(gap_rst_phi_a_ns, vecmin(gaps) * 1e9)
  let gaps[0] = sample_close_16 - pre_open_before
  let gaps[1] = pre_close_25 - sample_open_24
  let gap_sample_pre_ns = lesser(gap_sample_pre_ns, vecmin(gaps) * 1e9)
  let gaps[0] = sample_close_16 - rst_open_before
  let gaps[1] = rst_close_25 - sample_open_24
  let gap_sample_rst_ns = lesser(gap_sample_rst_ns, vecmin(gaps) * 1e9)
  let phi_b_open_last = phi_b_open_25

  let windows_a[frame] = (phi_a_open_8 - unity_open_0) * 1e9
  let windows_b[frame] = (sample_open_24 - unity_open_16) * 1e9
  let window_mismatch_ns = greater(window_mismatch_ns, abs(windows_a[frame] - windows_b[frame]))
  let frame = frame + 1
end

let all_gaps = vector(8)
let all_gaps[0] = gap_unity_phi_a_ns
let all_gaps[1] = gap_unity_phi_b_ns
let all_gaps[2] = gap_phi_a_phi_b_ns
let all_gaps[3] = gap_pre_phi_a_ns
let all_gaps[4] = gap_pre_phi_b_ns
let all_gaps[5] = gap_rst_phi_a_ns
let all_gaps[6] = gap_sample_pre_ns
let all_gaps[7] = gap_sample_rst_ns
let gap_min_ns = vecmin(all_gaps)
if gap_min_ns <= 0
  let failures = failures + 1
end
if window_mismatch_ns > 0.1
  let failures = failures + 1
end

* The sequencer's windows are 8 cycles long, and the drivers pass every
* opening straight through.
let window_a_ns = windows_a[1]
let window_b_ns = windows_b[1]
let window_error = vector(6)
let window_error[0] = abs(windows_a[0] - 48)
let window_error[1] = abs(windows_a[1] - 48)
let window_error[2] = abs(windows_a[2] - 48)
let window_error[3] = abs(windows_b[0] - 48)
let window_error[4] = abs(windows_b[1] - 48)
let window_error[5] = abs(windows_b[2] - 48)
if vecmax(window_error) > 0.25
  let failures = failures + 1
end

* Frame period
let phi_a_on1 = 0
let phi_a_on2 = 0
meas tran phi_a_on1 when v(phi_a_d)=$&half rise=1
meas tran phi_a_on2 when v(phi_a_d)=$&half rise=2
let frame_ns = (phi_a_on2 - phi_a_on1) * 1e9
if abs(frame_ns - 222) > 0.05
  let failures = failures + 1
end

* Complement alignment
let unity_off1 = 0
let unity_b_on1 = 0
let phi_a_b_on1 = 0
meas tran unity_off1 when v(unity_d)=$&half fall=1 from=100n
meas tran unity_b_on1 when v(unity_b)=$&half rise=1 from=100n
meas tran phi_a_b_on1 when v(phi_a_b)=$&half fall=1 from=100n
let skew_unity_ps = (unity_b_on1 - unity_off1) * 1e12
let skew_phi_a_ps = (phi_a_b_on1 - phi_a_on1) * 1e12
if abs(skew_unity_ps) > 50
  let failures = failures + 1
end
if abs(skew_phi_a_ps) > 50
  let failures = failures + 1
end

* Start-up: edges from the first one that samples enable high to cycle 0
let enable_edge = 0
let cycle0 = 0
meas tran enable_edge when v(clock)=$&half rise=1 from=40.2n
meas tran cycle0 when v(phi_a)=$&half rise=1
let start_edges = floor((cycle0 - enable_edge) / 6n + 0.5) + 1
if start_edges <> 12
  let failures = failures + 1
end

* Enable falls in cycle 20 of the third frame
* That frame must still open the sample at the end of cycle 23 and phi_b at
* the end of cycle 24, then idle with unity and rst on.
let frame3 = 0
let phi_b_off3 = 0
let sample_off3 = 0
meas tran frame3 when v(phi_a_d)=$&half rise=3
meas tran phi_b_off3 when v(phi_b_d)=$&half fall=3
meas tran sample_off3 when v(sample_d)=$&half fall=3
let last_sample_cycle = floor((sample_off3 - frame3) / 6n + 0.5) - 1
let last_phi_b_cycle = floor((phi_b_off3 - frame3) / 6n + 0.5) - 1
meas tran idle_phi_a_max max v(phi_a_d) from=710n to=800n
meas tran idle_unity_min min v(unity_d) from=710n to=800n
meas tran idle_rst_min min v(rst_d) from=710n to=800n
if last_sample_cycle <> 23
  let failures = failures + 1
end
if last_phi_b_cycle <> 24
  let failures = failures + 1
end
if idle_phi_a_max > tenth
  let failures = failures + 1
end
if idle_unity_min < 9 * tenth
  let failures = failures + 1
end
if idle_rst_min < 9 * tenth
  let failures = failures + 1
end

* Supply current over the second frame
meas tran supply_average avg vsupply#branch from=333.1n to=555.1n
let supply_ua = -supply_average * 1e6

echo "frame_ns = $&frame_ns"
echo "window_a_ns = $&window_a_ns"
echo "window_b_ns = $&window_b_ns"
echo "window_mismatch_ns = $&window_mismatch_ns"
echo "gap_unity_phi_a_ns = $&gap_unity_phi_a_ns"
echo "gap_unity_phi_b_ns = $&gap_unity_phi_b_ns"
echo "gap_phi_a_phi_b_ns = $&gap_phi_a_phi_b_ns"
echo "gap_pre_phi_a_ns = $&gap_pre_phi_a_ns"
echo "gap_pre_phi_b_ns = $&gap_pre_phi_b_ns"
echo "gap_rst_phi_a_ns = $&gap_rst_phi_a_ns"
echo "gap_sample_pre_ns = $&gap_sample_pre_ns"
echo "gap_sample_rst_ns = $&gap_sample_rst_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "overlapping_pairs = $&overlapping_pairs"
echo "skew_unity_ps = $&skew_unity_ps"
echo "skew_phi_a_ps = $&skew_phi_a_ps"
echo "start_edges = $&start_edges"
echo "last_sample_cycle = $&last_sample_cycle"
echo "last_phi_b_cycle = $&last_phi_b_cycle"
echo "supply_ua = $&supply_ua"
echo "bench_failures = $&failures"
quit
.endc

.end
