namespace eval flow_report {}

proc flow_report::read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ROUTING
# The last count in the route log is the detailed router's final one. The
# DRC report must hold the same number of entries, and an empty report means
# a clean route.
proc flow_report::route_violations {route_log drc_report} {
    set log [read_file $route_log]
    set drc [read_file $drc_report]

    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $log]
    if {![llength $counts]} {
        error "no final violation count in $route_log"
    }
    set router_count [lindex $counts end]
    if {![string is integer -strict $router_count]} {
        error "unreadable violation count '$router_count' in $route_log"
    }

    set antennas [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $log]
    if {![llength $antennas]} {
        error "no antenna check in $route_log"
    }
    set antenna_count [lindex $antennas end]
    if {![string is integer -strict $antenna_count]} {
        error "unreadable antenna count '$antenna_count' in $route_log"
    }

    set entries 0
    foreach line [split $drc \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr entries
        } elseif {![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "unreadable line in $drc_report: $line"
        }
    }
    if {$entries != $router_count} {
        error "$drc_report holds $entries violations and $route_log counts $router_count"
    }

    return [expr {$router_count + $antenna_count}]
}

# SLACK
# Each section starts with "corner NAME CHECK" and holds one path per path
# group; the section's slack is the least of them.
proc flow_report::corner_slack {report corners} {
    set text [read_file $report]
    set slack {}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $slack $section]} {
                error "$corner $check appears twice in $report"
            }
            dict set slack $section {}
        } elseif {[regexp {^Corner: (\S+)} $line -> path_corner]} {
            if {$section eq "" || $path_corner ne [lindex $section 0]} {
                error "a path of corner $path_corner outside its section in $report"
            }
        } elseif {[string match "*slack (*" $line]} {
            if {$section eq ""} {
                error "a slack before any section in $report"
            }
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]
                    || ![string is double -strict $value]} {
                error "unreadable slack line in $report: $line"
            }
            dict lappend slack $section $value
        }
    }

    set worst {}
    foreach check {setup hold} {
        foreach corner $corners {
            set section [list $corner $check]
            if {![dict exists $slack $section] || ![llength [dict get $slack $section]]} {
                error "no $check slack at corner $corner in $report"
            }
            set least [tcl::mathfunc::min {*}[dict get $slack $section]]
            if {![dict exists $worst $check] || $least < [dict get $worst $check]} {
                dict set worst $check $least
            }
        }
    }
    return $worst
}

# FIGURES
# Prints nothing unless every report reads.
proc flow_report::figures {reports logs corners} {
    set violations [route_violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    set slack [corner_slack [file join $reports 6_corner_slack.rpt] $corners]
    return [list \
        route_violations $violations \
        setup_slack_ns [dict get $slack setup] \
        hold_slack_ns [dict get $slack hold]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/flow_report.tcl REPORTS_DIR LOGS_DIR"
        exit 2
    }
    if {[catch {flow_report::figures {*}$argv {slow fast}} figures]} {
        puts stderr "flow_report: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
