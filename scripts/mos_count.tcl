#!/usr/bin/env tclsh
# Usage: tclsh scripts/mos_count.tcl NETLIST ...
# Counts the MOS instances of SPICE netlists and lists each whose model is not
# sg13_lv_nmos or sg13_lv_pmos.

set thin {sg13_lv_nmos sg13_lv_pmos}

# READING
# Joins continuation lines and drops comments, so that every instance is one line.
proc statements {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation line with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# A MOS model name ends in nmos or pmos. For an X instance it is the last token
# before the parameters, and for an M instance the sixth.
proc mos_model {path number line} {
    if {[string index $line 0] eq "."} {
        return ""
    }
    set tokens [regexp -all -inline {\S+} $line]
    set positional {}
    set seen_parameter 0
    foreach token $tokens {
        if {[string first = $token] >= 0} {
            set seen_parameter 1
        } elseif {$seen_parameter} {
            error "$path:$number: token after the parameters: $token"
        } else {
            lappend positional $token
        }
    }
    switch -- [string toupper [string index $line 0]] {
        X {set model [lindex $positional end]}
        M {set model [lindex $positional 5]}
        default {set model ""}
    }
    set is_mos [regexp -nocase {(n|p)mos$} $model]
    if {!$is_mos && [regexp -nocase {(n|p)mos\M} $line]} {
        error "$path:$number: a MOS model in an unexpected place: $line"
    }
    if {$is_mos && [string toupper [string index $line 0]] eq "X" && [llength $positional] != 6} {
        error "$path:$number: expected four terminals before the model: $line"
    }
    return [expr {$is_mos ? $model : ""}]
}

# COUNT
if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/mos_count.tcl NETLIST ..."
    exit 2
}

set total 0
set others {}
if {[catch {
    foreach path $argv {
        set subcircuits 0
        foreach statement [statements $path] {
            lassign $statement number line
            if {[regexp -nocase {^\.subckt\s} $line]} {
                incr subcircuits
                continue
            }
            set model [mos_model $path $number $line]
            if {$model eq ""} continue
            incr total
            if {[string tolower $model] ni $thin} {
                lappend others [list $path [lindex [regexp -all -inline {\S+} $line] 0] $model]
            }
        }
        if {!$subcircuits} {
            error "$path: no .subckt"
        }
    }
} message]} {
    puts stderr "mos_count: $message"
    exit 1
}

puts "mos_total = $total"
puts "mos_other = [llength $others]"
foreach other $others {
    puts "other [join $other { }]"
}
