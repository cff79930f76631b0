# Mode decoder constraints

# Time the static pins against a virtual clock
# TM[1:0] are held for a whole test and the enables only steer analog switches and the bias,
# so nothing samples them. A 10 ns cycle with 2 ns for the pad on the way in and 2 ns for the
# enable wiring on the way out is far tighter than any test needs and keeps every path timed.
# With zero minimum delays the hold check asks only that each enable change after its pin.
create_clock -name vclk -period 10
set_input_delay -max 2.0 -clock vclk [all_inputs]
set_input_delay -min 0.0 -clock vclk [all_inputs]
set_output_delay -max 2.0 -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]

# Pad receiver drive and switch gate load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Derate 5 % at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
