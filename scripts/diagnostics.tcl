#!/usr/bin/env tclsh
# Reruns the clock and dal benches on a copy of the kit's models with SWIGATE = 0.
#
# The copy is made from $PDK_ROOT into build/diag/models at run time and is
# never committed. Its figures locate the stops of the whole-circuit run and
# are diagnostics only: no row is judged on them.
#
#   tclsh scripts/diagnostics.tcl [-j JOBS] [CORNER ...]

set root [file dirname [file dirname [file normalize [info script]]]]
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

if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach path [list $kit/models $kit/osdi $stdcells] {
    if {![file exists $path]} {fail "$path is missing"}
}
foreach cell {xo_bias xo_pierce xo_squarer xo_detector xo_comparator bank_unit} {
    if {![file exists $root/build/netlist/$cell.spice]} {fail "build/netlist/$cell.spice is missing; run make first"}
}
if {![file exists $root/build/rtl/dal_ctrl.vvp]} {fail "build/rtl/dal_ctrl.vvp is missing; run make first"}

# CORNERS
# name: MOS, resistor, MIM, HBT and diode sections, temperature, supply
set corner_table {
    tt {mos_tt res_typ cap_typ hbt_typ dio_tt 27 1.2}
    ss {mos_ss res_wcs cap_wcs hbt_wcs dio_ss 0 1.08}
    ff {mos_ff res_bcs cap_bcs hbt_bcs dio_ff 70 1.32}
}
foreach corner $corners {
    if {![dict exists $corner_table $corner]} {fail "unknown corner $corner"}
}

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
# The deck's includes are typed in, with $ROOT set, so that the run folder
# holds the whole circuit and reads the model copy only.
proc inline {path} {
    global root
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> target]} {
            if {[file pathtype $target] ne "absolute"} {
                set target [file join [file dirname $path] $target]
            }
            if {[string match $root/* [file normalize $target]]} {
                append result [inline $target] \n
                continue
            }
        }
        append result $line \n
    }
    return $result
}

proc header {corner amplitude} {
    global corner_table out
    lassign [dict get $corner_table $corner] mos res cap hbt dio temp vdd
    set models [file join $out models]
    set text "* diagnostic run at $corner, $vdd V, $temp C, SWIGATE = 0\n"
    append text ".lib $models/cornerMOSlv.lib $mos\n"
    append text ".lib $models/cornerMOShv.lib $mos\n"
    append text ".lib $models/cornerRES.lib $res\n"
    append text ".lib $models/cornerCAP.lib $cap\n"
    append text ".lib $models/cornerHBT.lib $hbt\n"
    append text ".lib $models/cornerDIO.lib $dio\n"
    append text ".include $models/sg13g2_bondpad.lib\n"
    append text ".temp $temp\n.param vdd=$vdd\n"
    if {$amplitude ne ""} {append text ".param amp=$amplitude\n"}
    return $text
}

proc write_run {folder corner bench amplitude} {
    global root kit stdcells
    file mkdir $folder
    set cells ""
    foreach cell {xo_bias xo_pierce xo_squarer xo_detector xo_comparator bank_unit} {
        append cells [inline $root/build/netlist/$cell.spice]
    }
    set handle [open $folder/cells.spice w]
    puts $handle ".include $stdcells"
    puts -nonewline $handle $cells
    close $handle

    set body [inline $root/benches/$bench.sp]
    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    if {$amplitude ne ""} {
        regsub -all -line {^\.param amp=.*$} $rest {} rest
    }
    set handle [open $folder/run.sp w]
    puts $handle $title
    puts -nonewline $handle [header $corner $amplitude]
    puts $handle ".include cells.spice"
    puts -nonewline $handle $rest
    close $handle

    set handle [open $folder/.spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model [lsort [glob -directory $kit/osdi *.osdi]] {
        puts $handle "osdi $model"
    }
    close $handle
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

proc figures_of {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set result $key $value
        }
    }
    return $result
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
        lassign [dict get $corner_table $corner] - - - - - - vdd
        set handle [open $folder/run.log]
        set log [read $handle]
        close $handle
        set stop ""
        regexp {[Tt]imestep too small[;,]? (?:time = |at )?([0-9.eE+-]+)} $log -> stop
        set figures [figures_of $log]
        set post [expr {$bench eq "clock" ? "clock_post.tcl" : "dal_post.tcl"}]
        set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd tclsh $root/scripts/$post 2>@1} output]
        set figures [dict merge $figures [figures_of $output]]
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
