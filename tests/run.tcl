#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl, or the files named, and prints one line of totals.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set misses {}

# HELPERS
# A case named in tests/misses.txt still runs, and its failure is listed, not counted.
set known {}
if {[file exists [file join $here misses.txt]]} {
    set handle [open [file join $here misses.txt]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([\w.:-]+)\s+(.*)$} $line -> name reason] && ![string match #* $name]} {
            dict set known $name $reason
        }
    }
    close $handle
}

proc test {name body} {
    global passed failed misses known current
    set full $current.$name
    if {[catch {uplevel #0 $body} message]} {
        if {[dict exists $known $full]} {
            lappend misses "$full: $message ([dict get $known $full])"
            puts "miss $full: $message"
        } else {
            incr failed
            puts "FAIL $full: $message"
        }
    } else {
        incr passed
        puts "ok   $full"
    }
}

proc expect {condition {what ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        error "expected $condition [uplevel 1 [list subst $what]]"
    }
}

proc near {value target tolerance} {
    if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
        error "got $value, expected $target within $tolerance"
    }
}

# Runs a Tcl script of ours as its own process, as the benches do.
proc script {name args} {
    global root
    set status [catch {exec tclsh [file join $root scripts $name] {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc case {name} {
    global here
    return [file join $here cases $name]
}

# RUN
set files $argv
if {![llength $files]} {
    set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
}
if {![llength $files]} {
    puts stderr "no test files"
    exit 1
}
foreach file $files {
    set current [file rootname [file tail $file]]
    if {[catch {uplevel #0 [list source $file]} message]} {
        incr failed
        puts "FAIL $current: $message"
    }
}

if {[llength $misses]} {
    puts "listed misses:"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
