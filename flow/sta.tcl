foreach name {CORNER_LIB NETLIST SPEF SDC} {
    if {![info exists ::env($name)]} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}

read_liberty $::env(CORNER_LIB)
read_verilog $::env(NETLIST)
link_design state_latch
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
# The timer returns seconds, and a design with no constrained path returns a
# huge slack, which is refused.
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {abs($setup) > 1e3 || abs($hold) > 1e3} {
    puts stderr "sta: no constrained path (setup $setup, hold $hold)"
    exit 1
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "worst_slack_ns = %.4f" [expr {min($setup, $hold)}]]
