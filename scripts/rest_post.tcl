#!/usr/bin/env tclsh
# Run by signoff after the rest deck, with SIGNOFF_DIR and SIGNOFF_VDD set.

source [file join [file dirname [file normalize [info script]]] dal_post.tcl]

# CLK rising edges from start to the end of the wave. An edge crosses half the
# supply after CLK was below a fifth of it, so a ripple near the middle never
# counts twice.
proc post::clock_edges {path vdd start} {
    set rows [lmap row [clock_levels::read_wave $path] {list [lindex $row 0] [lindex $row 2]}]
    set levels [lrepeat [llength $rows] [expr {0.5 * $vdd}]]
    set stop [lindex $rows end 0]
    return [llength [clock_levels::rising_crossings $rows $levels [expr {0.3 * $vdd}] $start $stop]]
}

proc post::rest {} {
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set events [read_events [file join $folder rest_events.txt] {trips branches_in branches_out}]
    set edges [clock_edges [file join $folder rest_wave.txt] $vdd 1.2e-3]

    puts "false_trips = [count $events trips 1]"
    puts "branches_closed = [expr {max([count $events branches_in 64], [count $events branches_out 64])}]"
    puts "clock_edges = $edges"
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch post::rest message]} {
        puts stderr "rest_post: $message"
        exit 1
    }
}
