current_design kosvel_ctrl

set clk_period 31.25

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_transition 0.1 [all_inputs]

# en and flag pass two-flop synchronisers, and rst_n clears the reset
# synchroniser only, so none of them has a timed path. en low also clears the
# en synchroniser at once. Its release meets a flop whose D is tied high, as in
# a reset synchroniser, so it needs no recovery or removal check.
set_false_path -from [get_ports {en flag rst_n}]

# test_en and test_tail are static test inputs, set and held for the whole of
# a forced-code run. test_en reaches the search only through the reset
# synchroniser.
set_false_path -from [get_ports {test_en test_tail[*]}]

# OUTPUTS
# tail, done and fail drive the switches of the macro through kit buffers.
set_load 0.02 [all_outputs]
set_output_delay [expr {0.4 * $clk_period}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
