source [file join $root scripts layout_rules.tcl]

# GDS WRITER
# Small layouts are drawn at run time, in um, with a database unit of 1 nm.
namespace eval draw {
    variable folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] layout_rules_test_[pid]]
    file mkdir $folder
}

proc draw::real8 {value} {
    if {$value == 0} {
        return [binary format c8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc draw::record_bytes {type datatype body} {
    set length [expr {[string length $body] + 4}]
    return [binary format Scc $length $type $datatype]$body
}

proc draw::name {type text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return [record_bytes $type 6 $text]
}

proc draw::um {value} {
    return [expr {round($value * 1000)}]
}

# shapes: {box LAYER DATATYPE X1 Y1 X2 Y2}, {path LAYER DATATYPE WIDTH X1 Y1 X2 Y2 ...},
# {place CELL X Y ANGLE REFLECT} or {array CELL X Y COLUMNS ROWS PITCH_X PITCH_Y}
proc draw::gds {path cells} {
    set data [record_bytes 0 2 [binary format S 600]]
    append data [record_bytes 1 2 [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]]
    append data [name 2 test]
    append data [record_bytes 3 5 [real8 1e-3][real8 1e-9]]
    foreach {cell shapes} $cells {
        append data [record_bytes 5 2 [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]]
        append data [name 6 $cell]
        foreach shape $shapes {
            switch -- [lindex $shape 0] {
                box {
                    lassign $shape - layer datatype x1 y1 x2 y2
                    set points [list [um $x1] [um $y1] [um $x2] [um $y1] [um $x2] [um $y2] [um $x1] [um $y2] [um $x1] [um $y1]]
                    append data [record_bytes 8 0 ""]
                    append data [record_bytes 13 2 [binary format S $layer]]
                    append data [record_bytes 14 2 [binary format S $datatype]]
                    append data [record_bytes 16 3 [binary format I* $points]]
                    append data [record_bytes 17 0 ""]
                }
                path {
                    lassign $shape - layer datatype width
                    set points {}
                    foreach value [lrange $shape 4 end] {
                        lappend points [um $value]
                    }
                    append data [record_bytes 9 0 ""]
                    append data [record_bytes 13 2 [binary format S $layer]]
                    append data [record_bytes 14 2 [binary format S $datatype]]
                    append data [record_bytes 15 3 [binary format I [um $width]]]
                    append data [record_bytes 16 3 [binary format I* $points]]
                    append data [record_bytes 17 0 ""]
                }
                place {
                    lassign $shape - child x y angle reflect
                    append data [record_bytes 10 0 ""]
                    append data [name 18 $child]
                    append data [record_bytes 26 1 [binary format S [expr {$reflect ? 0x8000 : 0}]]]
                    append data [record_bytes 28 5 [real8 $angle]]
                    append data [record_bytes 16 3 [binary format I* [list [um $x] [um $y]]]]
                    append data [record_bytes 17 0 ""]
                }
                array {
                    lassign $shape - child x y columns rows pitch_x pitch_y
                    set points [list [um $x] [um $y] [um [expr {$x + $columns * $pitch_x}]] [um $y] \
                        [um $x] [um [expr {$y + $rows * $pitch_y}]]]
                    append data [record_bytes 11 0 ""]
                    append data [name 18 $child]
                    append data [record_bytes 19 2 [binary format SS $columns $rows]]
                    append data [record_bytes 16 3 [binary format I* $points]]
                    append data [record_bytes 17 0 ""]
                }
            }
        }
        append data [record_bytes 7 0 ""]
    }
    append data [record_bytes 4 0 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

proc draw::layout {name cells} {
    variable folder
    return [gds [file join $folder $name.gds] $cells]
}

proc draw::check {name cells} {
    set path [layout $name $cells]
    set gds [layout_rules::read_gds $path]
    return [layout_rules::check_cell $gds [lindex [dict get $gds top] 0]]
}

# Kit layers: Activ 1/0, pSD 14/0, NWell 31/0, Metal1 8/0, Metal2 10/0,
# Metal3 30/0, TopMetal2 134/0.
proc draw::nplus {x1 y1 x2 y2} {
    return [list [list box 1 0 $x1 $y1 $x2 $y2]]
}

proc draw::tie {x1 y1 x2 y2} {
    return [list [list box 1 0 $x1 $y1 $x2 $y2] \
        [list box 14 0 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]]]
}

# LU.b
# The farthest N+ corner is 16 um from the tie in the clean case and 31 um in
# the violating one.
test tie_at_15_um_clean {
    set result [draw::check tie_15 [list top [concat [draw::nplus 0 0 1 1] [draw::tie 16 0 17 1]]]]
    expect {[dict get $result lub_violations] == 0} {$result}
}

test tie_at_30_um_violates {
    set result [draw::check tie_30 [list top [concat [draw::nplus 0 0 1 1] [draw::tie 31 0 32 1]]]]
    expect {[dict get $result lub_violations] == 1} {$result}
}

# One end of the strip touches the tie's reach and the other lies 41 um away.
test far_part_of_long_strip_violates {
    set result [draw::check strip [list top [concat [draw::nplus 0 0 40 1] [draw::tie -2 0 -1 1]]]]
    expect {[dict get $result lub_violations] == 1} {$result}
}

test two_ties_cover_long_strip {
    set result [draw::check strip_two_ties [list top [concat [draw::nplus 0 0 36 1] [draw::tie -2 0 -1 1] [draw::tie 37 0 38 1]]]]
    expect {[dict get $result lub_violations] == 0} {$result}
}

test nplus_in_nwell_ignored {
    set result [draw::check nwell [list top [concat [draw::nplus 0 0 1 1] [list {box 31 0 -1 -1 2 2}] [draw::tie 31 0 32 1]]]]
    expect {[dict get $result lub_violations] == 0} {$result}
}

test no_tie_violates {
    set result [draw::check no_tie [list top [draw::nplus 0 0 1 1]]]
    expect {[dict get $result lub_violations] == 1} {$result}
}

test tie_in_nwell_does_not_count {
    set result [draw::check tie_in_nwell [list top [concat [draw::nplus 0 0 1 1] [draw::tie 16 0 17 1] [list {box 31 0 15 -1 18 2}]]]]
    expect {[dict get $result lub_violations] == 1} {$result}
}

# A device cell rotated by 90 degrees lands 13 to 15 um or 28 to 30 um from the tie.
test rotated_device_clean {
    set result [draw::check rotated_15 [list device [draw::nplus 0 0 1 2] top [concat [draw::tie 0 0 1 1] [list {place device 16 0 90 0}]]]]
    expect {[dict get $result lub_violations] == 0} {$result}
}

test rotated_device_violates {
    set result [draw::check rotated_30 [list device [draw::nplus 0 0 1 2] top [concat [draw::tie 0 0 1 1] [list {place device 31 0 90 0}]]]]
    expect {[dict get $result lub_violations] == 1} {$result}
}

# An array of three devices at a 7.5 um pitch ends 16.5 um from the tie, and
# at a 15 um pitch 31.5 um from it.
test arrayed_devices_clean {
    set result [draw::check array_clean [list device [draw::nplus 0 0 1.5 1] top [concat [draw::tie -1 0 0 1] [list {array device 0 0 3 1 7.5 5}]]]]
    expect {[dict get $result lub_violations] == 0} {$result}
}

test arrayed_devices_violate {
    set result [draw::check array_violating [list device [draw::nplus 0 0 1.5 1] top [concat [draw::tie -1 0 0 1] [list {array device 0 0 3 1 15 5}]]]]
    expect {[dict get $result lub_violations] == 1} {$result}
}

# WIDE-LINE SPACING
test metal1_space_03_clean {
    set result [draw::check m1_clean [list top {{box 8 0 0 0 5 1} {box 8 0 0 1.3 5 1.5}}]]
    expect {[dict get $result wide_spacing_violations] == 0} {$result}
}

test metal1_space_015_violates {
    set result [draw::check m1_violating [list top {{box 8 0 0 0 5 1} {box 8 0 0 1.15 5 1.35}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

test metal1_narrow_lines_ignored {
    set result [draw::check m1_narrow [list top {{box 8 0 0 0 5 0.25} {box 8 0 0 0.4 5 0.65}}]]
    expect {[dict get $result wide_spacing_violations] == 0} {$result}
}

test metal1_short_run_ignored {
    set result [draw::check m1_short [list top {{box 8 0 0 0 5 1} {box 8 0 0 1.15 0.6 1.35}}]]
    expect {[dict get $result wide_spacing_violations] == 0} {$result}
}

test metal1_path_violates {
    set result [draw::check m1_path [list top {{path 8 0 1 0 0.5 5 0.5} {box 8 0 0 1.15 5 1.35}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

test metal3_space_03_clean {
    set result [draw::check m3_clean [list top {{box 30 0 0 0 5 0.8} {box 30 0 0 1.1 5 1.3}}]]
    expect {[dict get $result wide_spacing_violations] == 0} {$result}
}

test metal3_space_012_violates {
    set result [draw::check m3_violating [list top {{box 30 0 0 0 5 0.8} {box 30 0 0 0.92 5 1.12}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

test metal3_vertical_lines_violate {
    set result [draw::check m3_vertical [list top {{box 30 0 0 0 0.8 5} {box 30 0 0.92 0 1.12 5}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

# Between 0.24 and 0.6 um only the 10 um rule applies.
test metal2_plates_1_um_clean {
    set result [draw::check m2_plates_clean [list top {{box 10 0 0 0 12 12} {box 10 0 13 0 25 12}}]]
    expect {[dict get $result wide_spacing_violations] == 0} {$result}
}

test metal2_plates_035_um_violate {
    set result [draw::check m2_plates_violating [list top {{box 10 0 0 0 12 12} {box 10 0 12.35 0 24.35 12}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

test metal2_line_beside_plate_violates {
    set result [draw::check m2_plate_and_line [list top {{box 10 0 0 0 12 12} {box 10 0 12.35 0 12.65 12}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

test metal3_two_wide_lines_violate {
    set result [draw::check m3_two_wide [list top {{box 30 0 0 0 5 0.8} {box 30 0 0 0.92 5 1.72}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

test topmetal2_space_7_clean {
    set result [draw::check tm2_clean [list top {{box 134 0 0 0 60 6} {box 134 0 0 13 60 19}}]]
    expect {[dict get $result wide_spacing_violations] == 0} {$result}
}

test topmetal2_space_3_violates {
    set result [draw::check tm2_violating [list top {{box 134 0 0 0 60 6} {box 134 0 0 9 60 15}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

test topmetal2_narrow_beside_wide_violates {
    set result [draw::check tm2_wide_and_narrow [list top {{box 134 0 0 0 60 6} {box 134 0 0 9 60 11}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

# A mirrored cell puts its wide line below the axis, next to the top cell's line.
test mirrored_cell_violates {
    set result [draw::check mirrored_violating [list line {{box 8 0 0 0 5 1}} top {{place line 0 0 0 1} {box 8 0 0 -1.35 5 -1.15}}]]
    expect {[dict get $result wide_spacing_violations] == 1} {$result}
}

test mirrored_cell_clean {
    set result [draw::check mirrored_clean [list line {{box 8 0 0 0 5 1}} top {{place line 0 0 0 1} {box 8 0 0 -1.5 5 -1.3}}]]
    expect {[dict get $result wide_spacing_violations] == 0} {$result}
}

# SCRIPT
test script_clean_exits_zero {
    set path [draw::layout script_clean [list cell_a [concat [draw::nplus 0 0 1 1] [draw::tie 16 0 17 1] {{box 8 0 0 3 5 4} {box 8 0 0 4.3 5 4.5}}]]]
    lassign [script layout_rules.tcl $path] status output
    expect {$status == 0} {$output}
    expect {[figure $output cell_a.lub_violations] == 0}
    expect {[figure $output cell_a.wide_spacing_violations] == 0}
}

test script_violation_exits_nonzero {
    set path [draw::layout script_violating [list cell_b [concat [draw::nplus 0 0 1 1] {{box 8 0 0 3 5 4} {box 8 0 0 4.15 5 4.35}}]]]
    lassign [script layout_rules.tcl $path] status output
    expect {$status != 0} {$output}
    expect {[figure $output cell_b.lub_violations] == 1}
    expect {[figure $output cell_b.wide_spacing_violations] == 1}
}

# MISSING OR GARBLED
test missing_layout_fails {
    lassign [script layout_rules.tcl [file join $draw::folder none.gds]] status output
    expect {$status != 0}
    expect {![string match "*violations =*" $output]} {$output}
}

test truncated_layout_fails {
    set path [draw::layout whole [list top {{box 8 0 0 0 5 1}}]]
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set cut [file join $draw::folder truncated.gds]
    set handle [open $cut wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] - 9}]]
    close $handle
    lassign [script layout_rules.tcl $cut] status output
    expect {$status != 0}
    expect {![string match "*violations =*" $output]} {$output}
}

test text_file_fails {
    set path [file join $draw::folder text.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    expect {[catch {layout_rules::read_gds $path}]}
}

test no_arguments_fails {
    lassign [script layout_rules.tcl] status output
    expect {$status != 0}
}

file delete -force $draw::folder
