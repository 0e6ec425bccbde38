namespace eval model {}

# FUNDAMENTAL
# In-phase and quadrature parts of one column against cos(w t) and sin(w t),
# by the trapezoid rule over exactly start to stop, which should span whole
# periods. Simulator time points rarely fall on the ends, so the ends are
# interpolated; the data must reach past both.
proc model::clip {rows column start stop} {
    # Printed times carry about ten digits, so an end may read a hair short.
    set slack [expr {1e-6 * ($stop - $start)}]
    if {[lindex $rows 0 0] > $start + $slack || [lindex $rows end 0] < $stop - $slack} {
        error "data from [lindex $rows 0 0] to [lindex $rows end 0] s does not cover $start to $stop s"
    }
    set inside {}
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous last_time last_value
            foreach edge [list $start $stop] {
                if {$last_time < $edge - $slack && $time > $edge + $slack} {
                    lappend inside [list $edge [expr {$last_value + ($value - $last_value) * ($edge - $last_time) / ($time - $last_time)}]]
                }
            }
        }
        if {$time >= $start - $slack && $time <= $stop + $slack} {
            lappend inside [list $time $value]
        }
        if {$time > $stop + $slack} {
            break
        }
        set previous [list $time $value]
    }
    if {[llength $inside] < 20} {
        error "only [llength $inside] points between $start and $stop"
    }
    return $inside
}

proc model::fundamental {rows column frequency start stop} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    set previous ""
    foreach point [model::clip $rows $column $start $stop] {
        lassign $point time value
        set products [list [expr {$value * cos($omega * $time)}] [expr {$value * sin($omega * $time)}]]
        if {$previous ne ""} {
            lassign $previous last_time last_cosine last_sine
            set step [expr {$time - $last_time}]
            set cosine [expr {$cosine + 0.5 * ([lindex $products 0] + $last_cosine) * $step}]
            set sine [expr {$sine + 0.5 * ([lindex $products 1] + $last_sine) * $step}]
        }
        set previous [list $time {*}$products]
    }
    set span [expr {$stop - $start}]
    return [list [expr {2.0 * $cosine / $span}] [expr {2.0 * $sine / $span}]]
}

# IMPEDANCE
# The drive is drive cos(w t) into the plus pin and out of the minus pin, so the
# voltage between them is drive (R cos(w t) - X sin(w t)). Returns R and X.
proc model::impedance {rows plus minus frequency drive start stop} {
    if {$drive <= 0} {
        error "drive amplitude $drive is not positive"
    }
    set difference {}
    foreach row $rows {
        lappend difference [list [lindex $row 0] [expr {[lindex $row $plus] - [lindex $row $minus]}]]
    }
    lassign [model::fundamental $difference 1 $frequency $start $stop] in_phase quadrature
    return [list [expr {$in_phase / $drive}] [expr {-$quadrature / $drive}]]
}

proc model::mean {rows column start stop} {
    set sum 0.0
    set previous ""
    foreach point [model::clip $rows $column $start $stop] {
        lassign $point time value
        if {$previous ne ""} {
            lassign $previous last_time last_value
            set sum [expr {$sum + 0.5 * ($value + $last_value) * ($time - $last_time)}]
        }
        set previous [list $time $value]
    }
    return [expr {$sum / ($stop - $start)}]
}

# ENVELOPE
# Amplitude of the fundamental in each whole cycle from start on, as a list of
# {mid-cycle time, amplitude}. A slow drift or offset of the column drops out.
proc model::envelope {rows column frequency start cycles} {
    set period [expr {1.0 / $frequency}]
    set envelope {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set from [expr {$start + $cycle * $period}]
        set to [expr {$from + $period}]
        lassign [model::fundamental $rows $column $frequency $from $to] in_phase quadrature
        lappend envelope [list [expr {$from + 0.5 * $period}] [expr {hypot($in_phase, $quadrature)}]]
    }
    return $envelope
}

# GROWTH RATE
# Least-squares slope of ln(amplitude) against time, in 1/s; negative for a
# decaying envelope.
proc model::growth_rate {envelope} {
    if {[llength $envelope] < 3} {
        error "need at least three envelope points, got [llength $envelope]"
    }
    set count 0
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    foreach point $envelope {
        if {[llength $point] != 2} {
            error "envelope point '$point' is not a time and an amplitude"
        }
        lassign $point time amplitude
        if {![string is double -strict $time] || ![string is double -strict $amplitude]} {
            error "envelope point '$point' is not numeric"
        }
        if {$amplitude <= 0} {
            error "envelope amplitude $amplitude at $time s is not positive"
        }
        set y [expr {log($amplitude)}]
        incr count
        set sum_t [expr {$sum_t + $time}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_ty [expr {$sum_ty + $time * $y}]
    }
    set spread [expr {$count * $sum_tt - $sum_t * $sum_t}]
    if {$spread <= 0} {
        error "envelope points do not span any time"
    }
    return [expr {($count * $sum_ty - $sum_t * $sum_y) / $spread}]
}

# CROSSING TIME
# First time a trace of {time value} rises through level, interpolated between
# points. Returns an empty string when it never does.
proc model::rise_time {trace level} {
    set previous ""
    foreach point $trace {
        lassign $point time value
        if {$previous eq ""} {
            if {$value >= $level} {
                return $time
            }
        } else {
            lassign $previous last_time last_value
            if {$last_value < $level && $value >= $level} {
                return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set previous [list $time $value]
    }
    return ""
}

# Last value of a trace, which must have moved by less than tolerance (relative)
# over the final span of time.
proc model::final_value {trace span tolerance} {
    if {[llength $trace] < 2} {
        error "trace holds no data"
    }
    set end [lindex $trace end 0]
    set final [lindex $trace end 1]
    if {$final <= 0} {
        error "final value $final is not positive"
    }
    if {$end - [lindex $trace 0 0] < $span} {
        error "trace spans less than $span s"
    }
    foreach point $trace {
        lassign $point time value
        if {$time >= $end - $span && abs($value - $final) > $tolerance * $final} {
            error "not settled: $value at $time s against $final at $end s"
        }
    }
    return $final
}

# MODEL TRACE
# Lines of time, motional current, closed branches and READY, written by the
# model's testbench. Returns {time current} pairs and the last closed count.
proc model::read_trace {path} {
    if {![file exists $path]} {
        error "no trace $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set trace {}
    set closed ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "$path line $number: [llength $words] words, expected 4"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path line $number: not a number in '$line'"
            }
        }
        lappend trace [lrange $words 0 1]
        set closed [lindex $words 2]
    }
    if {[llength $trace] < 2} {
        error "$path holds no data"
    }
    return [list $trace $closed]
}

# Start-up time to fraction of the final amplitude, from enable at time zero.
proc model::startup_time {trace fraction span tolerance} {
    set final [model::final_value $trace $span $tolerance]
    set time [model::rise_time $trace [expr {$fraction * $final}]]
    if {$time eq ""} {
        error "the trace never reaches $fraction of its final value"
    }
    return $time
}

# TABLE
# The model's table holds named figures and rows of
#   row LOAD CURRENT RN MARGIN XIN
# with LOAD the closed branches, CURRENT the motional current amplitude (A),
# RN the negative resistance as a positive number (ohm), MARGIN the detector's vth
# minus vpk (V, trip above zero) and XIN the pin's half swing (V).
set model::loads {0 16 32 48 64}
set model::figures {initial_current_open initial_current_closed start_delay}

proc model::write_table {path figures rows} {
    set handle [open $path w]
    foreach {name value} $figures {
        puts $handle [format "%s %.6e" $name $value]
    }
    foreach row $rows {
        lassign $row load current resistance margin swing
        puts $handle [format "row %d %.6e %.6e %.6e %.6e" $load $current $resistance $margin $swing]
    }
    close $handle
}

proc model::read_table {path} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set name [lindex $words 0]
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                error "$path line $number: not a number in '$line'"
            }
        }
        if {$name eq "row"} {
            if {[llength $words] != 6} {
                error "$path line $number: a row needs five numbers"
            }
            lappend rows [lrange $words 1 end]
        } elseif {$name in $model::figures && [llength $words] == 2} {
            dict set figures $name [lindex $words 1]
        } else {
            error "$path line $number: unknown line '$line'"
        }
    }
    foreach name $model::figures {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    model::check_rows $path $rows
    return [list $figures $rows]
}

# Every load needs at least three points with rising current. RN turns
# negative where the core absorbs power.
proc model::check_rows {path rows} {
    foreach load $model::loads {
        set last 0.0
        set count 0
        foreach row $rows {
            lassign $row row_load current resistance
            if {$row_load != $load} {
                continue
            }
            if {$current <= $last} {
                error "$path: load $load current $current does not rise"
            }
            set last $current
            incr count
        }
        if {$count < 3} {
            error "$path: load $load has $count points"
        }
    }
    foreach row $rows {
        if {[lindex $row 0] ni $model::loads} {
            error "$path: load [lindex $row 0] is not one of $model::loads"
        }
    }
}

# Current at which |R_N| of one load falls to esr, interpolated in ln(current).
proc model::settled_current {rows load esr} {
    set previous ""
    foreach row $rows {
        lassign $row row_load current resistance
        if {$row_load != $load} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous last_current last_resistance
            if {$last_resistance > $esr && $resistance <= $esr} {
                set share [expr {($last_resistance - $esr) / ($last_resistance - $resistance)}]
                return [expr {exp(log($last_current) + $share * log($current / $last_current))}]
            }
        }
        set previous [list $current $resistance]
    }
    error "|R_N| of load $load never falls to $esr ohm"
}
