# Writes the model_*.txt inputs beside this file; they are generated, do not edit them.
#   model_growth.txt   motional current 1 pA exp(47 t) sin(2 pi 32790 t), plus a
#                      decaying offset of 0.05 pA, 112 cycles at T/50 (wrdata layout)
#   model_decay.txt    the same with exp(-12 t)
#   model_rn.txt       XIN - XOUT = 1 uA (-150 kohm cos(w t) + 1.6 Mohm sin(w t)) over 4 cycles,
#                      with XIN at 0.4 V plus that and XOUT at 0.4 V (two columns)
#   model_trace.txt    1 uA (1 - exp(-t / 0.1 s)) every 1 ms to 1.5 s, so 98% at 0.1 ln 50 s
#   model_table.txt    a table with three points a load

set here [file dirname [file normalize [info script]]]
set frequency 32768.0
set period [expr {1.0 / $frequency}]
set pi [expr {acos(-1)}]

proc write {path lines} {
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    if {[llength $lines]} {
        puts $handle ""
    }
    close $handle
}

# ENVELOPES
proc envelope_rows {rate cycles} {
    global period pi
    set rows {}
    for {set index 0} {$index <= $cycles * 50} {incr index} {
        set time [expr {$index * $period / 50.0}]
        set value [expr {1e-12 * exp($rate * $time) * sin(2.0 * $pi * 32790.0 * $time) + 5e-14 * exp(-$time / 1e-3)}]
        lappend rows [format "%.7e %.7e" $time $value]
    }
    return $rows
}
write [file join $here model_growth.txt] [envelope_rows 47.0 112]
write [file join $here model_decay.txt] [envelope_rows -12.0 112]
set garbled [envelope_rows 47.0 10]
lset garbled 200 [string map {e-1 e-l} [lindex $garbled 200]]
write [file join $here model_growth_garbled.txt] $garbled

# DRIVEN PINS
set rows {}
set omega [expr {2.0 * $pi * $frequency}]
for {set index 0} {$index <= 401} {incr index} {
    set time [expr {$index * 4.0 * $period / 400.0}]
    set difference [expr {1e-6 * (-150e3 * cos($omega * $time) + 1.6e6 * sin($omega * $time))}]
    lappend rows [format "%.9e %.9e %.9e %.9e" $time [expr {0.4 + $difference}] $time 0.4]
}
write [file join $here model_rn.txt] $rows

# MODEL TRACES
proc trace_rows {final} {
    set rows {}
    for {set index 0} {$index <= 1500} {incr index} {
        set time [expr {$index * 1e-3}]
        set closed [expr {$time < 0.2 ? 0 : 64}]
        lappend rows [format "%.9e %.6e %d %d" $time [expr {$final * (1.0 - exp(-$time / 0.1))}] $closed [expr {$closed == 64}]]
    }
    return $rows
}
write [file join $here model_trace.txt] [trace_rows 1e-6]
set rows {}
for {set index 0} {$index <= 1500} {incr index} {
    set time [expr {$index * 1e-3}]
    lappend rows [format "%.9e %.6e 0 0" $time [expr {1e-6 * $time}]]
}
write [file join $here model_trace_rising.txt] $rows
set short [trace_rows 1e-6]
lset short 700 [join [lrange [lindex $short 700] 0 2]]
write [file join $here model_trace_short_row.txt] $short
write [file join $here model_trace_empty.txt] {}

# TABLES
set figures {
    "initial_current_open 2.000000e-12"
    "initial_current_closed 1.500000e-12"
    "start_delay 3.662109e-04"
}
set table $figures
foreach load {0 16 32 48 64} {
    lappend table [format "row %d 1.000000e-07 3.000000e+05 -1.000000e-01 5.000000e-02" $load]
    lappend table [format "row %d 2.000000e-07 1.000000e+05 0.000000e+00 1.000000e-01" $load]
    lappend table [format "row %d 4.000000e-07 2.000000e+04 1.000000e-01 2.000000e-01" $load]
}
write [file join $here model_table.txt] $table
set no_start [lreplace $table 2 2]
write [file join $here model_table_no_start.txt] $no_start
set missing [lsearch -all -inline -not -glob $table "row 48 *"]
write [file join $here model_table_missing_load.txt] $missing
set unsorted $table
lset unsorted 4 "row 0 1.500000e-07 1.000000e+05 0.000000e+00 1.000000e-01"
lset unsorted 5 "row 0 1.200000e-07 2.000000e+04 1.000000e-01 2.000000e-01"
write [file join $here model_table_unsorted.txt] $unsorted
set garbled $table
lset garbled 6 "row 16 2.000000e-07 1.0000O0e+05 0.000000e+00 1.000000e-01"
write [file join $here model_table_garbled.txt] $garbled
