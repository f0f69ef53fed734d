# Slack and clock-to-strobe latency of the routed block at one corner
set corner $::env(SAR_FLOW_CORNER)

read_liberty $::env(SAR_FLOW_LIBERTY)
read_verilog $::env(SAR_FLOW_NETLIST)
link_design balance_search

set ::clock_tree_built 1
read_sdc $::env(SAR_FLOW_SDC)
read_spef $::env(SAR_FLOW_SPEF)

# the SDC's 5 % derate, set again so that no later line can drop it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}

# Latency from the clock port to a rising strobe, over every launch (the
# posedge window for even delays, its falling-edge copy for odd ones).
with_output_to_variable strobe_paths {
    report_checks -rise_to [get_ports strobe] -path_delay max \
        -group_path_count 20 -endpoint_path_count 20 -unique_paths_to_endpoint -digits 4
}
puts $strobe_paths
set latency ""
foreach block [regexp -all -inline {Startpoint:.*?data arrival time} $strobe_paths] {
    if {![regexp {(-?[0-9.]+)\s+clock clk'? \((?:rise|fall) edge\)} $block -> edge]} continue
    if {![regexp {(-?[0-9.]+)\s+data arrival time} $block -> arrival]} continue
    set path_latency [expr {$arrival - $edge}]
    if {$latency eq "" || $path_latency > $latency} { set latency $path_latency }
}
if {$latency eq ""} { error "no path to a rising strobe" }

puts [format "%s_setup_slack_ns = %.4f" $corner [worst_slack -max]]
puts [format "%s_hold_slack_ns = %.4f" $corner [worst_slack -min]]
puts [format "strobe_latency_%s_ns = %.4f" $corner $latency]
