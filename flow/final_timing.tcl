# Timing of the routed controller at one corner, in its own mode, with the flow's parasitics

foreach name {FLOW_RESULTS CORNER_LIB EBERS_MODE TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(FLOW_RESULTS)
foreach path [list $::env(CORNER_LIB) $results/6_final.odb $results/6_final.spef] {
    if {![file readable $path]} {
        error "cannot read $path"
    }
}

# Design, constraints and parasitics
read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
set ::ebers_mode $::env(EBERS_MODE)
read_sdc [file join [file dirname [info script]] ebers_ctrl.sdc]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Reports for the reader
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $::env(TIMING_REPORT)
check_setup -verbose >> $::env(TIMING_REPORT)

# Worst slacks
# An empty design or a lost constraint leaves no path, which reads as an infinite slack.
foreach {check flag} {setup -max hold -min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd [string range $flag 1 end]]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $check path was timed"
    }
    puts [format "%s_slack_ns = %.4f" $check $slack]
}

# Derate, measured on the clock-to-output arc of one register
set register [lindex [all_registers -edge_triggered -rise_clock clk -cells] 0]
if {$register eq ""} {
    error "no register on the rising edge of clk"
}
set clock_pin [get_pins [get_full_name $register]/CLK]
set output_pin [get_pins [get_full_name $register]/Q]

proc arc_delay {from to} {
    expr {[get_property $to arrival_max_rise] - [get_property $from arrival_max_rise]}
}

set late [arc_delay $clock_pin $output_pin]
unset_timing_derate
set plain [arc_delay $clock_pin $output_pin]
if {$plain <= 0} {
    error "the arc of [get_full_name $register] has no delay"
}
puts [format "derate_pct = %.3f" [expr {100.0 * ($late / $plain - 1.0)}]]
