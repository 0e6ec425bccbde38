#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bisect.tcl]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts ngspice_pipe.tcl]

# SETTINGS
set frequency 32768.0
set period [expr {1.0 / $frequency}]
set esr 60e3
set first_drive 0.02                 ;# uA, small-signal
set coarse_step 2.0                  ;# drive ratio while |R_N| is above half its small-signal value
set fine_step 1.25                   ;# drive ratio from there to the settled amplitude
set coarse_settle 1                  ;# cycles before the measured one
set fine_settle 3                    ;# the DC levels shift with amplitude through the slow Rf
set most_steps 30
set enable_at 10e-6
set start_cycles 40                  ;# describing-function drive from here, after the core has released the pins
set delay_cycles 42                  ;# enable step and the release of the pins, before the growth is measured
set growth_cycles 100
set duration 2.0                     ;# s of model time

set jobs {}
proc fail {message} {
    global jobs
    puts stderr "model: $message"
    foreach job $jobs {
        catch {exec kill {*}[pid [lindex $job 0]]}
    }
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
cd $folder

# DECKS
# Branches 0 to closed - 1 are closed, in the controller's thermometer order.
proc bank_lines {closed} {
    set lines {}
    for {set branch 0} {$branch < 64} {incr branch} {
        lappend lines [expr {$branch < $closed ? "load_closed" : "load_open"}]
    }
    set text "xbank VDD 0 XIN XOUT\n"
    for {set branch 0} {$branch < 64} {incr branch 16} {
        append text "+ [join [lrange $lines $branch [expr {$branch + 15}]]]\n"
    }
    return "${text}+ bank\nVclosed load_closed 0 0\nVopen load_open 0 {vdd}"
}

proc common {title closed} {
    global env root
    return "$title
.include $env(SIGNOFF_HEADER)
* SPARSE in place of the KLU that the header gives: with KLU the enable run
* at ss ran past the bench's 30 minutes (it took 17 with SPARSE), and the
* transistors' growth rate moved by 9% at tt (CI run of commit 294e0c9).
.option sparse
.include $env(SIGNOFF_NETLIST)
.include $root/benches/crystal.spice
.include $root/spice/bank.spice

Vdd VDD 0 {vdd}
xbias VDD 0 EN vbp vbn en_i bias_ok xo_bias
xcore VDD 0 XIN XOUT vbp en_i xo_pierce
[bank_lines $closed]
xboard XIN XOUT VDD 0 board"
}

# Describing-function deck: the core after its enable step, driven by a
# motional current drive cos(w t) in uA on node amp. No crystal is simulated,
# so Gear at T/100 serves; it damps the pins' reactance by a few hundred ohms.
# The run starts disabled because with EN high the operating point can land
# on a second DC solution (XIN above VDD, XOUT at VSS), which the start window
# keeps the real circuit out of.
proc rn_deck {path closed} {
    global enable_at
    set handle [open $path w]
    puts $handle "[common {KOMLET model bench, describing function} $closed]
Ven en_source 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 100e-9}] {vdd})
Ren en_source EN 10k
Cen EN 0 1p
xdetector VDD 0 XIN vbp vbn en_i vpk vth xo_detector
C0 XIN XOUT 1p
Vamp amp 0 dc 0
Bdrive XOUT XIN I = 1e-6 * v(amp) * cos(6.28318530718 * 32768 * time)
.option method=gear reltol=1e-4
.save v(XIN) v(XOUT) v(vpk) v(vth)
.end"
    close $handle
}

# Enable transient with the crystal at rest.
proc enable_deck {path closed cycles} {
    global root enable_at period
    set stop [expr {$enable_at + $cycles * $period}]
    set handle [open $path w]
    puts $handle "[common {KOMLET model bench, enable transient} $closed]
Ven en_source 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 100e-9}] {vdd})
Ren en_source EN 10k
Cen EN 0 1p
xcrystal XIN XOUT crystal im0=0
.include $root/benches/model_timestep.inc
.tran {tmax} $stop 0 {tmax}
.save l.xcrystal.lm#branch
.control
set num_threads=1
run
wrdata [file rootname $path].txt l.xcrystal.lm#branch
.endc
.end"
    close $handle
}

# NGSPICE
# Batch runs go to a log. The describing-function runs talk to ngspice on a
# pipe, so that each drive step continues the transient before it.
# With every block off the operating point can need ngspice's transient
# fallback (seen at ss). That is accepted, because the enable transient then
# starts from the disabled state, which has no latch to leave undecided.
proc check_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set line [ngspice::failure $text]
    if {$line ne ""} {
        fail "ngspice: '$line' in $path"
    }
}

proc start_batch {deck} {
    set log [file rootname $deck].log
    global jobs
    set command "exec ngspice -b [file tail $deck] > [file tail $log] 2>&1"
    set job [list [open [list | sh -c $command] r] $log]
    lappend jobs $job
    return $job
}

proc finish_batch {job} {
    global jobs
    set jobs [lsearch -all -inline -not -exact $jobs $job]
    lassign $job channel log
    if {[catch {close $channel} message]} {
        fail "ngspice failed, see $log: $message"
    }
    check_log $log
}

proc send {session text} {
    if {[catch {ngspice::send $session $text} message]} {
        fail $message
    }
}

# |R_N| AGAINST DRIVE
# The drive starts once the core has released the pins and steps up from small signal at
# cycle starts, where cos(w t) = 1, so a step leaves no offset on the pins. Each point is the last cycle of its step.
# The sweep ends at the first point below the ESR.
proc sweep {closed} {
    global start_cycles first_drive coarse_step fine_step coarse_settle fine_settle most_steps period frequency esr
    set deck [file join [pwd] rn_$closed.sp]
    rn_deck $deck $closed
    set session [ngspice::session $deck]
    send $session "set num_threads=1"
    set table [file rootname $deck].txt
    set drive $first_drive
    set time [expr {$start_cycles * $period}]
    send $session "stop when time = $time"
    send $session "tran 10n [expr {$time + 1.0}] 0 [expr {$period / 100.0}]"
    set rows {}
    set small ""
    set settle $coarse_settle
    for {set step 0} {$step < $most_steps} {incr step} {
        send $session "alter vamp dc = $drive"
        set time [expr {$time + ($settle + 1) * $period}]
        send $session "stop when time = $time"
        send $session "resume"
        file delete -force $table
        send $session "wrdata $table v(XIN) v(XOUT) v(vpk) v(vth)"
        set data [trip::read_table $table 4]
        set from [expr {$time - $period}]
        lassign [model::impedance $data 1 2 $frequency [expr {$drive * 1e-6}] $from $time] resistance
        set magnitude [expr {-$resistance}]
        set margin [expr {[model::mean $data 4 $from $time] - [model::mean $data 3 $from $time]}]
        set swing [trip::amplitude $data 1 $from $time]
        if {$step == 0} {
            set level_in [model::mean $data 1 $from $time]
            set level_out [model::mean $data 2 $from $time]
            if {$level_in < 0.1 || $level_in > 0.9 || abs($level_in - $level_out) > 0.2} {
                fail "load $closed: operating point with XIN at $level_in V and XOUT at $level_out V"
            }
        }
        puts stderr [format "model: load %2d drive %.4f uA  |R_N| %7.1f kohm  XIN %6.1f mV  margin %6.1f mV" \
            $closed $drive [expr {$magnitude / 1e3}] [expr {$swing * 1e3}] [expr {$margin * 1e3}]]
        lappend rows [list $closed [expr {$drive * 1e-6}] $magnitude $margin $swing]
        if {$small eq ""} {
            if {$magnitude <= 2 * $esr} {
                fail "load $closed: small-signal |R_N| of $magnitude ohm, the core does not start"
            }
            set small $magnitude
        }
        if {$magnitude < $esr} {
            break
        }
        if {$magnitude > 0.5 * $small} {
            set drive [expr {$drive * $coarse_step}]
        } else {
            set drive [expr {$drive * $fine_step}]
            set settle $fine_settle
        }
    }
    ngspice::quit $session
    if {[lindex $rows end 2] >= $esr} {
        fail "load $closed: |R_N| stays above the ESR up to [lindex $rows end 1] A"
    }
    return $rows
}

# TRANSISTOR RUNS
# The enable run at 1.5 pF goes on for the growth cycles and runs beside the
# sweeps; at most two ngspice processes run at once.
set open_deck [file join $folder enable_0.sp]
enable_deck $open_deck 0 [expr {$delay_cycles + $growth_cycles + 1}]
set growth_job [start_batch $open_deck]

set rows {}
foreach closed $model::loads {
    lappend rows {*}[sweep $closed]
}

set closed_deck [file join $folder enable_64.sp]
enable_deck $closed_deck 64 [expr {$delay_cycles + 2}]
finish_batch [start_batch $closed_deck]
finish_batch $growth_job

set start [expr {$enable_at + $delay_cycles * $period}]
set open_data [trip::read_table [file rootname $open_deck].txt 1]
set closed_data [trip::read_table [file rootname $closed_deck].txt 1]
set envelope [model::envelope $open_data 1 $frequency $start $growth_cycles]
set initial_open [lindex $envelope 0 1]
set initial_closed [lindex [model::envelope $closed_data 1 $frequency $start 1] 0 1]
set transistor_rate [model::growth_rate $envelope]
puts stderr [format "model: initial motional current %.3e A open, %.3e A closed; growth %.2f /s" \
    $initial_open $initial_closed $transistor_rate]

foreach closed $model::loads {
    puts stderr [format "model: load %2d settles at %.4f uA" $closed [expr {[model::settled_current $rows $closed $esr] * 1e6}]]
}

# MODEL
set table [file join $folder model_table.txt]
model::write_table $table [list initial_current_open $initial_open initial_current_closed $initial_closed \
    start_delay [expr {$start - $enable_at}]] $rows
model::read_table $table

set program [file join $folder model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $program [file join $root model komlet_model.sv] \
        [file join $root rtl dal_ctrl.sv] [file join $root benches model_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
set dynamic_path [file join $folder model_dynamic.txt]
set static_path [file join $folder model_static.txt]
if {[catch {exec vvp -n $program +table=$table +dynamic=$dynamic_path +static=$static_path \
        +duration=$duration 2>@1} message]} {
    fail "vvp: $message"
}
puts stderr "model: $message"

lassign [model::read_trace $dynamic_path] dynamic closed_end
lassign [model::read_trace $static_path] static
if {$closed_end != 64} {
    fail "the dynamic load ended with $closed_end branches closed, not 64"
}
set span 0.2
set dynamic_time [model::startup_time $dynamic 0.98 $span 1e-3]
set static_time [model::startup_time $static 0.98 $span 1e-3]

# Growth over the model's first cycles, from the same start as the transistor run.
set model_start [expr {$start - $enable_at}]
set model_growth {}
foreach point $dynamic {
    set time [lindex $point 0]
    if {$time > $model_start + $period && $time <= $model_start + ($growth_cycles + 1) * $period} {
        lappend model_growth $point
    }
}
set model_rate [model::growth_rate $model_growth]
if {$transistor_rate <= 0} {
    fail "the transistor envelope does not grow ($transistor_rate /s)"
}

puts stderr [format "model: 98%% at %.2f ms dynamic, %.2f ms static; growth %.2f /s model, %.2f /s transistors" \
    [expr {$dynamic_time * 1e3}] [expr {$static_time * 1e3}] $model_rate $transistor_rate]
puts "startup_dynamic_ms = [format %.3f [expr {$dynamic_time * 1e3}]]"
puts "startup_static_ms = [format %.3f [expr {$static_time * 1e3}]]"
puts "startup_ratio = [format %.4f [expr {$dynamic_time / $static_time}]]"
puts "growth_model_per_s = [format %.3f $model_rate]"
puts "growth_transistor_per_s = [format %.3f $transistor_rate]"
puts "growth_error_pct = [format %.2f [expr {100.0 * ($model_rate - $transistor_rate) / $transistor_rate}]]"
