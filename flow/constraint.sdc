# Constraints of the logic, read by the flow at every step and by its
# timing at each corner

source /opt/signoff/sdc.tcl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
# The edge divider must see every edge of an oscillator too fast to sample,
# so osc_out is a 500 MHz clock of its own.
create_clock -name osc -period 2.0 [get_ports osc_out]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The host's registers run on the same 50 MHz clock, counted from the mean
# arrival at this block's registers. pd and sel go to the macro's analog
# side, which has no clock, and the host's budget bounds them too.
set host_inputs [get_ports {rst_n request branch[*] power_down window_cycles[*]}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $host_inputs
set_input_delay {*}$outside -min 0.2 $host_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# osc_out reaches clk through the counter's synchroniser, and the divider's
# top bit through its own, so each crossing is bounded by one osc period
set_max_delay -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk] 2.0
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk]

# The divider is cleared by rst_n or pd, and reset sets pd, so its clear is
# released only by the clk edge that lowers pd. The macro holds osc_out low
# then, and its first edge comes after the gate's level shifters and about
# 0.7 of a period, which timing cannot see. An edge that races the release
# starts the divider from another count and moves the toggle count by at
# most one, and only the divider's top bit crosses into clk, through two
# flops.
set_false_path -from [get_ports rst_n] -to [get_clocks osc]
set_false_path -from [get_clocks clk] -to [get_clocks osc]
