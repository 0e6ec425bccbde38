#!/usr/bin/env tclsh
# Runs each block's shortest bench at the crossed corners and writes doc/crossings.rst.
#
#   tclsh scripts/crossings.tcl [-j JOBS]

set root [file dirname [file dirname [file normalize [info script]]]]
set jobs 1
if {[lindex $argv 0] eq "-j"} {set jobs [lindex $argv 1]}

set config crossings/komlet_crossings.toml
set corners {ss_1v08_70c ff_1v08_70c ss_1v32_0c ff_1v32_0c}
set benches {rn bias clock trip}

# Parses signoff's "row NAME, STATE: DETAIL" lines into {name state detail}.
proc parse_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name state detail]} {
            lappend rows [list $name $state $detail]
        }
    }
    return $rows
}

if {[info script] ne $::argv0} return

cd $root
set results {}
foreach bench $benches {
    foreach corner $corners {
        set out build/crossings/${bench}_$corner
        file delete -force $out
        set status [catch {exec signoff sim -j $jobs $config $bench --corner $corner --samples 0 --out $out 2>@1} output]
        set rows [parse_rows $output]
        if {![llength $rows]} {
            set rows [list [list - "no row printed" [lindex [split [string trim $output] \n] end]]]
        }
        foreach row $rows {
            lappend results [list $bench $corner {*}$row]
        }
        puts "crossings: $bench at $corner: [llength $rows] rows"
    }
}

# TABLE
set handle [open doc/crossings.rst w]
puts $handle "Crossed corners
===============

This table is written by \`\`make crossings\`\` (scripts/crossings.tcl), which
runs \`\`signoff sim crossings/komlet_crossings.toml BENCH --corner C\`\` on the
schematic cells for the rn, bias, clock and trip benches. The corners cross
the supply and temperature ends, and put the MIM and resistors at the
opposite end from the MOS (bcs with ss, wcs with ff). Every failure is kept.
Where the rn bench gives no value, its message describes the AC reading at
the bench's own operating point, which need not be the state of the enabled
circuit; the design notes say what is known of each such case.
"
puts $handle ".. list-table::\n   :header-rows: 1\n\n   * - Bench\n     - Corner\n     - Row\n     - State\n     - Figure"
foreach result $results {
    lassign $result bench corner name state detail
    regsub -all {\s+} $detail { } detail
    if {[string length $detail] > 160} {set detail "[string range $detail 0 156] ..."}
    puts $handle "   * - $bench\n     - $corner\n     - $name\n     - $state\n     - $detail"
}
close $handle
puts "crossings: table in doc/crossings.rst"
