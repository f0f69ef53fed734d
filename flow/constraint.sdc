# balance_search on the 100 MHz drive clock
current_design balance_search

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]

# ports
set inputs [get_ports {rst_n start lo_clk comp strobe_delay[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
# the IP's kit buffers (sg13g2_buf_2) and the wire to them
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n, start, lo_clk and comp are asynchronous to the drive clock and each
# enters a two-flop synchroniser: half a period bounds the wire to its first
# flop, and a hold check has no meaning for them
set asynchronous [get_ports {rst_n start lo_clk comp}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# strobe_delay is set before start and held through every search
set_input_delay {*}$outside 0.0 [get_ports {strobe_delay[*]}]
set_false_path -from [get_ports {strobe_delay[*]}]

# t, round and strobe go to the IP, done and at_limit to the controller
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
