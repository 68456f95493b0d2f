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

.control
set num_threads=1
save vdd clock phi_a unity_d unity_b phi_a_d phi_a_b phi_b_d phi_b_b pre_d sample_d rst_d vsupply#branch
tran 50p 800n

let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10
let failures = 0

* Frame period and sampled windows
let phi_a_on1 = 0
let phi_a_on2 = 0
let phi_a_off1 = 0
let phi_b_on1 = 0
let sample_off1 = 0
meas tran phi_a_on1 when v(phi_a_d)=$&half rise=1
meas tran phi_a_on2 when v(phi_a_d)=$&half rise=2
meas tran phi_a_off1 when v(phi_a_d)=$&half fall=1
meas tran phi_b_on1 when v(phi_b_d)=$&half rise=1
meas tran sample_off1 when v(sample_d)=$&half fall=1
let frame_ns = (phi_a_on2 - phi_a_on1) * 1e9
let window_a_ns = (phi_a_off1 - phi_a_on1) * 1e9
let window_b_ns = (sample_off1 - phi_b_on1) * 1e9
if abs(frame_ns - 222) > 0.05
  let failures = failures + 1
end
* The drivers delay the closing and opening edges of a phase by slightly
* different amounts, so each window may differ from 48 ns by up to 0.25 ns,
* but the two windows must agree within 0.1 ns.
if abs(window_a_ns - 48) > 0.25
  let failures = failures + 1
end
if abs(window_b_ns - 48) > 0.25
  let failures = failures + 1
end
if abs(window_a_ns - window_b_ns) > 0.1
  let failures = failures + 1
end

* Break-before-make, first frame
* A gap is taken between the 50 percent points and a clearance between the
* 10 percent points of the two drives.
let unity_off1 = 0
let unity_on1 = 0
let unity_off2 = 0
let unity_on2 = 0
let unity_off1_low = 0
let unity_on1_low = 0
let unity_off2_low = 0
let unity_on2_low = 0
let phi_a_on1_low = 0
let phi_a_off1_low = 0
let phi_b_on1_low = 0
let phi_b_off1 = 0
let phi_b_off1_low = 0
meas tran unity_off1 when v(unity_d)=$&half fall=1 from=100n
meas tran unity_on1 when v(unity_d)=$&half rise=1 from=150n
meas tran unity_off2 when v(unity_d)=$&half fall=1 from=200n
meas tran unity_on2 when v(unity_d)=$&half rise=1 from=250n
meas tran unity_off1_low when v(unity_d)=$&tenth fall=1 from=100n
meas tran unity_on1_low when v(unity_d)=$&tenth rise=1 from=150n
meas tran unity_off2_low when v(unity_d)=$&tenth fall=1 from=200n
meas tran unity_on2_low when v(unity_d)=$&tenth rise=1 from=250n
meas tran phi_a_on1_low when v(phi_a_d)=$&tenth rise=1
meas tran phi_a_off1_low when v(phi_a_d)=$&tenth fall=1
meas tran phi_b_on1_low when v(phi_b_d)=$&tenth rise=1
meas tran phi_b_off1 when v(phi_b_d)=$&half fall=1
meas tran phi_b_off1_low when v(phi_b_d)=$&tenth fall=1
let gap_unity_phi_a_ns = (phi_a_on1 - unity_off1) * 1e9
let gap_phi_a_unity_ns = (unity_on1 - phi_a_off1) * 1e9
let gap_unity_phi_b_ns = (phi_b_on1 - unity_off2) * 1e9
let gap_phi_b_unity_ns = (unity_on2 - phi_b_off1) * 1e9
let clear_unity_phi_a_ns = (phi_a_on1_low - unity_off1_low) * 1e9
let clear_phi_a_unity_ns = (unity_on1_low - phi_a_off1_low) * 1e9
let clear_unity_phi_b_ns = (phi_b_on1_low - unity_off2_low) * 1e9
let clear_phi_b_unity_ns = (unity_on2_low - phi_b_off1_low) * 1e9
let pre_on1 = 0
meas tran pre_on1 when v(pre_d)=$&half rise=1 from=100n
let gap_phi_b_pre_ns = (pre_on1 - phi_b_off1) * 1e9
let gaps = vector(5)
let gaps[0] = gap_unity_phi_a_ns
let gaps[1] = gap_phi_a_unity_ns
let gaps[2] = gap_unity_phi_b_ns
let gaps[3] = gap_phi_b_unity_ns
let gaps[4] = gap_phi_b_pre_ns
let clears = vector(4)
let clears[0] = clear_unity_phi_a_ns
let clears[1] = clear_phi_a_unity_ns
let clears[2] = clear_unity_phi_b_ns
let clears[3] = clear_phi_b_unity_ns
let gap_min_ns = vecmin(gaps)
let gap_max_ns = vecmax(gaps)
let clear_min_ns = vecmin(clears)
if gap_min_ns < 0.3
  let failures = failures + 1
end
if gap_max_ns > 0.5
  let failures = failures + 1
end
if clear_min_ns <= 0
  let failures = failures + 1
end

* Complement alignment
let unity_b_on1 = 0
let phi_a_b_on1 = 0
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
* That frame must still close the sample at the end of cycle 23 and phi_b at
* the end of cycle 24, then idle with unity and rst on.
let phi_b_on3 = 0
let phi_b_off3 = 0
let sample_off3 = 0
let frame3 = 0
meas tran frame3 when v(phi_a_d)=$&half rise=3
meas tran phi_b_on3 when v(phi_b_d)=$&half rise=3
meas tran phi_b_off3 when v(phi_b_d)=$&half fall=3
meas tran sample_off3 when v(sample_d)=$&half fall=3
let window_b3_ns = (sample_off3 - phi_b_on3) * 1e9
let phi_b_length3_ns = (phi_b_off3 - phi_b_on3) * 1e9
let last_sample_cycle = floor((sample_off3 - frame3) / 6n + 0.5) - 1
let last_phi_b_cycle = floor((phi_b_off3 - frame3) / 6n + 0.5) - 1
meas tran idle_phi_a_max max v(phi_a_d) from=710n to=800n
meas tran idle_unity_min min v(unity_d) from=710n to=800n
meas tran idle_rst_min min v(rst_d) from=710n to=800n
if abs(window_b3_ns - 48) > 0.25
  let failures = failures + 1
end
if abs(phi_b_length3_ns - 54) > 0.25
  let failures = failures + 1
end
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
echo "gap_unity_phi_a_ns = $&gap_unity_phi_a_ns"
echo "gap_phi_a_unity_ns = $&gap_phi_a_unity_ns"
echo "gap_unity_phi_b_ns = $&gap_unity_phi_b_ns"
echo "gap_phi_b_unity_ns = $&gap_phi_b_unity_ns"
echo "gap_phi_b_pre_ns = $&gap_phi_b_pre_ns"
echo "clear_min_ns = $&clear_min_ns"
echo "skew_unity_ps = $&skew_unity_ps"
echo "skew_phi_a_ps = $&skew_phi_a_ps"
echo "start_edges = $&start_edges"
echo "window_b3_ns = $&window_b3_ns"
echo "phi_b_length3_ns = $&phi_b_length3_ns"
echo "last_sample_cycle = $&last_sample_cycle"
echo "last_phi_b_cycle = $&last_phi_b_cycle"
echo "supply_ua = $&supply_ua"
echo "bench_failures = $&failures"
quit
.endc

.end
