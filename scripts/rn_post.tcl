#!/usr/bin/env tclsh
# Run by signoff after the rn deck, with SIGNOFF_DIR set. Reads the held
# describing-function drive of rn_wave.txt (XIN, XOUT and the drive level in
# uA peak) and prints the load that the crystal sees at the settled amplitude.

source [file join [file dirname [file normalize [info script]]] bisect.tcl]
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

namespace eval rn {
    variable frequency 32768.0
    variable esr 60e3              ;# the crystal's ESR, as in benches/crystal.spice
    variable c0 1e-12              ;# the crystal's shunt capacitance, placed in the deck
    variable cycles 8              ;# cycles read at the end of each hold
    variable earlier 0.25e-3       ;# the same reading this much earlier shows the drift
    variable most_drift 5e-15      ;# F, an eighth of a percent of the load; more means the hold has not settled
    variable shortest_hold 1e-3
}

# HOLDS
# Stretches where the drive column stays at one positive level for at least
# shortest_hold, as {level end} in time order.
proc rn::holds {rows column} {
    variable shortest_hold
    set holds {}
    set start ""
    set level ""
    set last_time ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$level ne "" && abs($value - $level) <= 1e-9 * abs($level)} {
            set last_time $time
            continue
        }
        if {$level ne "" && $level > 0 && $last_time - $start >= $shortest_hold} {
            lappend holds [list $level $last_time]
        }
        set level $value
        set start $time
        set last_time $time
    }
    if {$level ne "" && $level > 0 && $last_time - $start >= $shortest_hold} {
        lappend holds [list $level $last_time]
    }
    return $holds
}

# LOAD
# The capacitance in series with the motional arm that the measured impedance
# R + jX leaves once C0 is taken out of its admittance.
proc rn::series_load {resistance reactance} {
    variable frequency
    variable c0
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set magnitude [expr {$resistance * $resistance + $reactance * $reactance}]
    if {$magnitude <= 0} {
        error "zero impedance"
    }
    # Y = 1 / (R + jX) - j w C0, then Z = 1 / Y
    set conductance [expr {$resistance / $magnitude}]
    set susceptance [expr {-$reactance / $magnitude - $omega * $c0}]
    set admittance [expr {$conductance * $conductance + $susceptance * $susceptance}]
    set load_reactance [expr {-$susceptance / $admittance}]
    if {$load_reactance >= 0} {
        error "the load is not capacitive: X = $load_reactance ohm with C0 taken out"
    }
    return [expr {-1.0 / ($omega * $load_reactance)}]
}

# One hold, read over the cycles before time end: {Re Z, load, XIN amplitude}.
proc rn::reading {rows level end} {
    variable frequency
    variable cycles
    set start [expr {$end - $cycles / $frequency}]
    lassign [model::impedance $rows 1 2 $frequency [expr {$level * 1e-6}] $start $end] resistance reactance
    return [list $resistance [rn::series_load $resistance $reactance] [trip::amplitude $rows 1 $start $end]]
}

# SETTLED POINT
# points: {drive, Re Z, load, XIN amplitude} of three holds in rising drive.
# Re Z must rise with the drive and span -ESR; the parabola through the three
# points in Re Z gives the load, the drive and XIN's amplitude there.
proc rn::settled {points} {
    variable esr
    if {[llength $points] != 3} {
        error "[llength $points] holds, expected 3"
    }
    set target [expr {-$esr}]
    lassign [lmap point $points {lindex $point 1}] r0 r1 r2
    if {!($r0 < $r1 && $r1 < $r2)} {
        error "Re Z does not rise with the drive: $r0, $r1, $r2 ohm"
    }
    if {$target < $r0 || $target > $r2} {
        error "Re Z of the holds, $r0 to $r2 ohm, does not span -ESR"
    }
    set weights [list \
        [expr {($target - $r1) * ($target - $r2) / (($r0 - $r1) * ($r0 - $r2))}] \
        [expr {($target - $r0) * ($target - $r2) / (($r1 - $r0) * ($r1 - $r2))}] \
        [expr {($target - $r0) * ($target - $r1) / (($r2 - $r0) * ($r2 - $r1))}]]
    set result {}
    foreach column {0 2 3} {
        set sum 0.0
        foreach weight $weights point $points {
            set sum [expr {$sum + $weight * [lindex $point $column]}]
        }
        lappend result $sum
    }
    return $result
}

proc rn::post {} {
    variable earlier
    variable most_drift
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [trip::read_table [file join $::env(SIGNOFF_DIR) rn_wave.txt] 3]
    set holds [rn::holds $rows 3]
    if {[llength $holds] != 3} {
        error "[llength $holds] drive holds in rn_wave.txt, expected 3"
    }
    set points {}
    set largest_drift 0.0
    foreach hold [lsort -real -index 0 $holds] {
        lassign $hold level end
        lassign [rn::reading $rows $level $end] resistance load amplitude
        lassign [rn::reading $rows $level [expr {$end - $earlier}]] - before
        set drift [expr {$load - $before}]
        puts [format "drive %.3f uA: Re Z %.2f kohm, load %.4f pF, XIN %.1f mV, moved %+.2f fF in the last %.2f ms" \
            $level [expr {$resistance / 1e3}] [expr {$load * 1e12}] [expr {$amplitude * 1e3}] \
            [expr {$drift * 1e15}] [expr {$earlier * 1e3}]]
        if {abs($drift) > $most_drift} {
            error "the load at $level uA moved [format %.2f [expr {$drift * 1e15}]] fF in the last [expr {$earlier * 1e3}] ms, so the hold has not settled"
        }
        set largest_drift [expr {max($largest_drift, abs($drift))}]
        lappend points [list $level $resistance $load $amplitude]
    }
    lassign [rn::settled $points] drive load amplitude
    puts [format "cl_final_pf = %.4f" [expr {$load * 1e12}]]
    puts [format "drive_settled_ua = %.4f" $drive]
    puts [format "xin_settled_mv = %.1f" [expr {$amplitude * 1e3}]]
    puts [format "hold_drift_ff = %.2f" [expr {$largest_drift * 1e15}]]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch rn::post message]} {
        puts stderr "rn_post: $message"
        exit 1
    }
}
