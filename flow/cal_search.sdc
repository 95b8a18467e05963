create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the comparator decides within 10 ns of the strobe
set_input_delay -clock clk -max 15 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]
set_input_delay -clock clk -max 5 [get_ports {rst_n restart track}]
set_input_delay -clock clk -min 0 [get_ports {rst_n restart track}]

set_output_delay -clock clk -max 5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
