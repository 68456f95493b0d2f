* bench clock and controls, the sequencer through d_cosim, bridges into the channel's phase pins

* 166.7 MHz clock, 0.2 ns edges, rising edges (50 %) at 3.1 ns + k * 6 ns
Vclock clock_source vss PULSE(0 {vdd} 3n 0.2n 0.2n 2.8n 6n)
Rclock clock_source clock 50
Vrst_n rst_n_source vss PWL(0 0 10n 0 10.2n {vdd})
Rrst_n rst_n_source rst_n 50
Venable enable_source vss PWL(0 0 20n 0 20.2n {vdd})
Renable enable_source enable 50

* One threshold, so that an edge never passes through the unknown state,
* which Verilog would count as a second clock edge.
aseq_in [enable rst_n clock] [enable_d rst_n_d clock_d] seq_in
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

aseq [enable_d rst_n_d clock_d] [sample_d phi_b_d phi_a_d unity_d pre_d rst_d] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* The sequencer's outputs are only defined after its first reset, so a hold
* pulse forces the reset phase until then, and the operating point is the reset
* one. Started with the switches open, the summing node would sit near ground,
* and the mirror's gate filter would take tens of microseconds to recover. The
* pulse holds sample on too, which closes the reset level generator's loop.
Vhold hold vss PWL(0 {vdd} 5n {vdd} 5.2n 0)
ahold [hold] [hold_d] seq_in
ahold_unity [unity_d hold_d] unity_held seq_or
ahold_pre [pre_d hold_d] pre_held seq_or
ahold_rst [rst_d hold_d] rst_held seq_or
ahold_sample [sample_d hold_d] sample_held seq_or
.model seq_or d_or(rise_delay=1p fall_delay=1p)

* Phase lines
* One buffer a line, so the skew bench can delay any line against the
* others. Lines that pass no hold gate wait 1 ps longer, to match.
.param delay_sample=0 delay_phi_b=0 delay_phi_a=0 delay_unity=0 delay_pre=0 delay_rst=0
asample_line sample_held sample_late line_sample
aphi_b_line phi_b_d phi_b_late line_phi_b
aphi_a_line phi_a_d phi_a_late line_phi_a
aunity_line unity_held unity_late line_unity
apre_line pre_held pre_late line_pre
arst_line rst_held rst_late line_rst
.model line_sample d_buffer(rise_delay={1e-12+delay_sample} fall_delay={1e-12+delay_sample} input_load=1f)
.model line_phi_b d_buffer(rise_delay={2e-12+delay_phi_b} fall_delay={2e-12+delay_phi_b} input_load=1f)
.model line_phi_a d_buffer(rise_delay={2e-12+delay_phi_a} fall_delay={2e-12+delay_phi_a} input_load=1f)
.model line_unity d_buffer(rise_delay={1e-12+delay_unity} fall_delay={1e-12+delay_unity} input_load=1f)
.model line_pre d_buffer(rise_delay={1e-12+delay_pre} fall_delay={1e-12+delay_pre} input_load=1f)
.model line_rst d_buffer(rise_delay={1e-12+delay_rst} fall_delay={1e-12+delay_rst} input_load=1f)

aseq_out [sample_late phi_b_late phi_a_late unity_late pre_late rst_late] [sample phi_b phi_a unity pre rst] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=0.2n t_fall=0.2n)
