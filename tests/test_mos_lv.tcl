# Counts of thin-oxide MOS on small netlists with known answers, then on the shipped cells.

proc mos_figures {args} {
    lassign [script mos_count.tcl {*}$args] status output
    if {$status} {
        error "mos_count failed: $output"
    }
    set others [lmap line [split $output \n] {
        if {![string match "other *" $line]} continue
        lindex $line 2
    }]
    return [list [figure $output mos_total] [figure $output mos_other] $others]
}

proc mos_fails {args} {
    lassign [script mos_count.tcl {*}$args] status output
    expect {$status != 0} {: $output}
}

# KNOWN COUNTS
# Six MOS, one split over a continuation line and one in capitals; the
# capacitor, the standard cell and the resistor are not MOS.
test mixed {
    lassign [mos_figures [case mos_mix.spice]] total other names
    expect {$total == 6}
    expect {$other == 3}
    expect {$names eq {XM3 XM4 M5}} {: $names}
}

# The same file twice counts twice.
test twice {
    lassign [mos_figures [case mos_mix.spice] [case mos_mix.spice]] total other names
    expect {$total == 12}
    expect {$other == 6}
}

# BAD INPUT
test missing {
    mos_fails [case mos_none.spice]
}

test no_subcircuit {
    mos_fails [case mos_no_subckt.spice]
}

test model_among_parameters {
    mos_fails [case mos_garbled.spice]
}

test missing_terminal {
    mos_fails [case mos_short.spice]
}

# SHIPPED CELLS
# Every leaf netlist of the library and the hand-written levels above it.
test shipped_cells {
    set handle [open [file join $root signoff komlet.toml]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^cells = \[(.*)\]$} $text -> list]} {
        error "no cells list in signoff/komlet.toml"
    }
    set files {}
    foreach cell [regexp -all -inline {[\w]+} $list] {
        lappend files [file join $root build netlist $cell.spice]
    }
    expect {[llength $files] == 6} {: $files}
    foreach name {komlet bank dal_ctrl} {
        lappend files [file join $root spice $name.spice]
    }
    lassign [mos_figures {*}$files] total other names
    expect {$total > 0}
    expect {$other == 0} {: $other of $total MOS are not sg13_lv ($names)}
}
