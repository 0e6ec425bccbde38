# Clock level measurement on synthetic tables with known answers.

set period [expr {1.0 / 32768}]

proc clock_run {file args} {
    global period
    set window [lmap cycles $args {expr {$cycles * $period}}]
    return [script clock_levels.tcl [case $file] 1.2 {*}$window]
}

proc clock_figures {file args} {
    lassign [clock_run $file {*}$args] status output
    if {$status} {
        error "clock_levels failed: $output"
    }
    return [list [figure $output clock_high_min_pct] [figure $output clock_low_max_pct] [figure $output clock_cycles]]
}

# WEAK HIGH LEVELS
# Cycles 2, 4 and 6 peak at 1.0, 0.9 and 1.0 V, so the worst is 75% of 1.2 V.
# Each weak pulse sits in the middle of its cycle: a split at the falling
# crossings would halve it and read 100%.
test weak_high_last {
    lassign [clock_figures clock_highs.txt 1.5 5.05] high low cycles
    near $high 75.0 0.01
    near $low 0.0 0.01
    expect {$cycles == 3}
}

test weak_high_first {
    lassign [clock_figures clock_highs.txt 3.5 7.05] high low cycles
    near $high 75.0 0.01
    near $low 0.0 0.01
    expect {$cycles == 3}
}

# Only the 1.0 V cycle lies in this window.
test weak_high_other {
    lassign [clock_figures clock_highs.txt 0.5 3.05] high low cycles
    near $high 83.333 0.01
    expect {$cycles == 2}
}

# WEAK LOW LEVELS
# Cycles 2, 4 and 6 stay at 0.2, 0.3 and 0.2 V, so the worst is 25%.
test weak_low_last {
    lassign [clock_figures clock_lows.txt 1.5 5.05] high low cycles
    near $low 25.0 0.01
    near $high 100.0 0.01
    expect {$cycles == 3}
}

test weak_low_first {
    lassign [clock_figures clock_lows.txt 3.5 7.05] high low cycles
    near $low 25.0 0.01
    near $high 100.0 0.01
    expect {$cycles == 3}
}

test weak_low_other {
    lassign [clock_figures clock_lows.txt 5.5 8.05] high low cycles
    near $low 16.667 0.01
    expect {$cycles == 2}
}

# The whole table, on a bias that drifts by 0.09 V, counts every whole cycle.
test whole_table {
    lassign [clock_figures clock_highs.txt 0.5 8.5] high low cycles
    near $high 75.0 0.01
    near $low 0.0 0.01
    expect {$cycles == 7}
}

# A bias that rises by 0.1 V a cycle against a 0.3 V sine: a fixed mean would
# lose the crossings of the outer cycles.
test drifting_bias {
    lassign [clock_figures clock_drift.txt 0.5 8.5] high low cycles
    near $high 75.0 0.01
    expect {$cycles == 7}
}

# A bounce at each falling crossing must not count as a rising one, or the
# cycles would split the 0.9 V pulse of cycle 3.
test falling_bounce {
    lassign [clock_figures clock_glitch.txt 0.5 5.5] high low cycles
    expect {$cycles == 4}
    near $high 75.0 0.01
}

# A cycle that does not swing at all reads as a high level of 0.
test stuck_cycle {
    lassign [clock_figures clock_stuck.txt 0.5 5.5] high low cycles
    near $high 0.0 0.01
    expect {$cycles == 4}
}

test header_line {
    lassign [clock_figures clock_header.txt 0.5 4.5] high low cycles
    near $high 100.0 0.01
    expect {$cycles == 3}
}

# CYCLE COUNT
test two_cycles {
    lassign [clock_figures clock_highs.txt 1.5 4.05] high low cycles
    expect {$cycles == 2}
}

test one_cycle_fails {
    lassign [clock_run clock_highs.txt 1.5 3.05] status output
    expect {$status != 0} {($output)}
    expect {[string match *cycles* $output]} {($output)}
}

# BAD INPUT
foreach {name file} {
    missing_file clock_absent.txt
    empty_file clock_empty.txt
    garbled_line clock_garbled.txt
    nan_value clock_nan.txt
    two_columns clock_columns.txt
    time_columns clock_times.txt
} {
    test $name [list apply {{file} {
        lassign [clock_run $file 0.5 4.5] status output
        expect {$status != 0} {($output)}
        expect {![regexp -line {^clock_high_min_pct = } $output]} {($output)}
    }} $file]
}

test bad_window {
    lassign [clock_run clock_highs.txt 5 2] status output
    expect {$status != 0} {($output)}
}

test bad_supply {
    lassign [script clock_levels.tcl [case clock_highs.txt] 0 0 0.0003] status output
    expect {$status != 0} {($output)}
}

test missing_argument {
    lassign [script clock_levels.tcl [case clock_highs.txt] 1.2 0] status output
    expect {$status != 0} {($output)}
}

# CLOCK EDGES
# One rising clk edge a cycle, at a quarter of it: 5 edges from 0.5 to 5.5 cycles.
test edges_every_cycle {
    lassign [clock_run clock_glitch.txt 0.5 5.5] status output
    expect {$status == 0} $output
    expect {[figure $output clock_edges] == 5}
}

# The window decides which edges count: 1.5 to 5.05 cycles holds 3.
test edges_window {
    lassign [clock_run clock_highs.txt 1.5 5.05] status output
    expect {$status == 0} $output
    expect {[figure $output clock_edges] == 3}
}

# A glitch through mid-rail is an extra edge, and a pulse that stays below
# mid-rail is a missing one.
source [file join $root scripts clock_levels.tcl]
proc square {pulses} {
    set rows {}
    set time 0.0
    foreach level $pulses {
        lappend rows [list $time 0 0.0] [list [expr {$time + 1.0}] 0 $level] [list [expr {$time + 2.0}] 0 0.0]
        set time [expr {$time + 3.0}]
    }
    return $rows
}

test edges_double {
    expect {[clock_levels::rising_edges [square {1.2 1.2 1.2 0.7 1.2}] 0.6 0 100] == 5}
    expect {[clock_levels::rising_edges [concat [square {1.2 1.2}] {{6.5 0 1.2} {6.6 0 0.0} {6.7 0 1.2} {6.8 0 0.0}}] 0.6 0 100] == 4}
}

test edges_missing {
    expect {[clock_levels::rising_edges [square {1.2 0.5 1.2 0.55}] 0.6 0 100] == 2}
}

# The clock bench's post script fails without its tables.
test clock_post_missing {
    set folder [file join $root build tests clock_post_empty]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    lassign [script clock_post.tcl] status output
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    expect {$status != 0} $output
}
