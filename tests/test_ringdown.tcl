# The crystal alone, kicked and left to ring down, must decay with 2 Lm / ESR
# under the integration settings that the crystal benches include.

set ringdown_dir [file join $root build tests ringdown]
file mkdir $ringdown_dir

proc ringdown_tau {settings cycles} {
    global root ringdown_dir
    set deck [file join $ringdown_dir ringdown.sp]
    set handle [open $deck w]
    puts $handle "crystal ring-down
.include [file join $root benches crystal.spice]
.include $settings
xcrystal a 0 crystal im0=100n kick_cycles=4 gear_loss={gear_loss}
.tran {tmax} {(4 + $cycles)/32768} 0 {tmax}
.control
set num_threads=1
run
let motional = l.xcrystal.lm#branch
meas tran first max motional from={9/32768} to={10/32768}
meas tran last max motional from={($cycles + 3)/32768} to={($cycles + 4)/32768}
let tau_ms = ($cycles - 6)/32768/ln(first/last)*1000
let first_na = first*1e9
echo \"tau_ms = \$&tau_ms\"
echo \"first_na = \$&first_na\"
.endc
.end"
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} output]
    return [list [figure $output tau_ms] [figure $output first_na]]
}

# 2 Lm / ESR with Lm = 1/(w^2 Cm)
set expected_ms [expr {2.0 / (pow(2 * acos(-1) * 32768, 2) * 2.5e-15) / 60e3 * 1000}]

test settings_hold {
    lassign [ringdown_tau [file join $root benches timestep.inc] 300] tau first
    near $tau $expected_ms [expr {0.02 * $expected_ms}]
}

# The burst is sized for 100 nA; the first peak after it is a few cycles of
# ESR loss lower.
test kick_sets_motional_current {
    lassign [ringdown_tau [file join $root benches timestep.inc] 20] tau first
    near $first 100 3
}

# The same test must see the damping of a Gear step with no allowance, or it
# proves nothing. The step is its own, not the benches', so that the case
# stands apart from allowance_is_gear_loss below.
test coarse_step_caught {
    set coarse [file join $ringdown_dir coarse.inc]
    set handle [open $coarse w]
    puts $handle ".option method=gear reltol=1e-4\n.param tmax={1/(32768*300)}\n.param gear_loss=0"
    close $handle
    lassign [ringdown_tau $coarse 300] tau first
    expect {abs($tau - $expected_ms) > 0.05 * $expected_ms} {(tau $tau ms)}
}

# The crystal left with keep of its current over a stretch: a known fraction,
# which a wrong sign or a missing factor of 2 in the added resistance would miss.
proc kept_fraction {keep} {
    global root ringdown_dir
    set deck [file join $ringdown_dir keep.sp]
    set handle [open $deck w]
    puts $handle "crystal with part of its current taken away
.include [file join $root benches crystal.spice]
.include [file join $root benches timestep.inc]
xcrystal a 0 crystal im0=500n kick_cycles=4 keep=$keep keep_from=1m keep_to=1.4m gear_loss={gear_loss}
.tran {tmax} 1.6m 0 {tmax}
.control
set num_threads=1
run
let motional = l.xcrystal.lm#branch
meas tran before max motional from=0.9m to={0.9m + 1/32768}
meas tran after max motional from=1.5m to={1.5m + 1/32768}
let fraction = after/before
echo \"fraction = \$&fraction\"
.endc
.end"
    close $handle
    catch {exec ngspice -b $deck 2>@1} output
    return [figure $output fraction]
}

test keep_takes_current_away {
    near [kept_fraction 0.5] 0.5 0.01
    near [kept_fraction 0.25] 0.25 0.01
}

test keep_of_one_changes_nothing {
    near [kept_fraction 1] 1.0 0.003
}

# The allowance must be the loss that Gear itself adds at the settings' step:
# the same ring-down with the allowance set to 0 loses the ESR and gear_loss.
test allowance_is_gear_loss {
    set handle [open [file join $root benches timestep.inc]]
    set text [read $handle]
    close $handle
    expect {[regexp {\.param gear_loss=([0-9.]+)k} $text -> allowance_k]}
    set bare [file join $ringdown_dir bare.inc]
    set handle [open $bare w]
    puts $handle [regsub {\.param gear_loss=[0-9.]+k} $text {.param gear_loss=0}]
    close $handle
    lassign [ringdown_tau $bare 300] tau first
    # The arm's loss from its decay: 2 Lm / tau, with 2 Lm = expected_ms * ESR.
    set loss [expr {$expected_ms * 60e3 / $tau}]
    near [expr {($loss - 60e3) / 1e3}] $allowance_k [expr {0.03 * $allowance_k}]
}

test benches_use_settings {
    foreach bench {benches/dal.sp benches/rest.sp benches/reenable.sp} {
        set handle [open [file join $root $bench]]
        set text [read $handle]
        close $handle
        expect {[string match *timestep.inc* $text]} {($bench)}
        expect {![regexp -nocase {method\s*=\s*trap} $text]} {($bench)}
        expect {[string match {*crystal*gear_loss=\{gear_loss\}*} $text]} {($bench)}
    }
}
