#!/usr/bin/env tclsh
# Run by signoff after the clock deck, with SIGNOFF_DIR and SIGNOFF_VDD set.

source [file join [file dirname [file normalize [info script]]] clock_levels.tcl]

set window {4e-3 5e-3}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    set levels [clock_levels::measure [clock_levels::read_wave [file join $env(SIGNOFF_DIR) clock_wave.txt]] $vdd {*}$window]
    clock_levels::print $levels

    # The trip line's rising edges over the whole run, counted as the clock's.
    set trip [clock_levels::read_wave [file join $env(SIGNOFF_DIR) clock_trip.txt]]
    puts "trip_edges = [clock_levels::rising_edges $trip [expr {$vdd / 2.0}] 0 1]"
} message]} {
    puts stderr "clock_post: $message"
    exit 1
}
