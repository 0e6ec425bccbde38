#!/usr/bin/env tclsh
# Reruns the clock and dal benches on a copy of the kit's models with SWIGATE = 0.
#
# The copy is made from $PDK_ROOT into build/diag/models at run time and is
# never committed. Its figures locate the stops of the whole-circuit run and
# are diagnostics only: no row is judged on them.
#
#   tclsh scripts/diagnostics.tcl [-j JOBS] [CORNER ...]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts run_folder.tcl]
set jobs 2
set corners {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "-j"} {
        incr index
        set jobs [lindex $argv $index]
    } else {
        lappend corners $argument
    }
}
if {$corners eq ""} {set corners {tt ss ff}}

proc fail {message} {
    puts stderr "diagnostics: $message"
    exit 1
}

if {[catch {run_folder::kit_paths $root $corners} paths]} {fail $paths}
lassign $paths kit stdcells

# MODEL COPY
set out [file join $root build diag]
file delete -force $out
file mkdir $out
file copy [file join $kit models] [file join $out models]
set parm [file join $out models sg13g2_moslv_parm.lib]
set handle [open $parm]
set text [read $handle]
close $handle
set switched [regsub -all {swigate(\s*)=(\s*)1\.0} $text {swigate\1=\20.0} text]
if {$switched == 0} {fail "no swigate = 1.0 found in $parm"}
set handle [open $parm w]
puts -nonewline $handle $text
close $handle

# DECKS
# The run folder holds the whole circuit and reads the model copy only.
proc write_run {folder corner bench amplitude} {
    global root kit stdcells out
    set vdd [run_folder::supply $corner]
    lassign [dict get $run_folder::corners $corner] - - - - - temp
    set params {}
    if {$amplitude ne ""} {dict set params amp $amplitude}
    run_folder::write $root $kit $stdcells [file join $out models] $folder $corner $bench \
        "diagnostic run at $corner, $vdd V, $temp C, SWIGATE = 0" $params
}

# RUNS
set cases {}
foreach corner $corners {
    foreach amplitude {0.045 0.07 0.7 1.0} {
        lappend cases [list $corner clock $amplitude]
    }
    lappend cases [list $corner dal ""]
}

set running {}
set finished {}
proc start {case} {
    global out root running
    lassign $case corner bench amplitude
    set name [join [concat $corner $bench $amplitude] _]
    set folder [file join $out runs $name]
    write_run $folder $corner $bench $amplitude
    set script "cd [list $folder] && ngspice -b run.sp > run.log 2>&1; echo \$? > run.rc"
    exec sh -c $script &
    dict set running $name [list $case $folder]
}

set queue $cases
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    after 2000
    dict for {name entry} $running {
        lassign $entry case folder
        if {![file exists $folder/run.rc]} continue
        lassign $case corner bench amplitude
        set vdd [run_folder::supply $corner]
        set handle [open $folder/run.log]
        set log [read $handle]
        close $handle
        set stop ""
        regexp {[Tt]imestep too small[;,]? (?:time = |at )?([0-9.eE+-]+)} $log -> stop
        set figures [run_folder::figures $log]
        set post [expr {$bench eq "clock" ? "clock_post.tcl" : "dal_post.tcl"}]
        set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd tclsh $root/scripts/$post 2>@1} output]
        set figures [dict merge $figures [run_folder::figures $output]]
        if {$status} {dict set figures post_error [lindex [split [string trim $output] \n] end]}
        if {$stop ne ""} {dict set figures stopped_at_s $stop}
        lappend finished [list $corner $bench $amplitude $figures]
        puts "$corner $bench $amplitude: $figures"
        dict unset running $name
    }
}

# TABLE
set handle [open $out/diagnostics.txt w]
puts $handle "# corner bench amplitude figures (model copy with SWIGATE = 0, schematic)"
foreach row $finished {
    lassign $row corner bench amplitude figures
    if {$amplitude eq ""} {set amplitude -}
    set words {}
    dict for {key value} $figures {lappend words "$key=$value"}
    puts $handle "$corner $bench $amplitude [join $words { }]"
}
close $handle
puts "diagnostics: table in build/diag/diagnostics.txt"
