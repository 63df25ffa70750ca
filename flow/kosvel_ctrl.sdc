current_design kosvel_ctrl

set clk_period 31.25

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_transition 0.1 [all_inputs]

# en and flag pass two-flop synchronisers, and rst_n and test_en clear the
# reset synchroniser only, so none of them has a timed path. en also clears its
# own synchroniser at once, which is asynchronous by design.
set_false_path -from [get_ports {en flag rst_n test_en}]

# test_tail reaches tail through the test multiplexer alone, set before test_en
# is raised, so it has no clocked path.
set_false_path -from [get_ports {test_tail[*]}]

# OUTPUTS
# tail, done and fail drive the switches of the macro through kit buffers.
set_load 0.02 [all_outputs]
set_output_delay [expr {0.4 * $clk_period}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
