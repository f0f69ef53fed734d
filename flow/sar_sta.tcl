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

# check_setup returns 1 when nothing is unclocked or unconstrained
if {![check_setup -verbose]} { error "check_setup: unclocked or unconstrained paths" }
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}

# Latency from the clock port to a rising strobe, from the window register
# (even delays) and from its falling-edge copy (odd delays). Paths from the
# registers behind the output mux's select only move it while both inputs are
# low, so they start no strobe.
proc strobe_latency {launch} {
    set cells [get_cells $launch]
    if {![llength $cells]} { error "no register $launch" }
    # the body runs in with_output_to_variable's own frame, so it is passed whole
    with_output_to_variable text [list report_checks -rise_to [get_ports strobe] -from $cells \
                                      -path_delay max -digits 4]
    puts $text
    if {![regexp {(-?[0-9.]+)\s+clock clk'? \((?:rise|fall) edge\)} $text -> edge]} {
        error "no clock edge on the path from $launch to strobe"
    }
    if {![regexp {(-?[0-9.]+)\s+data arrival time} $text -> arrival]} {
        error "no arrival on the path from $launch to strobe"
    }
    return [expr {$arrival - $edge}]
}

set even [strobe_latency strobe_pos*]
set odd [strobe_latency strobe_neg*]
puts [format "strobe_latency_even_%s_ns = %.4f" $corner $even]
puts [format "strobe_latency_odd_%s_ns = %.4f" $corner $odd]
set latency [expr {max($even, $odd)}]

puts [format "%s_setup_slack_ns = %.4f" $corner [worst_slack -max]]
puts [format "%s_hold_slack_ns = %.4f" $corner [worst_slack -min]]
puts [format "strobe_latency_%s_ns = %.4f" $corner $latency]
