#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl, or the files named, then the tests of the
# shared ngspice pipe, and prints one line of totals.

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

# NGSPICE PIPE
set current ngspice_pipe
source [file join $root scripts ngspice_pipe.tcl]
set pipe_dir [file join $root build tests ngspice_pipe]
file mkdir $pipe_dir

# Sends the commands to ngspice on a copy of a case deck, so that its log
# stays out of tests/cases, and returns the last answer without prompt lines.
proc pipe_run {name commands} {
    global pipe_dir
    file copy -force [case $name] $pipe_dir
    set session [ngspice::session [file join $pipe_dir $name]]
    try {
        foreach command $commands {
            set answer [ngspice::send $session $command]
        }
    } finally {
        ngspice::quit $session
    }
    return [lsearch -all -inline -not -regexp [split [string trim $answer] \n] {^ngspice \d+ -> }]
}

proc pipe_on_path {folder body} {
    global env
    set saved $env(PATH)
    set env(PATH) $folder
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) $saved
    }
}

test echo_comes_back {
    set answer [pipe_run ngspice_divider.sp {{set num_threads=1} {echo 0.6125}}]
    expect {$answer eq "0.6125"} {($answer)}
}

test divider_voltage {
    set answer [pipe_run ngspice_divider.sp {op {print v(mid)}}]
    expect {$answer eq [list "v(mid) = 4.000000e-01"]} {($answer)}
}

test deck_error_fails {
    expect {[catch {pipe_run ngspice_bad.sp {op {print v(mid)}}} message]}
    expect {[string match "*unknown subckt*" $message]} {($message)}
}

test missing_vector_fails {
    expect {[catch {pipe_run ngspice_divider.sp [list op "wrdata [file join $pipe_dir none.txt] v(none)"]} message]}
    expect {[string match "*no such vector*" $message]} {($message)}
}

test unknown_command_fails {
    expect {[catch {pipe_run ngspice_divider.sp {op resum}} message]}
    expect {[string match "*no such command*" $message]} {($message)}
}

test failure_is_whole_line {
    set log "Note: Starting dynamic gmin stepping\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-05\nrun simulation(s) aborted\n"
    expect {[ngspice::failure $log] eq "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05"}
    expect {[ngspice::failure "No. of Data Rows : 1\n"] eq ""}
}

test missing_ngspice_fails {
    file mkdir [file join $pipe_dir empty]
    pipe_on_path [file join $pipe_dir empty] {
        expect {[catch {pipe_run ngspice_divider.sp {op {print v(mid)}}} message]}
    }
    expect {[string match "*couldn't execute*" $message]} {($message)}
}

# The stand-in reads a command and its mark, prints rubbish and exits.
test garbled_ngspice_fails {
    pipe_on_path [case ngspice_garbled] {
        expect {[catch {pipe_run ngspice_divider.sp {op {print v(mid)}}} message]}
    }
    expect {[string match "*ngspice ended during 'op'*" $message]} {($message)}
}

if {[llength $misses]} {
    puts "listed misses:"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
