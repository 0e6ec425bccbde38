source [file join $root scripts flow_report.tcl]

# KNOWN ANSWER
test known_answer {
    set figures [flow_report::figures [case flow_ok] [case flow_ok] {slow fast}]
    expect {[dict get $figures route_violations] == 0}
    near [dict get $figures setup_slack_ns] 12207.58 0.005
    near [dict get $figures hold_slack_ns] 0.14 0.005
}

test script_prints_figures {
    lassign [script flow_report.tcl [case flow_ok] [case flow_ok]] status output
    expect {$status == 0} {$output}
    expect {[figure $output route_violations] == 0}
    near [figure $output setup_slack_ns] 12207.58 0.005
    near [figure $output hold_slack_ns] 0.14 0.005
}

# WORST OF TWO CORNERS
# The least slack stands first in one section and last in the other.
test slow_corner_worst {
    set slack [flow_report::corner_slack [case flow_slack_slow_worst.rpt] {slow fast}]
    near [dict get $slack setup] 1.25 1e-6
    near [dict get $slack hold] 0.05 1e-6
}

test fast_corner_worst {
    set slack [flow_report::corner_slack [case flow_slack_fast_worst.rpt] {slow fast}]
    near [dict get $slack setup] 1.25 1e-6
    near [dict get $slack hold] 0.05 1e-6
}

test violated_slack_is_negative {
    set slack [flow_report::corner_slack [case flow_slack_violated.rpt] {slow fast}]
    near [dict get $slack setup] 12.0 1e-6
    near [dict get $slack hold] -0.12 1e-6
}

# ROUTING
test route_and_antenna_violations_add {
    expect {[flow_report::route_violations [case flow_drc/5_2_route.log] [case flow_drc/5_route_drc.rpt]] == 5}
}

test route_log_and_report_disagree_fails {
    expect {[catch {flow_report::route_violations [case flow_ok/5_2_route.log] [case flow_drc/5_route_drc.rpt]}]}
}

test garbled_drc_report_fails {
    expect {[catch {flow_report::route_violations [case flow_drc/5_2_route.log] [case flow_drc_garbled.rpt]}]}
}

test route_log_without_count_fails {
    expect {[catch {flow_report::route_violations [case flow_route_no_count.log] [case flow_ok/5_route_drc.rpt]}]}
}

# MISSING OR GARBLED
test missing_reports_fail {
    expect {[catch {flow_report::figures [case flow_none] [case flow_none] {slow fast}}]}
    lassign [script flow_report.tcl [case flow_none] [case flow_none]] status output
    expect {$status != 0}
    expect {![string match "*slack_ns =*" $output] && ![string match "*violations =*" $output]} {$output}
}

test missing_drc_report_fails {
    expect {[catch {flow_report::route_violations [case flow_ok/5_2_route.log] [case flow_none.rpt]}]}
}

test garbled_slack_fails {
    expect {[catch {flow_report::corner_slack [case flow_slack_garbled.rpt] {slow fast}} message]}
    expect {[string match "*n/a*" $message]} {$message}
}

test missing_corner_fails {
    expect {[catch {flow_report::corner_slack [case flow_slack_one_corner.rpt] {slow fast}}]}
}

test section_without_paths_fails {
    expect {[catch {flow_report::corner_slack [case flow_slack_no_paths.rpt] {slow fast}}]}
}

test path_of_other_corner_fails {
    expect {[catch {flow_report::corner_slack [case flow_slack_wrong_corner.rpt] {slow fast}}]}
}
