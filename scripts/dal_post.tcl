#!/usr/bin/env tclsh
# Run by signoff after the dal deck, with SIGNOFF_DIR and SIGNOFF_VDD set.
# An event that never happened is written by the deck as a negative time.

source [file join [file dirname [file normalize [info script]]] clock_levels.tcl]
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

namespace eval post {}

# EVENT FILES
# Reads "name = value" lines into a dict and insists on every name in required.
# Lines that start with * are comments, and names not asked for are kept.
proc post::read_events {path required} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set events {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match {\**} [string trimleft $line]]} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path:$number: not a name = value line: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path:$number: $name is not a number: $value"
        }
        if {[dict exists $events $name]} {
            error "$path:$number: $name given twice"
        }
        dict set events $name $value
    }
    foreach name $required {
        if {![dict exists $events $name]} {
            error "$path: no value for $name"
        }
    }
    return $events
}

# A count must be a whole number from 0 to limit.
proc post::count {events name limit} {
    set value [dict get $events $name]
    set whole [expr {round($value)}]
    if {abs($value - $whole) > 1e-6 || $whole < 0 || $whole > $limit} {
        error "$name must be a whole number from 0 to $limit, got $value"
    }
    return $whole
}

proc post::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# TRIP TIMING
# rows hold {time trip clk}. Counts the transitions of trip up to t_end, and
# measures from trip's first rise to the next rising CLK edge, which samples it.
proc post::trip_timing {rows level t_end} {
    set edges 0
    set first {}
    set previous {}
    foreach row $rows {
        lassign $row time trip
        if {$time > $t_end} break
        set high [expr {$trip > $level}]
        if {$previous ne {} && $high != $previous} {
            incr edges
            if {$high && $first eq {}} {
                set first $time
            }
        }
        set previous $high
    }
    if {$first eq {}} {
        error "trip never rose before $t_end"
    }

    set sample {}
    set previous {}
    foreach row $rows {
        lassign $row time trip clk
        set high [expr {$clk > $level}]
        if {$previous ne {} && $high && !$previous && $time > $first} {
            set sample $time
            break
        }
        set previous $high
    }
    if {$sample eq {}} {
        error "no rising CLK edge after the trip at $first"
    }
    return [list $edges [expr {($sample - $first) * 1e6}]]
}

# XIN SHIFT
# rows hold {time xin clk}. XIN's mean over the cycle before t_end less its mean
# over the cycle before t_start, in mV: the pin's DC shift over the ramp, which
# follows the bank kicks and the core's self-bias alike, so it is printed only.
proc post::xin_shift {rows t_start t_end} {
    set period [expr {1.0 / 32768}]
    set before [model::mean $rows 1 [expr {$t_start - $period}] $t_start]
    set after [model::mean $rows 1 [expr {$t_end - $period}] $t_end]
    return [expr {($after - $before) * 1e3}]
}

# DAL FIGURES
proc post::dal {} {
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set events [read_events [file join $folder dal_events.txt] {t_trip t_ramp_start t_ready branches_in branches_out bias_ripple_mv bottom_open_mv}]

    set tripped [expr {[dict get $events t_trip] >= 0}]
    set closed [expr {min([count $events branches_in 64], [count $events branches_out 64])}]
    puts "tripped = $tripped"
    puts "branches_closed = $closed"

    set start [dict get $events t_ramp_start]
    set ready [dict get $events t_ready]
    if {!$tripped || $start < 0 || $ready < 0} {
        error "no complete ramp (t_trip [dict get $events t_trip], t_ramp_start $start, t_ready $ready), so the clock levels cannot be measured"
    }
    if {$ready <= $start || $start < [dict get $events t_trip]} {
        error "events out of order: t_trip [dict get $events t_trip], t_ramp_start $start, t_ready $ready"
    }

    set trip_rows [clock_levels::read_wave [file join $folder dal_trip.txt]]
    lassign [trip_timing $trip_rows [expr {$vdd / 2.0}] $start] edges to_sample
    puts "trip_edges = $edges"
    puts "trip_to_sample_us = [format %.2f $to_sample]"
    foreach name {bias_ripple_mv bottom_open_mv} {
        if {[dict get $events $name] < 0} {
            error "the deck wrote no $name"
        }
        puts "$name = [format %.3f [dict get $events $name]]"
    }

    set wave [clock_levels::read_wave [file join $folder dal_wave.txt]]
    puts "xin_shift_mv = [format %.2f [xin_shift $wave $start $ready]]"
    set levels [clock_levels::measure $wave $vdd $start $ready]
    clock_levels::print $levels
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch post::dal message]} {
        puts stderr "dal_post: $message"
        exit 1
    }
}
