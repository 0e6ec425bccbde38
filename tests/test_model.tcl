source [file join $root scripts bisect.tcl]
source [file join $root scripts model_measure.tcl]

set model_period [expr {1.0 / 32768}]
set model_dir [file join $root build tests model]
file mkdir $model_dir

# ENVELOPE AND GROWTH RATE
# The case oscillates 22 Hz off the reference, as a loaded crystal does, and
# carries a decaying offset; neither may move the rate.
test growth_rate_of_growing_sine {
    set rows [trip::read_table [case model_growth.txt] 1]
    set envelope [model::envelope $rows 1 32768 [expr {10 * $model_period}] 100]
    expect {[llength $envelope] == 100}
    near [model::growth_rate $envelope] 47.0 0.5
}

test growth_rate_sign {
    set rows [trip::read_table [case model_decay.txt] 1]
    near [model::growth_rate [model::envelope $rows 1 32768 [expr {10 * $model_period}] 100]] -12.0 0.5
}

test envelope_amplitude {
    set rows [trip::read_table [case model_growth.txt] 1]
    lassign [lindex [model::envelope $rows 1 32768 [expr {10 * $model_period}] 1] 0] time amplitude
    near $time [expr {10.5 * $model_period}] 1e-9
    near $amplitude [expr {1e-12 * exp(47.0 * $time)}] 0.01e-12
}

test growth_rate_exact_points {
    near [model::growth_rate {{0 1.0} {0.01 1.1051709} {0.02 1.2214028}}] 10.0 1e-4
}

test growth_rate_needs_points {
    expect {[catch {model::growth_rate {{0 1.0} {0.01 1.1}}}]}
    expect {[catch {model::growth_rate {{0 1.0} {0.01 0} {0.02 1.2}}}]}
    expect {[catch {model::growth_rate {{0 1.0} {0.01 x} {0.02 1.2}}}]}
    expect {[catch {model::growth_rate {{0 1.0} {0 1.1} {0 1.2}}}]}
}

test garbled_envelope_fails {
    expect {[catch {trip::read_table [case model_growth_garbled.txt] 1} message]}
    expect {[string match "*line 201*" $message]} {$message}
}

test missing_envelope_fails {
    expect {[catch {trip::read_table [case model_none.txt] 1}]}
}

test envelope_past_data_fails {
    set rows [trip::read_table [case model_growth.txt] 1]
    expect {[catch {model::envelope $rows 1 32768 [expr {110 * $model_period}] 5}]}
}

# IMPEDANCE
# A capacitive reactance reads negative, as the pins' does.
test impedance_of_driven_pins {
    set rows [trip::read_table [case model_rn.txt] 2]
    lassign [model::impedance $rows 1 2 32768 1e-6 0 [expr {4 * $model_period}]] resistance reactance
    near $resistance -150e3 1e3
    near $reactance -1.6e6 5e3
}

test impedance_sign_follows_pins {
    set rows [trip::read_table [case model_rn.txt] 2]
    lassign [model::impedance $rows 2 1 32768 1e-6 0 [expr {4 * $model_period}]] resistance
    near $resistance 150e3 1e3
}

test impedance_scales_with_drive {
    set rows [trip::read_table [case model_rn.txt] 2]
    lassign [model::impedance $rows 1 2 32768 2e-6 0 [expr {4 * $model_period}]] resistance
    near $resistance -75e3 1e3
    expect {[catch {model::impedance $rows 1 2 32768 0 0 [expr {4 * $model_period}]}]}
}

test mean_of_pin {
    set rows [trip::read_table [case model_rn.txt] 2]
    near [model::mean $rows 1 0 [expr {4 * $model_period}]] 0.4 1e-3
    near [model::mean $rows 2 0 [expr {4 * $model_period}]] 0.4 1e-9
}

# START-UP TIME
test startup_time_of_known_rise {
    lassign [model::read_trace [case model_trace.txt]] trace closed
    expect {$closed == 64}
    near [model::startup_time $trace 0.98 0.2 1e-3] [expr {0.1 * log(50)}] 1e-3
    near [model::startup_time $trace 0.5 0.2 1e-3] [expr {0.1 * log(2)}] 1e-3
}

test rise_time_takes_rising_edge {
    set trace {{0 0} {1 0.5} {2 1.0} {3 0.5} {4 0}}
    near [model::rise_time $trace 0.75] 1.5 1e-9
    expect {[model::rise_time $trace 1.5] eq ""}
    near [model::rise_time {{0 1.0} {1 0.2} {2 1.0}} 0.5] 0 1e-9
}

test unsettled_trace_fails {
    lassign [model::read_trace [case model_trace_rising.txt]] trace
    expect {[catch {model::startup_time $trace 0.98 0.2 1e-3} message]}
    expect {[string match "not settled*" $message]} {$message}
}

test final_value_either_order {
    near [model::final_value {{0 1.0} {1 2.0} {2 2.001} {3 2.0}} 1.5 1e-3] 2.0 1e-9
    near [model::final_value {{0 1.0} {1 2.001} {2 2.0} {3 2.001}} 1.5 1e-3] 2.001 1e-9
    expect {[catch {model::final_value {{0 1.0} {1 2.1} {2 2.0} {3 2.0}} 2.5 1e-3}]}
    expect {[catch {model::final_value {{0 1.0} {1 2.0} {2 2.0} {3 2.1}} 2.5 1e-3}]}
}

test bad_traces_fail {
    expect {[catch {model::read_trace [case model_trace_short_row.txt]} message]}
    expect {[string match "*line 701*" $message]} {$message}
    expect {[catch {model::read_trace [case model_trace_empty.txt]}]}
    expect {[catch {model::read_trace [case model_trace_none.txt]}]}
}

# TABLE
test table_reads {
    lassign [model::read_table [case model_table.txt]] figures rows
    expect {[llength $rows] == 15}
    near [dict get $figures initial_current_open] 2e-12 1e-18
    near [dict get $figures start_delay] 3.662109e-4 1e-12
}

test settled_current_interpolates {
    lassign [model::read_table [case model_table.txt]] figures rows
    near [model::settled_current $rows 0 60e3] [expr {2e-7 * sqrt(2)}] 1e-10
    near [model::settled_current $rows 64 200e3] [expr {1e-7 * sqrt(2)}] 1e-10
    expect {[catch {model::settled_current $rows 0 10e3}]}
    expect {[catch {model::settled_current $rows 8 60e3}]}
}

test bad_tables_fail {
    foreach name {model_table_garbled model_table_missing_load model_table_no_start model_table_unsorted model_table_none} {
        expect {[catch {model::read_table [case $name.txt]}]} {($name)}
    }
}

# ENVELOPE MODEL IN ICARUS
# A table with one |R_N| at every point must grow the model's envelope at
# exactly (|R_N| - ESR) / (2 Lm).
proc model_run {table duration} {
    global root model_dir
    set program [file join $model_dir model_tb.vvp]
    exec iverilog -g2012 -o $program [file join $root model komlet_model.sv] \
        [file join $root rtl dal_ctrl.sv] [file join $root benches model_tb.sv]
    set dynamic [file join $model_dir dynamic.txt]
    set static [file join $model_dir static.txt]
    file delete -force $dynamic $static
    set status [catch {exec vvp -n $program +table=$table +dynamic=$dynamic +static=$static \
        +duration=$duration 2>@1} output]
    return [list $status $output $dynamic $static]
}

proc flat_table {path resistance} {
    set rows {}
    foreach load $model::loads {
        foreach current {1e-9 1e-8 1e-7} {
            lappend rows [list $load $current $resistance -0.1 0.01]
        }
    }
    model::write_table $path {initial_current_open 1e-12 initial_current_closed 1e-12 start_delay 1e-4} $rows
}

test model_growth_rate {
    set table [file join $model_dir flat.txt]
    flat_table $table 960e3
    lassign [model_run $table 0.02] status output dynamic static
    expect {$status == 0} {($output)}
    lassign [model::read_trace $dynamic] trace closed
    expect {$closed == 0}
    set points {}
    foreach point $trace {
        if {[lindex $point 0] > 2e-4} {
            lappend points $point
        }
    }
    set motional [expr {1.0 / (pow(2 * acos(-1) * 32768, 2) * 2.5e-15)}]
    near [model::growth_rate $points] [expr {(960e3 - 60e3) / (2 * $motional)}] 0.05
}

test model_rejects_bad_table {
    lassign [model_run [case model_table_no_start.txt] 0.01] status output
    expect {$status != 0} {($output)}
    lassign [model_run [case model_table_none.txt] 0.01] status output
    expect {$status != 0} {($output)}
}

# The trip and the ramp: a margin above zero from 0.15 uA trips the dynamic
# model, and the controller closes all 64 branches.
test model_trips_and_ramps {
    set table [file join $model_dir ramp.txt]
    set rows {}
    foreach load $model::loads {
        lappend rows [list $load 1e-9 960e3 -0.2 0.001] [list $load 1e-7 960e3 -0.1 0.1] \
            [list $load 2e-7 960e3 0.1 0.2] [list $load 1e-6 0 0.5 1.0]
    }
    model::write_table $table {initial_current_open 1e-9 initial_current_closed 1e-9 start_delay 1e-4} $rows
    lassign [model_run $table 0.5] status output dynamic static
    expect {$status == 0} {($output)}
    lassign [model::read_trace $dynamic] trace closed
    expect {$closed == 64}
    lassign [model::read_trace $static] trace closed
    expect {$closed == 64}
}

# CRYSTAL SETTINGS
# The model bench's crystal runs must keep the ring-down time 2 Lm / ESR within
# 2% with the board's ESD diodes on the pins.
test model_timestep_ringdown {
    global model_dir
    set deck [file join $model_dir ringdown.sp]
    set handle [open $deck w]
    puts $handle "model bench crystal ring-down
.lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include [file join $root benches crystal.spice]
.include [file join $root benches model_timestep.inc]
.param vdd=1.2
Vdd VDD 0 {vdd}
xcrystal XIN XOUT crystal im0=10n kick_cycles=4
xboard XIN XOUT VDD 0 board
.tran {tmax} {304/32768} 0 {tmax}
.control
set num_threads=1
run
let motional = l.xcrystal.lm#branch
meas tran first max motional from={9/32768} to={10/32768}
meas tran last max motional from={303/32768} to={304/32768}
let tau_ms = 294/32768/ln(first/last)*1000
echo \"tau_ms = \$&tau_ms\"
.endc
.end"
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set expected [expr {2.0 / (pow(2 * acos(-1) * 32768, 2) * 2.5e-15) / 60e3 * 1000}]
    set tau [figure $output tau_ms]
    near $tau $expected [expr {0.02 * $expected}]
}

# BENCH
test clip_takes_rounded_end {
    set rows {}
    for {set index 0} {$index <= 40} {incr index} {
        lappend rows [list [expr {$index * 1e-6}] 1.0]
    }
    lset rows end 0 3.9999999999e-5
    near [model::mean $rows 1 0 4e-5] 1.0 1e-9
    expect {[catch {model::mean $rows 1 0 4.1e-5}]}
}

test bench_without_signoff_fails {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_VDD \
        tclsh [file join $root benches model.tcl] 2>@1} output]
    expect {$status != 0}
    expect {[string match "*SIGNOFF_DIR is not set*" $output]} {$output}
}
