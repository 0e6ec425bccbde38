#!/usr/bin/env tclsh
# Usage: tclsh scripts/clock_levels.tcl FILE VDD T_START T_STOP
# FILE is an ngspice wrdata table of v(xin) and v(clk), each after its own time column.

namespace eval clock_levels {}

# READING
# Returns a list of {time xin clk} rows. An optional wr_vecnames header is allowed
# on the first line, and everything else must be four numbers.
proc clock_levels::read_wave {path} {
    if {![file readable $path]} {
        error "cannot read wave file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    set previous -Inf
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {$number == 1 && [llength $fields] == 4 && [lindex $fields 0] eq "time" && [lindex $fields 2] eq "time"} continue
        if {[llength $fields] != 4} {
            error "$path:$number: expected 4 columns (time xin time clk), found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path:$number: not a number: $field"
            }
        }
        lassign $fields time xin time_clk clk
        if {abs($time - $time_clk) > 1e-12 + 1e-9 * abs($time)} {
            error "$path:$number: the two time columns differ ($time, $time_clk)"
        }
        if {$time < $previous} {
            error "$path:$number: time runs backwards"
        }
        set previous $time
        lappend rows [list $time $xin $clk]
    }
    if {[llength $rows] < 3} {
        error "$path: too few data rows ([llength $rows])"
    }
    return $rows
}

# RUNNING MEAN
# Rising crossings of xin through a level, with a hysteresis of 5% of the swing:
# xin must first drop below level - band, which stops noise at the crossing from
# counting twice. Each crossing is interpolated between samples.
proc clock_levels::rising_crossings {rows levels band t_start t_stop} {
    set crossings {}
    set armed 0
    set last_time {}
    foreach row $rows level $levels {
        lassign $row time xin
        set deviation [expr {$xin - $level}]
        if {$last_time ne {} && $armed && $last_deviation < 0 && $deviation >= 0} {
            set crossing [expr {$last_time + ($time - $last_time) * (-$last_deviation) / ($deviation - $last_deviation)}]
            if {$crossing >= $t_start && $crossing <= $t_stop} {
                lappend crossings $crossing
            }
            set armed 0
        }
        if {$deviation < -$band} {
            set armed 1
        }
        set last_time $time
        set last_deviation $deviation
    }
    return $crossings
}

# Mean of xin over one period centred on every sample, from the running integral.
# Near the ends of the file the window is cut to the data that exists.
proc clock_levels::running_mean {rows period} {
    set times {}
    set integral {}
    set sum 0.0
    set last {}
    foreach row $rows {
        lassign $row time xin
        if {$last ne {}} {
            lassign $last last_time last_xin
            set sum [expr {$sum + 0.5 * ($xin + $last_xin) * ($time - $last_time)}]
        }
        lappend times $time
        lappend integral $sum
        set last $row
    }

    set count [llength $times]
    set means {}
    set low 0
    set high 0
    foreach time $times {
        set from [expr {$time - 0.5 * $period}]
        set to [expr {$time + 0.5 * $period}]
        while {$low < $count - 1 && [lindex $times [expr {$low + 1}]] <= $from} {incr low}
        while {$high < $count - 1 && [lindex $times $high] < $to} {incr high}
        set from [expr {max($from, [lindex $times 0])}]
        set to [expr {min($to, [lindex $times end])}]
        set span [expr {$to - $from}]
        if {$span <= 0} {
            lappend means [lindex $rows [llength $means] 1]
            continue
        }
        set area [expr {[interpolate $times $integral $to $high] - [interpolate $times $integral $from $low]}]
        lappend means [expr {$area / $span}]
    }
    return $means
}

# Linear interpolation of ys at x, searching from index start either way.
proc clock_levels::interpolate {xs ys x start} {
    set last [expr {[llength $xs] - 1}]
    set index [expr {min(max($start, 1), $last)}]
    while {$index > 1 && [lindex $xs [expr {$index - 1}]] > $x} {incr index -1}
    while {$index < $last && [lindex $xs $index] < $x} {incr index}
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# CYCLE LEVELS
# Splits t_start..t_stop into the crystal's cycles at the rising crossings of xin
# through its running mean, and returns a dict with the worst levels in percent of vdd.
proc clock_levels::measure {rows vdd t_start t_stop} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply must be a positive number, got $vdd"
    }
    if {![string is double -strict $t_start] || ![string is double -strict $t_stop] || $t_stop <= $t_start} {
        error "window must be two times in increasing order, got $t_start $t_stop"
    }

    # First pass on the window's own mean, only to learn the period.
    set sum 0.0
    set minimum Inf
    set maximum -Inf
    set count 0
    foreach row $rows {
        lassign $row time xin
        if {$time < $t_start || $time > $t_stop} continue
        set sum [expr {$sum + $xin}]
        set minimum [expr {min($minimum, $xin)}]
        set maximum [expr {max($maximum, $xin)}]
        incr count
    }
    if {$count < 3} {
        error "fewer than 3 samples between $t_start and $t_stop"
    }
    set band [expr {0.05 * ($maximum - $minimum)}]
    set mean [expr {$sum / $count}]
    set coarse [rising_crossings $rows [lrepeat [llength $rows] $mean] $band $t_start $t_stop]
    if {[llength $coarse] < 2} {
        error "fewer than 2 whole cycles between $t_start and $t_stop"
    }
    set spans {}
    foreach first [lrange $coarse 0 end-1] second [lrange $coarse 1 end] {
        lappend spans [expr {$second - $first}]
    }
    set period [lindex [lsort -real $spans] [expr {[llength $spans] / 2}]]

    # Second pass on the running mean, which follows a drifting bias point.
    set crossings [rising_crossings $rows [running_mean $rows $period] $band $t_start $t_stop]
    set cycles [expr {[llength $crossings] - 1}]
    if {$cycles < 2} {
        error "fewer than 2 whole cycles between $t_start and $t_stop"
    }

    set high_min Inf
    set low_max -Inf
    set index 0
    set total [llength $rows]
    foreach begin [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        set highest -Inf
        set lowest Inf
        while {$index < $total && [lindex $rows $index 0] < $begin} {incr index}
        set scan $index
        while {$scan < $total && [lindex $rows $scan 0] < $end} {
            set clk [lindex $rows $scan 2]
            set highest [expr {max($highest, $clk)}]
            set lowest [expr {min($lowest, $clk)}]
            incr scan
        }
        if {$scan == $index} {
            error "no clock sample in the cycle from $begin to $end"
        }
        set high_min [expr {min($high_min, $highest)}]
        set low_max [expr {max($low_max, $lowest)}]
    }

    # A low level below VSS has reached the rail, so it counts as 0 and a
    # coupling undershoot does not turn the highest low level negative.
    set undershoot [expr {min($low_max, 0.0)}]
    set low_max [expr {max($low_max, 0.0)}]

    return [dict create \
        clock_edges [rising_edges $rows [expr {$vdd / 2.0}] $t_start $t_stop] \
        clock_high_min_pct [expr {100.0 * $high_min / $vdd}] \
        clock_low_max_pct [expr {100.0 * $low_max / $vdd}] \
        clock_cycles $cycles \
        undershoot_pct [expr {100.0 * $undershoot / $vdd}]]
}

# CLOCK EDGES
# Rising crossings of clk through level from t_start to t_stop, with no
# hysteresis, so that a glitch through mid-rail counts as an edge.
proc clock_levels::rising_edges {rows level t_start t_stop} {
    set edges 0
    set previous ""
    foreach row $rows {
        lassign $row time xin clk
        if {$previous ne "" && $previous < $level && $clk >= $level && $time > $t_start && $time <= $t_stop} {
            incr edges
        }
        set previous $clk
    }
    return $edges
}

proc clock_levels::print {levels} {
    puts [format "clock_edges = %d" [dict get $levels clock_edges]]
    puts [format "clock_high_min_pct = %.3f" [dict get $levels clock_high_min_pct]]
    puts [format "clock_low_max_pct = %.3f" [dict get $levels clock_low_max_pct]]
    puts [format "clock_cycles = %d" [dict get $levels clock_cycles]]
    if {[dict get $levels undershoot_pct] < 0} {
        puts [format "note: every cycle's low level went below VSS, by at least %.3f%% of VDD" [expr {-[dict get $levels undershoot_pct]}]]
    }
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh clock_levels.tcl FILE VDD T_START T_STOP"
        exit 2
    }
    lassign $argv path vdd t_start t_stop
    if {[catch {
        clock_levels::print [clock_levels::measure [clock_levels::read_wave $path] $vdd $t_start $t_stop]
    } message]} {
        puts stderr "clock_levels: $message"
        exit 1
    }
}
