#!/usr/bin/env tclsh
# Netlist each leaf schematic to build/netlist/CELL.spice with the kit's xschem set-up.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build netlist]
file mkdir $out ~/.xschem
set env(PDK) ihp-sg13g2

foreach cell $argv {
    set sch [file join $root xschem $cell.sch]
    if {![file exists $sch]} {
        puts stderr "netlist: no schematic $sch"
        exit 1
    }
    file delete -force [file join $out $cell.spice]
    if {[catch {exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
            --tcl {set undo_type memory; set top_is_subckt 1} -o $out $sch} message]} {
        # xschem prints its progress on stderr, so only a missing netlist is a failure
        puts stderr $message
    }
    set path [file join $out $cell.spice]
    if {![file exists $path]} {
        puts stderr "netlist: xschem wrote no netlist for $cell"
        exit 1
    }
    set text [read [set handle [open $path]]][close $handle]
    if {[regexp {IS MISSING} $text] || ![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $cell has missing symbols or no subcircuit line"
        exit 1
    }
}
