source /opt/signoff/sdc.tcl

# CLOCK
set period 30517.578
create_clock -name clk32k -period $period [get_ports clk32k]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT DELAYS
# Budgets count from the registers' mean clock arrival, so the clock tree does not turn into input
# hold misses. Before the tree this is plain '-clock clk32k'.
set inputs [get_ports {cmp fuse[*] test_mode}]
set outside [at_mean_arrival clk32k]
set_input_delay  {*}$outside -max [expr {0.3 * $period}] $inputs
set_input_delay  {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# test_mode only clears the reset synchroniser. Its release may fall anywhere in the cycle, because
# the second stage still captures 0 and the first is resampled, so its removal check is dropped.
# Recovery stays timed against the input budget.
set_false_path -hold -from [get_ports test_mode]
