# Inulo controller constraints

current_design inulo_ctrl

# Clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max 200 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Stored code
# load and code_in come from the always-on domain and hold still from before EN rises until rdy, but they are
# timed as synchronous inputs like cmp all the same.
set_input_delay -clock clk -max 200 [get_ports {load code_in[*]}]
set_input_delay -clock clk -min 0 [get_ports {load code_in[*]}]

# Asynchronous inputs
# en and bias_ok only clear the two-stage reset synchroniser, which takes the release on a clock edge, and
# supply_ok enters a two-stage synchroniser of its own, so they keep a bound on delay and no hold or removal check.
set_input_delay -clock clk 0 [get_ports {en bias_ok supply_ok}]
set_max_delay 100 -ignore_clock_latency -from [get_ports {en bias_ok supply_ok}]
set_false_path -hold -from [get_ports {en bias_ok supply_ok}]
