# Sequencer constraints

current_design sequencer

create_clock -name clk -period 6.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Periphery logic on the same clock
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 2.0 [get_ports {enable rst_n}]
set_input_delay -clock clk -min 0.3 [get_ports {enable rst_n}]

# Switch drivers a short wire away
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 1.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
