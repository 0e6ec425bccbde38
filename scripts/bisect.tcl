namespace eval trip {}

# TABLES
# An ngspice wrdata file holds one time column before every value column.
# The times of the first pair are kept, and every row must be complete.
proc trip::read_table {path columns} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $columns} {
            error "$path line $number: [llength $words] words, expected [expr {2 * $columns}]"
        }
        set row {}
        foreach {time value} $words {
            if {![string is double -strict $time] || ![string is double -strict $value]} {
                error "$path line $number: not a number in '$line'"
            }
            lappend row $value
        }
        lappend rows [list [lindex $words 0] {*}$row]
    }
    if {[llength $rows] < 2} {
        error "$path holds no data"
    }
    return $rows
}

proc trip::window {rows start stop} {
    set inside {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $start && $time <= $stop} {
            lappend inside $row
        }
    }
    if {[llength $inside] < 20} {
        error "only [llength $inside] points between $start and $stop"
    }
    return $inside
}

# AMPLITUDE
# Half the peak-to-peak swing of one column over a window.
proc trip::amplitude {rows column start stop} {
    set inside [trip::window $rows $start $stop]
    set low [lindex $inside 0 $column]
    set high $low
    foreach row $inside {
        set value [lindex $row $column]
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    return [expr {($high - $low) / 2.0}]
}

# NEGATIVE RESISTANCE
# Fundamental of v(plus) - v(minus) in phase with the drive sin(2 pi f t),
# by the trapezoid rule over a whole number of periods. Divided by the drive
# amplitude it is the real part of the impedance that the drive sees, which is
# negative where the core delivers power.
proc trip::in_phase {rows plus minus frequency start stop} {
    set inside [trip::window $rows $start $stop]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set sum 0.0
    set previous ""
    foreach row $inside {
        set time [lindex $row 0]
        set product [expr {([lindex $row $plus] - [lindex $row $minus]) * sin($omega * $time)}]
        if {$previous ne ""} {
            lassign $previous last_time last_product
            set sum [expr {$sum + 0.5 * ($product + $last_product) * ($time - $last_time)}]
        }
        set previous [list $time $product]
    }
    set span [expr {[lindex $inside end 0] - [lindex $inside 0 0]}]
    return [expr {2.0 * $sum / $span}]
}

proc trip::resistance {rows plus minus frequency drive start stop} {
    if {$drive <= 0} {
        error "drive amplitude $drive is not positive"
    }
    return [expr {[trip::in_phase $rows $plus $minus $frequency $start $stop] / $drive}]
}

# BISECTION
# |R_N| falls as the drive grows, so a magnitude above the target moves the
# lower bound up. The midpoint is geometric because the bracket spans decades.
proc trip::midpoint {low high} {
    if {$low <= 0 || $high <= $low} {
        error "bad bracket $low $high"
    }
    return [expr {sqrt($low * $high)}]
}

proc trip::bisect_step {low high magnitude target} {
    set middle [trip::midpoint $low $high]
    if {$magnitude > $target} {
        return [list $middle $high]
    }
    return [list $low $middle]
}

# TRIP EDGE
# First rising crossing of level after start, interpolated between samples.
# Returns an empty string when the column never crosses.
proc trip::rising_edge {rows column level start} {
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start} {
            continue
        }
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous last_time last_value
            if {$last_value < $level && $value >= $level} {
                return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set previous [list $time $value]
    }
    return ""
}

# CORNERS
# Highest threshold over the lowest settled amplitude, from lists of figures
# of several corners; it must stay below 0.8.
proc trip::corner_margin {thresholds settled} {
    if {![llength $thresholds] || [llength $thresholds] != [llength $settled]} {
        error "need one threshold and one settled amplitude per corner"
    }
    set highest [tcl::mathfunc::max {*}$thresholds]
    set lowest [tcl::mathfunc::min {*}$settled]
    if {$lowest <= 0} {
        error "settled amplitude $lowest is not positive"
    }
    return [expr {double($highest) / $lowest}]
}
