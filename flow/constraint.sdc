# PORT BUDGETS
# Port delays count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ASYNCHRONOUS INPUTS
set outside [at_mean_arrival clk]
set async_inputs [get_ports {en range_slow}]
set_input_delay {*}$outside -max 0 $async_inputs
set_input_delay {*}$outside -min 0 $async_inputs
# en and range_slow have no phase to clk and each meets a two-flop synchroniser (en also as the clear), so only their wire delay to the flops is bounded, to a tenth of the period, and hold and removal are dropped.
set_max_delay -ignore_clock_latency 5 -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# The pump's generator takes run, fast and long_dead within a fifth of the period.
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
