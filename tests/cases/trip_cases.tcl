# Writes the trip_*.txt tables beside this file; they are generated, do not edit them.
# trip_sine.txt holds ten drive periods in ngspice wrdata layout (time, value pairs):
#   XIN  = 0.35 + 0.10 sin(wt) + 0.25 cos(wt)    half swing 0.26926 V
#   XOUT = 0.30 - 0.05 sin(wt) + 0.20 cos(wt)    XIN - XOUT in phase with sin(wt): 0.15 V
#   trip: a glitch from 43 to 44 us, then a 0.1 us rise to 1.2 V at 200 us

set here [file dirname [file normalize [info script]]]
set frequency 32768.0
set omega [expr {2.0 * acos(-1) * $frequency}]
set period [expr {1.0 / $frequency}]
set points 800

set rows {}
for {set index 0} {$index <= $points} {incr index} {
    set time [expr {$index * 10.0 * $period / $points}]
    set xin [expr {0.35 + 0.1 * sin($omega * $time) + 0.25 * cos($omega * $time)}]
    set xout [expr {0.3 - 0.05 * sin($omega * $time) + 0.2 * cos($omega * $time)}]
    if {$time >= 43e-6 && $time < 44e-6} {
        set trip 1.2
    } elseif {$time >= 200e-6} {
        set trip [expr {min(1.2, ($time - 200e-6) / 0.1e-6 * 1.2)}]
    } else {
        set trip 0.0
    }
    lappend rows [format "%.9e %.9e %.9e %.9e %.9e %.9e" $time $xin $time $xout $time $trip]
}

proc write {path lines} {
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    if {[llength $lines]} {
        puts $handle ""
    }
    close $handle
}

write [file join $here trip_sine.txt] $rows

# GARBLED INPUTS
set garbled $rows
lset garbled 100 [string map {"e-01 " "e-0l "} [lindex $rows 100]]
write [file join $here trip_garbled.txt] $garbled
set short $rows
lset short 50 [join [lrange [lindex $rows 50] 0 3]]
write [file join $here trip_short_row.txt] $short
write [file join $here trip_empty.txt] {}
