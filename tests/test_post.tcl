# Post scripts of the dal and rest benches on prepared run folders.
source [file join $root scripts dal_post.tcl]

proc post_run {script_name folder {vdd 1.2}} {
    set ::env(SIGNOFF_DIR) [case $folder]
    set ::env(SIGNOFF_VDD) $vdd
    set result [script $script_name]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    return $result
}

proc post_figures {script_name folder names} {
    lassign [post_run $script_name $folder] status output
    if {$status} {
        error "$script_name failed: $output"
    }
    return [lmap name $names {figure $output $name}]
}

# DAL
# The ramp holds a weak high of 1.02 V (85%), and a weak low of 0.6 V lies just
# before the ramp, outside the measured window.
test dal_complete {
    lassign [post_figures dal_post.tcl post_dal_ok {tripped branches_closed clock_high_min_pct clock_low_max_pct}] tripped closed high low
    expect {$tripped == 1}
    expect {$closed == 64}
    near $high 85.0 0.01
    near $low 0.0 0.01
}

test dal_supply_scales {
    lassign [post_run dal_post.tcl post_dal_ok 1.08] status output
    expect {$status == 0} {($output)}
    near [figure $output clock_high_min_pct] [expr {100 * 1.02 / 1.08}] 0.01
}

# XIN's bias rises 10 mV a cycle: its mean is 0.624 V over the cycle before the
# ramp starts (2.9 cycles) and 0.666 V over the cycle before READY (7.1 cycles).
test dal_xin_shift {
    lassign [post_figures dal_post.tcl post_dal_ok {xin_shift_mv}] shift
    near $shift 42.0 0.05
}

test xin_shift_sign_follows_order {
    set rows [clock_levels::read_wave [case post_dal_ok/dal_wave.txt]]
    set period [expr {1.0 / 32768}]
    near [post::xin_shift $rows [expr {7.1 * $period}] [expr {2.9 * $period}]] -42.0 0.05
}

test xin_shift_outside_wave_fails {
    set rows [clock_levels::read_wave [case post_dal_ok/dal_wave.txt]]
    set period [expr {1.0 / 32768}]
    expect {[catch {post::xin_shift $rows [expr {0.5 * $period}] [expr {7.1 * $period}]}]}
}

# trip rises once at 79.5 us, before the ramp starts at 88.5 us, and falls at
# 200 us, after it. CLK rises at 83.5 us and falls at 92.5 us.
test dal_trip_timing {
    lassign [post_figures dal_post.tcl post_dal_ok {trip_edges trip_to_sample_us bias_ripple_mv bottom_open_mv}] edges to_sample ripple bottom
    expect {$edges == 1}
    near $to_sample 4.0 0.01
    near $ripple 1.25 1e-6
    near $bottom 12.5 1e-6
}

# A 1 us pulse at 75 us ahead of the trip at 79.5 us gives three transitions,
# and the time to the sample is taken from the first rise.
test dal_trip_glitch {
    lassign [post_figures dal_post.tcl post_dal_glitch {trip_edges trip_to_sample_us}] edges to_sample
    expect {$edges == 3}
    near $to_sample 8.5 0.01
}

# Banks that disagree count as the smaller, in either order.
test dal_input_bank_short {
    lassign [post_figures dal_post.tcl post_dal_in_short {branches_closed}] closed
    expect {$closed == 63}
}

test dal_output_bank_short {
    lassign [post_figures dal_post.tcl post_dal_out_short {branches_closed}] closed
    expect {$closed == 62}
}

test dal_no_trip {
    lassign [post_run dal_post.tcl post_dal_no_trip] status output
    expect {$status != 0} {($output)}
    expect {[figure $output tripped] == 0}
    expect {![regexp -line {^clock_high_min_pct = } $output]} {($output)}
}

foreach {name folder} {
    dal_missing_value post_dal_missing
    dal_garbled_value post_dal_garbled
    dal_missing_wave post_dal_no_wave
    dal_missing_folder post_dal_absent
    dal_missing_trip_wave post_dal_no_trip_wave
    dal_no_ripple post_dal_no_ripple
} {
    test $name [list apply {{folder} {
        lassign [post_run dal_post.tcl $folder] status output
        expect {$status != 0} {($output)}
        expect {![regexp -line {^clock_high_min_pct = } $output]} {($output)}
    }} $folder]
}

test dal_no_environment {
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    lassign [script dal_post.tcl] status output
    expect {$status != 0} {($output)}
}

# REST
# 26 clock edges lie past 1.2 ms in the full wave, 13 in the halved one.
test rest_quiet {
    lassign [post_figures rest_post.tcl post_rest_quiet {false_trips branches_closed clock_edges}] trips closed edges
    expect {$trips == 0 && $closed == 0 && $edges == 26}
}

# The larger bank's count is taken, whichever bank it is.
test rest_largest_first {
    lassign [post_figures rest_post.tcl post_rest_first {false_trips branches_closed clock_edges}] trips closed edges
    expect {$trips == 1 && $closed == 40 && $edges == 26}
}

test rest_largest_last {
    lassign [post_figures rest_post.tcl post_rest_last {false_trips branches_closed clock_edges}] trips closed edges
    expect {$trips == 0 && $closed == 33 && $edges == 13}
}

test rest_missing_value {
    lassign [post_run rest_post.tcl post_rest_missing] status output
    expect {$status != 0} {($output)}
    expect {![regexp -line {^false_trips = } $output]} {($output)}
}

test rest_missing_wave {
    lassign [post_run rest_post.tcl post_rest_no_wave] status output
    expect {$status != 0} {($output)}
    expect {![regexp -line {^clock_edges = } $output]} {($output)}
}

test rest_missing_file {
    lassign [post_run rest_post.tcl post_dal_ok] status output
    expect {$status != 0} {($output)}
}
