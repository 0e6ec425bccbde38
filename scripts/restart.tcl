#!/usr/bin/env tclsh
# Warm restart, outside CI: the dal deck with the crystal pre-charged to about
# the settled 3.7 pF motional current (1 uA, about 1 V peak on XIN at enable
# with the banks open) while EN is low, then EN high until READY and ten more
# cycles. Prints the dal figures and the pins' largest excursion beyond the
# rails, and writes them to build/restart/CORNER/restart.txt. It runs on the
# kit's models as installed, with the schematic cells.
#
#   tclsh scripts/restart.tcl [CORNER ...]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts run_folder.tcl]

namespace eval restart {}

# SETTINGS
set restart::im0 1u                  ;# motional current at enable

proc restart::fail {message} {
    puts stderr "restart: $message"
    exit 1
}

# DECK
# The dal deck as it is, plus XOUT's wave and the pins' extremes over the run.
proc restart::write_deck {root kit stdcells folder corner} {
    variable im0
    set vdd [run_folder::supply $corner]
    run_folder::write $root $kit $stdcells [file join $kit models] $folder $corner dal \
        "warm restart at $corner, $vdd V, crystal at $im0 motional current" [dict create im0 $im0]
    set path [file join $folder run.sp]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set extremes "meas tran xin_max max v(XIN)
meas tran xin_min min v(XIN)
meas tran xout_max max v(XOUT)
meas tran xout_min min v(XOUT)
echo \"xin_max = \$&xin_max\" > restart_pins.txt
echo \"xin_min = \$&xin_min\" >> restart_pins.txt
echo \"xout_max = \$&xout_max\" >> restart_pins.txt
echo \"xout_min = \$&xout_min\" >> restart_pins.txt
.endc"
    if {![regsub {\.save v\(XIN\) } $text {.save v(XIN) v(XOUT) } text]} {fail "the dal deck saves no v(XIN)"}
    set at [string last "\n.endc" $text]
    if {$at < 0} {fail "the dal deck has no .endc"}
    set text "[string range $text 0 $at]$extremes[string range $text [expr {$at + 6}] end]"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Largest excursion of either pin above VDD or below VSS, in mV (0 if none),
# from a dict of xin_max, xin_min, xout_max and xout_min in volts.
proc restart::excursion {pins vdd} {
    foreach name {xin_max xin_min xout_max xout_min} {
        if {![dict exists $pins $name]} {error "no $name"}
        if {![string is double -strict [dict get $pins $name]]} {error "$name is not a number: [dict get $pins $name]"}
    }
    set worst 0.0
    foreach name {xin_max xout_max} {
        set worst [expr {max($worst, [dict get $pins $name] - $vdd)}]
    }
    foreach name {xin_min xout_min} {
        set worst [expr {max($worst, -[dict get $pins $name])}]
    }
    return [expr {$worst * 1e3}]
}

# MAIN
proc restart::main {corners} {
    global root
    if {$corners eq ""} {set corners {tt}}
    if {[catch {run_folder::kit_paths $root $corners} paths]} {fail $paths}
    lassign $paths kit stdcells
    set failed {}
    foreach corner $corners {
        set folder [file join $root build restart $corner]
        file delete -force $folder
        write_deck $root $kit $stdcells $folder $corner
        set vdd [run_folder::supply $corner]
        set start [clock seconds]
        if {[catch {exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"} message]} {
            puts stderr "restart: ngspice at $corner: $message"
        }
        set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd tclsh $root/scripts/dal_post.tcl 2>@1} output]
        set figures [run_folder::figures $output]
        if {$status} {
            dict set figures post_error [lindex [split [string trim $output] \n] end]
        }
        set events_path [file join $folder dal_events.txt]
        if {[file exists $events_path]} {
            set events [run_folder::read_figures $events_path]
            foreach name {t_trip t_ramp_start t_ready} {
                if {[dict exists $events $name]} {dict set figures $name [dict get $events $name]}
            }
        }
        set pins_path [file join $folder restart_pins.txt]
        if {[file exists $pins_path]} {
            set pins [run_folder::read_figures $pins_path]
            if {[catch {excursion $pins $vdd} worst]} {fail "$pins_path: $worst"}
            dict set figures pin_excursion_mv [format %.1f $worst]
        } else {
            dict set figures pin_excursion_mv missing
        }
        if {[dict exists $figures post_error] || [dict get $figures pin_excursion_mv] eq "missing"} {
            lappend failed $corner
        }
        dict set figures wall_s [expr {[clock seconds] - $start}]
        set handle [open [file join $folder restart.txt] w]
        dict for {key value} $figures {puts $handle "$key = $value"}
        close $handle
        puts "restart $corner: $figures"
    }
    # A run that gave no complete figures is recorded above and then fails.
    if {[llength $failed]} {fail "no complete run at [join $failed {, }]"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    restart::main $argv
}
