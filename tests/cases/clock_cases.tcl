#!/usr/bin/env tclsh
# Types out the synthetic wrdata tables and event files of tests/cases/clock_* and tests/cases/post_*.

set here [file dirname [file normalize [info script]]]
set frequency 32768.0
set period [expr {1.0 / $frequency}]
set samples 40
set pi 3.14159265358979

# Writes rows {time xin time clk} for cycles 0..count-1. The crystal pin is a sine
# on a rising bias (drift in V a cycle). With glitch set, each falling crossing
# bounces back above the bias by 10 mV, well inside the crossing hysteresis. The clock is high in the middle half of each cycle, or
# low there when middle is low, at the levels given for that cycle in highs and
# lows (default 1.2 V and 0 V). The pulse in the middle lies wholly inside its
# cycle, and a split at the falling crossings would cut it in two.
proc table {path count {highs {}} {lows {}} {middle high} {header 0} {drift 0.01} {glitch 0}} {
    global period samples pi
    set handle [open $path w]
    if {$header} {
        puts $handle [format " %-15s %-15s %-15s %-15s" time v(xin) time v(clk)]
    }
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set high [expr {[dict exists $highs $cycle] ? [dict get $highs $cycle] : 1.2}]
        set low [expr {[dict exists $lows $cycle] ? [dict get $lows $cycle] : 0.0}]
        for {set step 0} {$step < $samples} {incr step} {
            set phase [expr {double($step) / $samples}]
            set time [expr {($cycle + $phase) * $period}]
            set bias [expr {0.6 + $drift * ($cycle + $phase)}]
            set xin [expr {$bias + 0.3 * sin(2 * $pi * $phase)}]
            if {$glitch && $step == $samples / 2} {
                set xin [expr {$bias - 0.02}]
            } elseif {$glitch && $step == $samples / 2 + 1} {
                set xin [expr {$bias + 0.01}]
            }
            set inside [expr {$phase >= 0.25 && $phase < 0.75}]
            set clk [expr {$inside == ($middle eq "high") ? $high : $low}]
            puts $handle [format " %.8e  %.8e  %.8e  %.8e" $time $xin $time $clk]
        }
    }
    close $handle
}

proc append_line {path line} {
    set handle [open $path a]
    puts $handle $line
    close $handle
}

proc events {path lines {comment {}}} {
    set handle [open $path w]
    if {$comment ne ""} {
        puts $handle "* $comment"
    }
    foreach {name value} $lines {
        puts $handle "$name = $value"
    }
    close $handle
}

# CLOCK LEVELS
# Weak highs of 1.0, 0.9 and 1.0 V, and weak lows of 0.2, 0.3 and 0.2 V, in cycles 2, 4 and 6.
table [file join $here clock_highs.txt] 9 {2 1.0 4 0.9 6 1.0}
table [file join $here clock_lows.txt] 9 {} {2 0.2 4 0.3 6 0.2} low
table [file join $here clock_header.txt] 5 {} {} high 1
table [file join $here clock_drift.txt] 9 {4 0.9} {} high 0 0.1
table [file join $here clock_glitch.txt] 6 {3 0.9} {} high 0 0.01 1
table [file join $here clock_stuck.txt] 6 {3 0.0}

# BROKEN TABLES
table [file join $here clock_garbled.txt] 5
append_line [file join $here clock_garbled.txt] " 1.60000000e-04  6.10000000e-01  1.60000000e-04  oops"
table [file join $here clock_nan.txt] 5
append_line [file join $here clock_nan.txt] " 1.60000000e-04  nan  1.60000000e-04  1.20000000e+00"

set handle [open [file join $here clock_columns.txt] w]
for {set step 0} {$step < 200} {incr step} {
    set time [expr {$step * $period / $samples}]
    puts $handle [format " %.8e  %.8e" $time [expr {0.6 + 0.3 * sin(2 * $pi * $step / $samples)}]]
}
close $handle

set handle [open [file join $here clock_times.txt] w]
for {set step 0} {$step < 200} {incr step} {
    set time [expr {$step * $period / $samples}]
    puts $handle [format " %.8e  %.8e  %.8e  %.8e" $time [expr {0.6 + 0.3 * sin(2 * $pi * $step / $samples)}] [expr {$time * 1.01}] 0.0]
}
close $handle

close [open [file join $here clock_empty.txt] w]

# DAL POST
# The ramp runs from cycle 3 to cycle 7 and holds a weak high of 1.02 V (85%) in
# cycle 5. The weak low of 0.6 V in cycle 1 lies before the ramp, and the weak
# high of 0.96 V in cycle 8 after it, and neither may count.
proc dal_case {name in out {times {}} {extra {}}} {
    global here period
    set folder [file join $here $name]
    file mkdir $folder
    table [file join $folder dal_wave.txt] 10 {5 1.02 8 0.96} {1 0.6}
    if {![llength $times]} {
        set times [list t_trip [expr {2.6 * $period}] t_ramp_start [expr {2.9 * $period}] t_ready [expr {7.1 * $period}]]
    }
    events [file join $folder dal_events.txt] [concat $times branches_in $in branches_out $out $extra] "dal bench events"
}

dal_case post_dal_ok 64 64 {} {t_last 3.0e-4}
dal_case post_dal_in_short 63 64
dal_case post_dal_out_short 64 62
dal_case post_dal_no_trip 0 0 {t_trip -1 t_ramp_start -1 t_ready -1}
dal_case post_dal_missing 64 64 [list t_trip [expr {2.6 * $period}] t_ramp_start [expr {2.9 * $period}]]
dal_case post_dal_garbled 64 64 [list t_trip 2.6e-5x t_ramp_start [expr {2.9 * $period}] t_ready [expr {7.1 * $period}]]
dal_case post_dal_no_wave 64 64
file delete [file join $here post_dal_no_wave dal_wave.txt]

# REST POST
# The rest wave holds 66 cycles (2.01 ms) with a clock pulse in the middle half of
# each, so 26 rising edges lie past 1.2 ms; the halved clock keeps every second.
proc rest_case {name lines {wave full}} {
    global here
    set folder [file join $here $name]
    file mkdir $folder
    events [file join $folder rest_events.txt] $lines "rest bench events"
    set highs {}
    if {$wave eq "halved"} {
        for {set cycle 1} {$cycle < 66} {incr cycle 2} {
            dict set highs $cycle 0.0
        }
    }
    if {$wave ne "none"} {
        table [file join $folder rest_wave.txt] 66 $highs {} high 0 0.0
    }
}

rest_case post_rest_quiet {trips 0 branches_in 0 branches_out 0}
rest_case post_rest_first {trips 1 branches_in 40 branches_out 3}
rest_case post_rest_last {trips 0 branches_in 2 branches_out 33} halved
rest_case post_rest_missing {trips 0 branches_in 0}
rest_case post_rest_no_wave {trips 0 branches_in 0 branches_out 0} none
