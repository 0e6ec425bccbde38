#!/usr/bin/env tclsh
# Run by signoff after the rest deck, with SIGNOFF_DIR set.

source [file join [file dirname [file normalize [info script]]] dal_post.tcl]

proc post::rest {} {
    set folder [environment SIGNOFF_DIR]
    set events [read_events [file join $folder rest_events.txt] {trips branches_in branches_out clk_edges}]

    puts "false_trips = [count $events trips 1]"
    puts "branches_closed = [expr {max([count $events branches_in 64], [count $events branches_out 64])}]"
    puts "clock_edges = [count $events clk_edges 1000000]"
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch post::rest message]} {
        puts stderr "rest_post: $message"
        exit 1
    }
}
