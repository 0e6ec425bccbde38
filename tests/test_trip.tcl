source [file join $root scripts bisect.tcl]
source [file join $root scripts model_measure.tcl]

# TABLES
test reads_sine {
    set table [trip::read_table [case trip_sine.txt] 3]
    expect {[llength $table] == 801}
    expect {[llength [lindex $table 0]] == 4}
}

test missing_table_fails {
    expect {[catch {trip::read_table [case trip_none.txt] 3}]}
}

test empty_table_fails {
    expect {[catch {trip::read_table [case trip_empty.txt] 3}]}
}

test garbled_number_fails {
    expect {[catch {trip::read_table [case trip_garbled.txt] 3} message]}
    expect {[string match "*line 101*" $message]} {$message}
}

test short_row_fails {
    expect {[catch {trip::read_table [case trip_short_row.txt] 3}]}
}

test wrong_column_count_fails {
    expect {[catch {trip::read_table [case trip_sine.txt] 2}]}
}

# AMPLITUDE AND RESISTANCE
set trip_period [expr {1.0 / 32768}]
set trip_rows [trip::read_table [case trip_sine.txt] 3]

test amplitude_of_sine {
    near [trip::amplitude $trip_rows 1 [expr {2 * $trip_period}] [expr {6 * $trip_period}]] 0.26926 0.002
}

test amplitude_window_too_short_fails {
    expect {[catch {trip::amplitude $trip_rows 1 0 1e-7}]}
}

test in_phase_part {
    near [trip::in_phase $trip_rows 1 2 32768 [expr {2 * $trip_period}] [expr {6 * $trip_period}]] 0.15 0.003
}

test resistance_sign_and_scale {
    near [trip::resistance $trip_rows 1 2 32768 1e-6 [expr {2 * $trip_period}] [expr {6 * $trip_period}]] 150e3 3e3
    near [trip::resistance $trip_rows 2 1 32768 1e-6 [expr {2 * $trip_period}] [expr {6 * $trip_period}]] -150e3 3e3
}

test zero_drive_fails {
    expect {[catch {trip::resistance $trip_rows 1 2 32768 0 0 [expr {6 * $trip_period}]}]}
}

# BISECTION
# A magnitude of 50 kohm uA / I crosses 60 kohm at I = 0.8333 uA.
test bisection_finds_crossing {
    set low 0.04
    set high 1.28
    for {set step 0} {$step < 20} {incr step} {
        set drive [trip::midpoint $low $high]
        lassign [trip::bisect_step $low $high [expr {50e3 / $drive}] 60e3] low high
    }
    near [trip::midpoint $low $high] 0.8333 0.002
}

test bisection_step_direction {
    expect {[trip::bisect_step 0.1 0.4 100e3 60e3] == {0.2 0.4}}
    expect {[trip::bisect_step 0.1 0.4 30e3 60e3] == {0.1 0.2}}
}

test bad_bracket_fails {
    expect {[catch {trip::midpoint 0.4 0.1}]}
    expect {[catch {trip::midpoint 0 0.1}]}
}

# TRIP EDGE
test edge_after_start {
    near [trip::rising_edge $trip_rows 3 0.6 100e-6] 200e-6 0.5e-6
}

test edge_finds_glitch_from_zero {
    near [trip::rising_edge $trip_rows 3 0.6 0] 43e-6 0.5e-6
}

test no_edge_is_empty {
    expect {[trip::rising_edge $trip_rows 3 0.6 250e-6] eq ""}
    expect {[trip::rising_edge $trip_rows 3 1.5 0] eq ""}
}

# CORNERS
test corner_margin_either_order {
    near [trip::corner_margin {100 120 110} {250 200 300}] 0.6 1e-9
    near [trip::corner_margin {110 120 100} {300 200 250}] 0.6 1e-9
    near [trip::corner_margin {120 100} {200 250}] 0.6 1e-9
}

test corner_margin_needs_pairs {
    expect {[catch {trip::corner_margin {100 120} {250}}]}
    expect {[catch {trip::corner_margin {} {}}]}
}

# BENCH
test bench_without_signoff_fails {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_VDD \
        tclsh [file join $root benches trip.tcl] 2>@1} output]
    expect {$status != 0}
    expect {[string match "*SIGNOFF_DIR is not set*" $output]} {$output}
}

test mean_difference_known {
    set rows {}
    for {set step 0} {$step <= 100} {incr step} {
        set time [expr {$step * 1e-6}]
        lappend rows [list $time [expr {0.70 + 0.01 * sin(6.2831853 * $step / 50.0)}] 0.55]
    }
    near [expr {[model::mean $rows 1 0 1e-4] - [model::mean $rows 2 0 1e-4]}] 0.15 1e-3
    near [expr {[model::mean $rows 2 0 1e-4] - [model::mean $rows 1 0 1e-4]}] -0.15 1e-3
}

test mean_difference_weights_time {
    set rows {}
    foreach {time value} {0 0.0 1e-6 0.0 2e-6 0.0 3e-6 0.0 4e-6 0.0 5e-6 0.0 6e-6 0.0 7e-6 0.0 8e-6 0.0 9e-6 0.0 10e-6 0.0 11e-6 0.0 12e-6 0.0 13e-6 0.0 14e-6 0.0 15e-6 0.0 16e-6 0.0 17e-6 0.0 18e-6 0.0 19e-6 1.0 99e-6 1.0} {
        lappend rows [list $time $value 0.0]
    }
    near [expr {[model::mean $rows 1 0 99e-6] - [model::mean $rows 2 0 99e-6]}] [expr {80.5 / 99.0}] 1e-6
}

test mean_difference_short_window {
    set rows {{0 1 0} {1e-6 1 0} {2e-6 1 0}}
    expect {[catch {model::mean $rows 1 0 2e-6}]}
}

