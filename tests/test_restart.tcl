# The restart script's pin excursion and the run folders' figure reader.

source [file join $root scripts run_folder.tcl]
source [file join $root scripts restart.tcl]

# XIN 1.35 V at most against VDD 1.2 V, XOUT -0.62 V at least: XOUT's 620 mV
# below VSS is the larger, in either order of the two.
test excursion_below_vss_wins {
    set pins {xin_max 1.35 xin_min -0.1 xout_max 1.0 xout_min -0.62}
    near [restart::excursion $pins 1.2] 620.0 0.01
}

test excursion_above_vdd_wins {
    set pins {xin_max 1.82 xin_min -0.1 xout_max 1.0 xout_min -0.3}
    near [restart::excursion $pins 1.2] 620.0 0.01
}

# The same extremes read against a 1.32 V supply lie 120 mV nearer the rail.
test excursion_follows_supply {
    set pins {xin_max 1.82 xin_min -0.1 xout_max 1.0 xout_min -0.3}
    near [restart::excursion $pins 1.32] 500.0 0.01
}

test excursion_inside_rails_is_zero {
    set pins {xin_max 0.9 xin_min 0.05 xout_max 1.1 xout_min 0.01}
    near [restart::excursion $pins 1.2] 0.0 1e-9
}

test excursion_missing_extreme_fails {
    expect {[catch {restart::excursion {xin_max 0.9 xin_min 0.05 xout_max 1.1} 1.2}]}
}

test excursion_garbled_extreme_fails {
    expect {[catch {restart::excursion {xin_max 0.9 xin_min 0.05 xout_max 1.1 xout_min 0.0.1} 1.2}]}
}

test figures_read_known_lines {
    set figures [run_folder::figures "t_ready = 0.0051\n  branches_in = 64\nnoise\nbad line = \n"]
    expect {[dict get $figures t_ready] == 0.0051}
    expect {[dict get $figures branches_in] == 64}
    expect {[dict size $figures] == 2}
}

test unknown_corner_fails {
    expect {[catch {run_folder::supply zz}]}
}

test read_figures_of_missing_file_fails {
    expect {[catch {run_folder::read_figures [case no_such_figures.txt]}]}
}
