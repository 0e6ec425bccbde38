# The rn bench's reading of the load at the settled amplitude, on waves with
# known impedances written here.
source [file join $root scripts rn_post.tcl]

set rn_dir [file join $root build tests rn]
set rn_omega [expr {2.0 * acos(-1) * 32768}]

# The impedance that a series load of 3.6, 3.7 and 3.8 pF (with the resistance
# that puts Re Z at -100, -60 and -20 kohm) shows with C0 = 1 pF across it,
# as {drive R X} in uA and ohm, worked out once by a separate calculation.
set rn_holds {
    {1.0 -100000.0 -1058507.261}
    {1.1 -60000.0 -1034350.986}
    {1.2 -20000.0 -1011983.907}
}

# Writes folder/rn_wave.txt as the deck does: XIN, XOUT and the drive in uA,
# each after its own time column, at 100 points a cycle over 9 ms. The drive
# ramps over 1 ms to the first level, holds it to 4 ms, and steps over 0.1 ms
# to each next level, held to 6.5 and 9 ms. drift maps a hold's index (0 to
# 2) to the rate, per second, at which its reactance grows from the hold's
# start.
set rn_hold_starts {1e-3 4.1e-3 6.6e-3}
proc rn_wave {name holds {drift {}} {swap 0} {stop 9e-3}} {
    global rn_hold_starts
    global rn_dir rn_omega
    set folder [file join $rn_dir $name]
    file mkdir $folder
    lassign $holds first second third
    set corners [list 0 0 1e-3 [lindex $first 0] 4e-3 [lindex $first 0] 4.1e-3 [lindex $second 0] \
        6.5e-3 [lindex $second 0] 6.6e-3 [lindex $third 0] 9e-3 [lindex $third 0]]
    set step [expr {1.0 / 32768 / 100}]
    set lines {}
    for {set index 0} {$index * $step <= $stop + 1e-12} {incr index} {
        set time [expr {$index * $step}]
        set level 0.0
        for {set k 0} {$k + 3 < [llength $corners]} {incr k 2} {
            lassign [lrange $corners $k [expr {$k + 3}]] t0 l0 t1 l1
            if {$time >= $t0 && $time <= $t1} {
                set level [expr {$l0 + ($l1 - $l0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
        }
        set index_hold [expr {$time < 4.05e-3 ? 0 : ($time < 6.55e-3 ? 1 : 2)}]
        lassign [lindex $holds $index_hold] - resistance reactance
        set start [lindex $rn_hold_starts $index_hold]
        if {[dict exists $drift $index_hold] && $time > $start} {
            set reactance [expr {$reactance * (1.0 + [dict get $drift $index_hold] * ($time - $start))}]
        }
        set phase [expr {$rn_omega * $time}]
        set difference [expr {$level * 1e-6 * ($resistance * cos($phase) - $reactance * sin($phase))}]
        set xin [expr {0.45 + $difference}]
        set xout 0.4
        if {$swap} {
            lassign [list $xout $xin] xin xout
        }
        lappend lines [format "%.10e %.10e %.10e %.10e %.10e %.10e" $time $xin $time $xout $time $level]
    }
    set handle [open [file join $folder rn_wave.txt] w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

proc rn_post_run {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set result [script rn_post.tcl]
    unset ::env(SIGNOFF_DIR)
    return $result
}

test series_load_known {
    near [expr {[rn::series_load -60000.0 -1034350.986] * 1e12}] 3.7 1e-6
    near [expr {[rn::series_load -100000.0 -1058507.261] * 1e12}] 3.6 1e-6
}

test series_load_not_capacitive_fails {
    expect {[catch {rn::series_load -60000.0 1e6}]}
    expect {[catch {rn::series_load 0.0 0.0}]}
}

# Load, drive and amplitude that are parabolas in Re Z are read exactly at
# -ESR between the holds.
test settled_point_between_holds {
    set points {}
    foreach r {-100e3 -70e3 -40e3} {
        set x [expr {($r + 60e3) / 1e3}]
        lappend points [list [expr {1.0 + 0.004 * $x}] $r [expr {3.7e-12 + 2e-15 * $x + 1e-17 * $x * $x}] [expr {0.6 + 0.002 * $x}]]
    }
    lassign [rn::settled $points] drive load amplitude
    near $drive 1.0 1e-12
    near [expr {$load * 1e12}] 3.7 1e-9
    near $amplitude 0.6 1e-12
}

test settled_point_order {
    set points {{1.0 -100e3 3.6e-12 0.5} {1.1 -60e3 3.7e-12 0.6} {1.2 -20e3 3.8e-12 0.7}}
    near [expr {[lindex [rn::settled $points] 1] * 1e12}] 3.7 1e-9
    expect {[catch {rn::settled [lreverse $points]}]}
    expect {[catch {rn::settled [lrange $points 0 1]}]}
}

test settled_point_outside_fails {
    expect {[catch {rn::settled {{1.0 -100e3 3.6e-12 0.5} {1.1 -90e3 3.7e-12 0.6} {1.2 -80e3 3.8e-12 0.7}}}]}
    expect {[catch {rn::settled {{1.0 -50e3 3.6e-12 0.5} {1.1 -40e3 3.7e-12 0.6} {1.2 -30e3 3.8e-12 0.7}}}]}
}

test holds_of_drive_column {
    set rows {{0 0} {0.5e-3 0.5} {1e-3 1.0} {2e-3 1.0} {2.5e-3 1.0} {2.6e-3 1.1} {3e-3 1.1} {4e-3 1.1} {4.5e-3 1.1}}
    expect {[rn::holds $rows 1] eq {{1.0 2.5e-3} {1.1 4.5e-3}}} {([rn::holds $rows 1])}
}

# WHOLE POST SCRIPT
# The middle hold sits at -ESR, so its 3.7 pF, 1.1 uA and XIN amplitude come out.
test post_known_wave {
    lassign [rn_post_run [rn_wave known $rn_holds]] status output
    expect {$status == 0} {($output)}
    near [figure $output cl_final_pf] 3.7 2e-4
    near [figure $output drive_settled_ua] 1.1 1e-4
    near [figure $output xin_settled_mv] [expr {1.1e-6 * hypot(60000.0, 1034350.986) * 1e3}] 1.0
    near [figure $output hold_drift_ff] 0.0 0.01
}

# Drifts within the bound: the printed drift is the larger one, whichever hold
# carries it. Expected: the load at the reactance of each window's middle.
proc rn_expected_drift {hold rate end} {
    global rn_holds rn_hold_starts
    lassign [lindex $rn_holds $hold] - resistance reactance
    set start [lindex $rn_hold_starts $hold]
    set loads {}
    foreach middle [list [expr {$end - 4.0 / 32768}] [expr {$end - 0.25e-3 - 4.0 / 32768}]] {
        lappend loads [rn::series_load $resistance [expr {$reactance * (1.0 + $rate * ($middle - $start))}]]
    }
    return [expr {abs([lindex $loads 0] - [lindex $loads 1]) * 1e15}]
}

test post_largest_drift_either_hold {
    foreach {first last} {0.5 1.5 1.5 0.5} {
        lassign [rn_post_run [rn_wave drift_$first $rn_holds [dict create 0 $first 2 $last]]] status output
        expect {$status == 0} {($output)}
        set expected [expr {max([rn_expected_drift 0 $first 4e-3], [rn_expected_drift 2 $last 9e-3])}]
        expect {$expected > 1.0 && $expected < 5.0} {($expected)}
        near [figure $output hold_drift_ff] $expected [expr {0.1 * $expected}]
    }
}

test post_swapped_pins_fail {
    lassign [rn_post_run [rn_wave swapped $rn_holds {} 1]] status output
    expect {$status != 0} {($output)}
}

test post_unsettled_hold_fails {
    lassign [rn_post_run [rn_wave drifting $rn_holds [dict create 2 [expr {0.05 / 2.4e-3}]]]] status output
    expect {$status != 0} {($output)}
    expect {[string match "*not settled*" $output]} {($output)}
}

test post_two_holds_fail {
    lassign [rn_post_run [rn_wave short $rn_holds {} 0 6.5e-3]] status output
    expect {$status != 0} {($output)}
}

test post_missing_wave_fails {
    file mkdir [file join $rn_dir empty]
    file delete -force [file join $rn_dir empty rn_wave.txt]
    lassign [rn_post_run [file join $rn_dir empty]] status output
    expect {$status != 0} {($output)}
}

test post_garbled_wave_fails {
    set folder [rn_wave garbled $rn_holds]
    set handle [open [file join $folder rn_wave.txt] a]
    puts $handle "9.1e-3 0.4x 9.1e-3 0.4 9.1e-3 1.2"
    close $handle
    lassign [rn_post_run $folder] status output
    expect {$status != 0} {($output)}
}
