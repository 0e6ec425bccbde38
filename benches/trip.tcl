#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bisect.tcl]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts ngspice_pipe.tcl]
source [file join $root scripts dal_post.tcl]

# SETTINGS
set frequency 32768.0
set period [expr {1.0 / $frequency}]
set esr 60e3
set bracket {0.2 1.6}                ;# drive amplitude search range, uA
set steps 7
set settle_cycles 2
set measure_cycles 2
set start_window 1.2e-3              ;# enable step, bias start and the core's release of the pins
set blank_cycles 64                  ;# drive held at the ramp start while vpk and the squarer recover from the search
set early_cycles 3                   ;# a trip this soon after the ramp starts is no measurement
set ramp_cycles 40
set ramp_from 0.2
set ramp_to 1.1

proc fail {message} {
    puts stderr "trip: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# DECK
# No crystal is simulated here, so the crystal's step limit does not apply.
# The drive sees the pins' capacitive reactance, about 1.6 Mohm, which gear at
# T/100 damps by a few hundred ohms against the 60 kohm being resolved.
# The open banks stand in as kit MIMs: the fixed MIM of the bank, and one MIM
# for the 64 open units, each about 4 fF in series with its off switch. The
# rn bench measures the banks themselves, and 640 bank transistors would make
# every run here, mismatch samples included, five times slower.
proc deck {path options} {
    global env root
    set handle [open $path w]
    puts $handle "KOMLET trip bench
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/benches/crystal.spice

Vdd VDD 0 {vdd}
Ven en_source 0 pwl(0 0 10u 0 10.1u {vdd})
Ren en_source EN 10k
Cen EN 0 1p
xbias VDD 0 EN vbp vbn en_i bias_ok xo_bias
xcore VDD 0 XIN XOUT vbp en_i xo_pierce
xfixed_in XIN 0 cap_cmim w=36.2u l=36.2u m=1
xopen_in XIN 0 cap_cmim w=13.0u l=13.0u m=1
xfixed_out XOUT 0 cap_cmim w=36.2u l=36.2u m=1
xopen_out XOUT 0 cap_cmim w=13.0u l=13.0u m=1
xboard XIN XOUT VDD 0 board
C0 XIN XOUT 1p
xdetector VDD 0 XIN vbp vbn en_i vpk vth xo_detector
xsquarer VDD 0 XIN vbp vbn en_i CLK window xo_squarer
Cclk CLK 0 20f
xcomparator VDD 0 CLK vpk vth vbp vbn en_i trip window xo_comparator

* motional current from XOUT to XIN, amplitude in uA on node amp
Vamp amp 0 dc 0
Vslope slope 0 dc 0
Vstart start 0 dc 1
Bdrive XOUT XIN I = 1e-6 * (v(amp) + v(slope) * max(0, time - v(start))) * sin(6.28318530718 * 32768 * time)

.option method=gear reltol=1e-4 $options
.save v(XIN) v(XOUT) v(trip) v(CLK) v(vpk) v(vth)
.end"
    close $handle
}

# NGSPICE
# ngspice runs interactively on a pipe, so that a bisection step continues the
# transient of the step before it instead of starting the circuit again.
proc send {session text} {
    if {[catch {ngspice::send $session $text} message]} {
        fail $message
    }
}

# Runs the transient on to time and returns the table of XIN, XOUT, trip and CLK.
proc run_to {session time first} {
    send $session "stop when time = $time"
    if {$first} {
        send $session "tran 10n [expr {$time + 1.0}] 0 [expr {$::period / 100.0}]"
    } else {
        send $session "resume"
    }
    set table [file join $::folder trip_data.txt]
    file delete -force $table
    send $session "wrdata $table v(XIN) v(XOUT) v(trip) v(CLK)"
    return [trip::read_table $table 4]
}

cd $folder

# SETTLED AMPLITUDE
# Bisection on the drive for |R_N| = ESR, each step after a few cycles of settling.
# The tolerances are tight because with the defaults a comparator latch can
# resolve inside one long step and report the wrong side, and the run can stop
# on a timestep error at the first strobes.
deck [file join $folder trip.sp] "chgtol=1e-16 trtol=1"
set session [ngspice::session [file join $folder trip.sp]]
send $session "set num_threads=1"
set time [expr {ceil($start_window / $period) * $period}]
run_to $session $time 1

# ZERO-SIGNAL MARGIN
# vpk above vth by this much with no drive; trip needs vpk below vth.
set table [file join $folder trip_levels.txt]
file delete -force $table
send $session "wrdata $table v(vpk) v(vth)"
set levels [trip::read_table $table 2]
set from [expr {$time - $period}]
set margin [expr {[model::mean $levels 1 $from $time] - [model::mean $levels 2 $from $time]}]
puts stderr [format "trip: zero-signal margin %.2f mV" [expr {$margin * 1e3}]]

lassign $bracket low high
set resistance ""
for {set step 0} {$step < $steps} {incr step} {
    set drive [trip::midpoint $low $high]
    send $session "alter vamp dc = $drive"
    set from [expr {$time + $settle_cycles * $period}]
    set time [expr {$from + $measure_cycles * $period}]
    set rows [run_to $session $time 0]
    set resistance [trip::resistance $rows 1 2 $frequency [expr {$drive * 1e-6}] $from $time]
    set amplitude [trip::amplitude $rows 1 $from $time]
    puts stderr [format "trip: step %d drive %.4f uA  R %.1f kohm  XIN %.1f mV" $step $drive [expr {$resistance / 1e3}] [expr {$amplitude * 1e3}]]
    lassign [trip::bisect_step $low $high [expr {-$resistance}] $esr] low high
}
set settled_ua [trip::midpoint $low $high]
set settled $amplitude
if {$settled_ua <= [lindex $bracket 0] * 1.01 || $settled_ua >= [lindex $bracket 1] / 1.01} {
    fail "the settled drive $settled_ua uA lies at the end of the search range $bracket"
}

# TRIP RAMP
# The same transient goes on: the drive drops to the ramp start, is held there
# while vpk recovers, and then rises to the end of the ramp, with the comparator
# strobed by the squarer's CLK all the way.
set ramp_start [expr {$time + $blank_cycles * $period}]
set ramp_stop [expr {$ramp_start + $ramp_cycles * $period}]
set slope [expr {($ramp_to - $ramp_from) * $settled_ua / ($ramp_cycles * $period)}]
send $session "alter vamp dc = [expr {$ramp_from * $settled_ua}]"
send $session "alter vstart dc = $ramp_start"
send $session "alter vslope dc = $slope"
set rows [run_to $session $ramp_start 0]
set level [expr {$vdd / 2.0}]
set at_start [expr {[lindex $rows end 3] > $level}]
set rows [run_to $session $ramp_stop 0]
ngspice::quit $session

set early [trip::rising_edge $rows 3 $level $ramp_start]
if {$at_start || ($early ne "" && $early < $ramp_start + $early_cycles * $period)} {
    puts stderr "trip: trip was high at the start of the ramp, before it had run $early_cycles cycles"
    puts "settled_mv = [format %.2f [expr {$settled * 1e3}]]"
    puts "settled_ua = [format %.4f $settled_ua]"
    puts "zero_margin_mv = [format %.2f [expr {$margin * 1e3}]]"
    puts "threshold_ratio = 0"
    exit 0
}
set edge $early
if {$edge eq ""} {
    fail "trip never rose on the ramp to $ramp_to times the settled drive"
}
set threshold [trip::amplitude $rows 1 [expr {$edge - $period}] $edge]
puts stderr "trip: trip at [format %.3f [expr {$edge * 1e3}]] ms"

# TRIP TIMING
# Transitions of trip over the ramp, and the time from its rise to the next
# rising CLK edge, at which the controller would sample it.
set timing {}
foreach row $rows {
    lassign $row time xin xout trip clk
    if {$time >= $ramp_start} {
        lappend timing [list $time $trip $clk]
    }
}
if {[catch {post::trip_timing $timing $level $ramp_stop} result]} {
    fail $result
}
lassign $result trip_edges to_sample
puts "settled_mv = [format %.2f [expr {$settled * 1e3}]]"
puts "settled_ua = [format %.4f $settled_ua]"
puts "threshold_mv = [format %.2f [expr {$threshold * 1e3}]]"
puts "zero_margin_mv = [format %.2f [expr {$margin * 1e3}]]"
puts "threshold_ratio = [format %.4f [expr {$threshold / $settled}]]"
puts "trip_edges = $trip_edges"
puts "trip_to_sample_us = [format %.2f $to_sample]"
