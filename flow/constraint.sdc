current_design gainctl

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# gain, rst_n and en change with no relation to clk and are taken by two-stage
# synchronisers, so only their wire delay is bounded and hold is not checked.
set async_inputs [get_ports {gain[*] rst_n en}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# slept is clocked by the fall of rst_n and loads a constant, so check_setup lists
# its clock pin as unclocked. It is read only at the first clock after the release.

# OUTPUTS
# sel, ready and pd feed the level shifters, tap switches and host, which are not clocked.
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
