#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

# STIMULUS TABLE
# The controller is judged on its sequence, not on the oscillator's figures, so
# the model runs on a smooth table of round numbers: |R_N| falls from its small-
# signal value to zero at a limit current that grows with the load, and the
# detector's margin rises with the XIN swing of a 5 pF to 9.4 pF pin network.
set rows {}
set omega [expr {2.0 * acos(-1) * 32768}]
foreach closed $model::loads {
    set small [expr {900e3 - 7.5e3 * $closed}]
    set limit [expr {1.0e-6 * (1.0 + $closed / 64.0)}]
    set capacitance [expr {5.0e-12 + 4.4e-12 * $closed / 64.0}]
    for {set point 0} {$point < 12} {incr point} {
        set current [expr {2e-8 * pow(1.2 * $limit / 2e-8, $point / 11.0)}]
        set resistance [expr {$small * (1.0 - pow($current / $limit, 2))}]
        set swing [expr {$current / ($omega * $capacitance)}]
        lappend rows [list $closed $current $resistance [expr {$swing - 0.23}] $swing]
    }
}
set table [file join $folder logic_table.txt]
model::write_table $table {initial_current_open 2e-12 initial_current_closed 2e-12 start_delay 3.7e-4} $rows

# SIMULATIONS
proc simulate {name sources arguments} {
    global folder
    set program [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        fail "iverilog ($name): $message"
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        fail "vvp ($name): $output"
    }
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    return $output
}

proc count {output name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        fail "no single '$name = N' line in the output"
    }
    return [lindex $values 1]
}

set controller [file join $root rtl dal_ctrl.sv]
set bench [simulate logic_tb [list [file join $root model komlet_model.sv] $controller \
    [file join $root benches logic_tb.sv]] [list +table=$table]]
set reset [simulate logic_reset_tb [list $controller [file join $root benches logic_reset_tb.sv]] {}]

foreach line [split $bench \n] {
    if {[string match FAIL* $line]} {
        puts stderr "logic: $line"
    }
}
puts "failures = [count $bench failures]"
puts "unknown_outputs = [count $reset unknown_outputs]"
