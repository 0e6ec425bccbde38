#!/usr/bin/env tclsh

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $root scripts flow_report.tcl]

set work [file join $root build flow]
set design ihp-sg13g2/dal_ctrl/base

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME must name the OpenROAD-flow-scripts flow folder"
    exit 1
}

# Yosys's abc hangs under a long TMPDIR.
set env(TMPDIR) /tmp

# STOCK FLOW
# Every run starts clean, so the figures always belong to the sources.
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set status [catch {
    exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work \
        NUM_CORES=2 \
        finish >& $log
}]
if {$status} {
    puts stderr "the flow failed, see $log"
    exit 1
}

# FIGURES
if {[catch {flow_report::figures [file join $work reports $design] [file join $work logs $design] {slow fast}} figures]} {
    puts stderr $figures
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
