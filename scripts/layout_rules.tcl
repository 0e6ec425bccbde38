namespace eval layout_rules {
    # GDS layer numbers of the kit
    variable layers {
        activ {1 0}
        nsd_block {7 21}
        psd {14 0}
        nwell {31 0}
        pwell_block {46 21}
        ind {27 0}
        metal1 {8 0}
        metal2 {10 0}
        metal3 {30 0}
        metal4 {50 0}
        metal5 {67 0}
        topmetal2 {134 0}
    }

    # Wide-line spacing: layers, width above which a line is wide, least
    # space, and parallel run above which the space applies (um)
    variable wide_rules {
        M1.e {metal1} 0.3 0.22 1.0
        M1.f {metal1} 10.0 0.6 10.0
        Mn.e {metal2 metal3 metal4 metal5} 0.39 0.24 1.0
        Mn.f {metal2 metal3 metal4 metal5} 10.0 0.6 10.0
        TM2.bR {topmetal2} 5.0 5.0 50.0
    }

    variable tie_distance 20.0
}

# GDS READING
proc layout_rules::real8 {bytes} {
    binary scan $bytes cu sign_exponent
    binary scan $bytes x1H14 hex
    scan $hex %lx mantissa
    set sign [expr {$sign_exponent & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($sign_exponent & 0x7f) - 64}]
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

# Returns a dict: units (um per database unit), top (the cells no other cell
# places) and cells (name -> list of elements).
proc layout_rules::read_gds {path} {
    if {![file isfile $path]} {
        error "$path: no such layout"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    set offset 0
    set cells {}
    set element {}
    set cell ""
    set units ""
    set ended 0
    set first 1
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "$path: truncated record at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $offset + $length > $size} {
            error "$path: bad record length $length at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        if {$first && $type != 0x00} {
            error "$path: not a GDS stream"
        }
        set first 0
        switch -- $type {
            3 {
                set units [expr {[real8 [string range $body 8 15]] * 1e6}]
            }
            4 {
                set ended 1
                break
            }
            6 {
                set cell [string trimright $body "\0"]
                dict set cells $cell {}
            }
            7 {
                set cell ""
            }
            8 - 9 - 10 - 11 - 45 {
                set element [dict create kind $type layer {} datatype 0 width 0 pathtype 0 \
                    begin 0 end 0 reflect 0 angle 0.0 magnify 1.0]
            }
            12 - 21 {
                set element [dict create kind text]
            }
            13 {
                binary scan $body S value
                dict set element layer $value
            }
            14 - 46 {
                binary scan $body S value
                dict set element datatype $value
            }
            15 {
                binary scan $body I value
                dict set element width [expr {abs($value)}]
            }
            16 {
                binary scan $body I* values
                dict set element xy $values
            }
            18 {
                dict set element name [string trimright $body "\0"]
            }
            19 {
                binary scan $body SS columns rows
                dict set element colrow [list $columns $rows]
            }
            26 {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            27 {
                dict set element magnify [real8 $body]
            }
            28 {
                dict set element angle [real8 $body]
            }
            33 {
                binary scan $body S value
                dict set element pathtype $value
            }
            48 {
                binary scan $body I value
                dict set element begin $value
            }
            49 {
                binary scan $body I value
                dict set element end $value
            }
            17 {
                if {$cell eq ""} {
                    error "$path: element outside a cell"
                }
                if {[dict get $element kind] ne "text"} {
                    if {![dict exists $element xy]} {
                        error "$path: element without coordinates in $cell"
                    }
                    dict lappend cells $cell $element
                }
                set element {}
            }
        }
    }
    if {!$ended} {
        error "$path: truncated, no end of library"
    }
    if {$units eq ""} {
        error "$path: no units"
    }
    if {![dict size $cells]} {
        error "$path: no cell"
    }

    set placed {}
    dict for {name elements} $cells {
        foreach element $elements {
            if {[dict get $element kind] in {10 11}} {
                set child [dict get $element name]
                if {![dict exists $cells $child]} {
                    error "$path: $name places $child, which the file does not hold"
                }
                dict set placed $child 1
            }
        }
    }
    set top {}
    foreach name [dict keys $cells] {
        if {![dict exists $placed $name]} {
            lappend top $name
        }
    }
    return [dict create units $units top $top cells $cells]
}

# FLATTENING
# A transform is {a b c d dx dy}: x' = a x + b y + dx, y' = c x + d y + dy.
proc layout_rules::placement {element x y} {
    set angle [dict get $element angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "placement at $angle degrees"
    }
    set magnify [dict get $element magnify]
    set cosine [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sine [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    set flip [expr {[dict get $element reflect] ? -1 : 1}]
    return [list [expr {$magnify * $cosine}] [expr {-$magnify * $sine * $flip}] \
        [expr {$magnify * $sine}] [expr {$magnify * $cosine * $flip}] $x $y]
}

proc layout_rules::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a*$p + $b*$r}] [expr {$a*$q + $b*$s}] \
        [expr {$c*$p + $d*$r}] [expr {$c*$q + $d*$s}] \
        [expr {$a*$t + $b*$u + $e}] [expr {$c*$t + $d*$u + $f}]]
}

proc layout_rules::apply {transform points} {
    lassign $transform a b c d e f
    set result {}
    foreach {x y} $points {
        lappend result [expr {$a*$x + $b*$y + $e}] [expr {$c*$x + $d*$y + $f}]
    }
    return $result
}

# Rectangles of a Manhattan polygon, slab by slab (even-odd rule).
proc layout_rules::polygon_rectangles {points} {
    set count [expr {[llength $points] / 2}]
    if {$count >= 2 && [lindex $points 0] == [lindex $points end-1]
            && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
        incr count -1
    }
    if {$count < 4} {
        error "polygon with $count points"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x1 [lindex $points [expr {2*$i}]]
        set y1 [lindex $points [expr {2*$i + 1}]]
        set x2 [lindex $points [expr {2*$j}]]
        set y2 [lindex $points [expr {2*$j + 1}]]
        if {$x1 != $x2 && $y1 != $y2} {
            error "non-Manhattan edge from ($x1, $y1) to ($x2, $y2)"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -real -unique $ys]
    set rectangles {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend crossings $x
            }
        }
        set crossings [lsort -real $crossings]
        foreach {left right} $crossings {
            if {$right > $left} {
                lappend rectangles [list $left $low $right $high]
            }
        }
    }
    return $rectangles
}

proc layout_rules::path_rectangles {element points} {
    set half [expr {[dict get $element width] / 2.0}]
    switch -- [dict get $element pathtype] {
        0 {set first_extension 0; set last_extension 0}
        2 {set first_extension $half; set last_extension $half}
        4 {set first_extension [dict get $element begin]; set last_extension [dict get $element end]}
        default {error "path type [dict get $element pathtype]"}
    }
    set count [expr {[llength $points] / 2}]
    set rectangles {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2*$i}] [expr {2*$i + 3}]] x1 y1 x2 y2
        set start [expr {$i > 0 ? $half : $first_extension}]
        set end [expr {$i < $count - 2 ? $half : $last_extension}]
        if {$y1 == $y2} {
            if {$x2 < $x1} {
                lassign [list $x2 $x1 $end $start] x1 x2 start end
            }
            lappend rectangles [list [expr {$x1 - $start}] [expr {$y1 - $half}] \
                [expr {$x2 + $end}] [expr {$y1 + $half}]]
        } elseif {$x1 == $x2} {
            if {$y2 < $y1} {
                lassign [list $y2 $y1 $end $start] y1 y2 start end
            }
            lappend rectangles [list [expr {$x1 - $half}] [expr {$y1 - $start}] \
                [expr {$x1 + $half}] [expr {$y2 + $end}]]
        } else {
            error "non-Manhattan path segment"
        }
    }
    return $rectangles
}

# Appends the rectangles of every wanted layer in cell, placed by transform,
# to the array named by shapes_name (key "layer datatype").
proc layout_rules::flatten {gds cell transform shapes_name wanted {depth 0}} {
    upvar 1 $shapes_name shapes
    if {$depth > 64} {
        error "cells placed more than 64 deep under $cell"
    }
    foreach element [dict get $gds cells $cell] {
        set kind [dict get $element kind]
        set xy [dict get $element xy]
        if {$kind in {10 11}} {
            set child [dict get $element name]
            if {$kind == 10} {
                lassign $xy x y
                set inner [placement $element $x $y]
                uplevel 1 [list layout_rules::flatten $gds $child [compose $transform $inner] $shapes_name $wanted [expr {$depth + 1}]]
            } else {
                lassign [dict get $element colrow] columns rows
                lassign $xy x0 y0 xc yc xr yr
                set column_step [list [expr {($xc - $x0) / double($columns)}] [expr {($yc - $y0) / double($columns)}]]
                set row_step [list [expr {($xr - $x0) / double($rows)}] [expr {($yr - $y0) / double($rows)}]]
                for {set column 0} {$column < $columns} {incr column} {
                    for {set row 0} {$row < $rows} {incr row} {
                        set x [expr {$x0 + $column * [lindex $column_step 0] + $row * [lindex $row_step 0]}]
                        set y [expr {$y0 + $column * [lindex $column_step 1] + $row * [lindex $row_step 1]}]
                        set inner [placement $element $x $y]
                        uplevel 1 [list layout_rules::flatten $gds $child [compose $transform $inner] $shapes_name $wanted [expr {$depth + 1}]]
                    }
                }
            }
            continue
        }
        set key [list [dict get $element layer] [dict get $element datatype]]
        if {$key ni $wanted} {
            continue
        }
        set points [apply $transform $xy]
        if {[catch {
            if {$kind == 9} {
                set rectangles [path_rectangles $element $points]
            } else {
                set rectangles [polygon_rectangles $points]
            }
        } message]} {
            error "layer [join $key /] in $cell: $message"
        }
        foreach rectangle $rectangles {
            lappend shapes($key) $rectangle
        }
    }
}

# REGIONS
# A region is a list of rectangles {x1 y1 x2 y2}. Booleans work slab by slab
# between the sorted y coordinates of both operands.
proc layout_rules::merge_intervals {intervals} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

# Both lists must be merged (sorted and disjoint).
proc layout_rules::combine_intervals {first second operation} {
    set points {}
    foreach interval [concat $first $second] {
        lappend points {*}$interval
    }
    set points [lsort -real -unique $points]
    set first_count [llength $first]
    set second_count [llength $second]
    set i 0
    set j 0
    set result {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        while {$i < $first_count && [lindex $first $i 1] <= $low} {
            incr i
        }
        while {$j < $second_count && [lindex $second $j 1] <= $low} {
            incr j
        }
        set in_first [expr {$i < $first_count && [lindex $first $i 0] <= $low}]
        set in_second [expr {$j < $second_count && [lindex $second $j 0] <= $low}]
        switch -- $operation {
            or {set inside [expr {$in_first || $in_second}]}
            and {set inside [expr {$in_first && $in_second}]}
            not {set inside [expr {$in_first && !$in_second}]}
        }
        if {$inside} {
            if {[llength $result] && [lindex $result end 1] == $low} {
                lset result end 1 $high
            } else {
                lappend result [list $low $high]
            }
        }
    }
    return $result
}

proc layout_rules::breaks {regions} {
    set ys {}
    foreach region $regions {
        foreach rectangle $region {
            lappend ys [lindex $rectangle 1] [lindex $rectangle 3]
        }
    }
    return [lsort -real -unique $ys]
}

# Merged intervals of a region in each slab between the given y coordinates.
proc layout_rules::slab_intervals {region ys} {
    set count [expr {max([llength $ys] - 1, 0)}]
    for {set slab 0} {$slab < $count} {incr slab} {
        set pieces($slab) {}
    }
    foreach rectangle $region {
        lassign $rectangle x1 y1 x2 y2
        set first [lsearch -exact -real -sorted $ys $y1]
        set last [lsearch -exact -real -sorted $ys $y2]
        for {set slab $first} {$slab < $last} {incr slab} {
            lappend pieces($slab) [list $x1 $x2]
        }
    }
    set merged {}
    for {set slab 0} {$slab < $count} {incr slab} {
        lappend merged [merge_intervals $pieces($slab)]
    }
    return $merged
}

# Rectangles that carry the same interval through adjacent slabs are joined.
proc layout_rules::slab_rectangles {ys slabs} {
    set result {}
    set open {}
    set slab 0
    foreach intervals $slabs {
        set low [lindex $ys $slab]
        set continued {}
        foreach interval $intervals {
            if {[dict exists $open $interval]} {
                dict set continued $interval [dict get $open $interval]
                dict unset open $interval
            } else {
                dict set continued $interval $low
            }
        }
        dict for {interval bottom} $open {
            lappend result [list [lindex $interval 0] $bottom [lindex $interval 1] $low]
        }
        set open $continued
        incr slab
    }
    dict for {interval bottom} $open {
        lappend result [list [lindex $interval 0] $bottom [lindex $interval 1] [lindex $ys end]]
    }
    return $result
}

proc layout_rules::boolean {first second operation} {
    set ys [breaks [list $first $second]]
    set first_slabs [slab_intervals $first $ys]
    set second_slabs [slab_intervals $second $ys]
    set slabs {}
    foreach first_intervals $first_slabs second_intervals $second_slabs {
        lappend slabs [combine_intervals $first_intervals $second_intervals $operation]
    }
    return [slab_rectangles $ys $slabs]
}

proc layout_rules::merged {region} {
    set ys [breaks [list $region]]
    return [slab_rectangles $ys [slab_intervals $region $ys]]
}

proc layout_rules::bounding_box {region} {
    if {![llength $region]} {
        return {}
    }
    lassign [lindex $region 0] left bottom right top
    foreach rectangle $region {
        lassign $rectangle x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

proc layout_rules::transposed {region} {
    set result {}
    foreach rectangle $region {
        lassign $rectangle x1 y1 x2 y2
        lappend result [list $y1 $x1 $y2 $x2]
    }
    return $result
}

# Moves every left and right boundary outward by distance, or inward where
# distance is negative. Intervals no wider than twice an inward distance go.
proc layout_rules::shifted {region distance} {
    set ys [breaks [list $region]]
    set slabs {}
    foreach intervals [slab_intervals $region $ys] {
        set moved {}
        foreach interval $intervals {
            lassign $interval low high
            set low [expr {$low - $distance}]
            set high [expr {$high + $distance}]
            if {$high > $low} {
                lappend moved [list $low $high]
            }
        }
        if {$distance > 0} {
            set moved [merge_intervals $moved]
        }
        lappend slabs $moved
    }
    return [slab_rectangles $ys $slabs]
}

# Sized by a square in both directions, one axis after the other.
proc layout_rules::sized {region distance} {
    return [transposed [shifted [transposed [shifted $region $distance]] $distance]]
}

# Sized down and up again by half the width, as the kit's deck does, which
# keeps the parts of a line wider than the width.
proc layout_rules::wide_parts {region width} {
    set half [expr {$width / 2.0}]
    return [sized [sized $region -$half] $half]
}

# Boundary edges of a region as {position low high side}: the vertical ones
# under 0 and the horizontal ones under 1 of the returned dict. Side is -1
# where the region lies right of or above the edge, 1 where it lies left or below.
proc layout_rules::edges {region} {
    set ys [breaks [list $region]]
    set slabs [slab_intervals $region $ys]
    set vertical {}
    set horizontal {}
    set open {}
    set previous {}
    set slab 0
    foreach intervals [concat $slabs [list {}]] {
        set y [lindex $ys $slab]

        # Horizontal edges where this slab and the one below differ
        foreach interval [combine_intervals $intervals $previous not] {
            lappend horizontal [list $y {*}$interval -1]
        }
        foreach interval [combine_intervals $previous $intervals not] {
            lappend horizontal [list $y {*}$interval 1]
        }

        # Vertical edges run on while the same x bounds the next slab
        set continued {}
        foreach interval $intervals {
            foreach key [list [list [lindex $interval 0] -1] [list [lindex $interval 1] 1]] {
                if {[dict exists $open $key]} {
                    dict set continued $key [dict get $open $key]
                    dict unset open $key
                } else {
                    dict set continued $key $y
                }
            }
        }
        dict for {key bottom} $open {
            lassign $key x side
            lappend vertical [list $x $bottom $y $side]
        }
        set open $continued
        set previous $intervals
        incr slab
    }
    return [dict create 0 $vertical 1 $horizontal]
}

# Pairs of a wide part's edge and a facing edge of the layer closer than
# space over a common run longer than run. The layer's edges are sorted by
# position for each side, so each wide edge looks only at its neighbours.
proc layout_rules::separation {region wide space run} {
    set pairs {}
    set region_edges [edges $region]
    set wide_edges [edges $wide]
    foreach swap {0 1} {
        set by_side {-1 {} 1 {}}
        foreach edge [lsort -real -index 0 [dict get $region_edges $swap]] {
            dict lappend by_side [lindex $edge 3] $edge
        }
        foreach wide_edge [dict get $wide_edges $swap] {
            lassign $wide_edge position low high side
            set facing [dict get $by_side [expr {-$side}]]
            if {$side > 0} {
                set index [lsearch -bisect -real -index 0 $facing $position]
                incr index
                set step 1
            } else {
                set index [lsearch -bisect -real -index 0 $facing [expr {$position - 1e-9}]]
                set step -1
            }
            for {} {$index >= 0 && $index < [llength $facing]} {incr index $step} {
                lassign [lindex $facing $index] other other_low other_high
                set gap [expr {($other - $position) * $side}]
                if {$gap >= $space} {
                    break
                }
                if {$gap <= 0} {
                    continue
                }
                set common_low [expr {max($low, $other_low)}]
                set common_high [expr {min($high, $other_high)}]
                if {$common_high - $common_low <= $run} {
                    continue
                }
                set key [list $swap {*}[lmap value [list [expr {min($position, $other)}] \
                    [expr {max($position, $other)}] $common_low $common_high] {format %.1f $value}]]
                dict set pairs $key 1
            }
        }
    }
    return [dict keys $pairs]
}

# LATCH-UP
proc layout_rules::distance {x y rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# Returns a point of the rectangle farther than limit from every tie, or an
# empty list. A piece lies within reach of one tie where all four of its
# corners do, since the distance to a rectangle is convex. Pieces below
# resolution are taken as reached.
proc layout_rules::far_point {rectangle ties limit resolution} {
    lassign $rectangle x1 y1 x2 y2
    set reach [expr {$limit + hypot($x2 - $x1, $y2 - $y1)}]
    set near {}
    foreach tie $ties {
        if {[distance $x1 $y1 $tie] <= $reach} {
            lappend near $tie
        }
    }
    foreach tie $near {
        set covered 1
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            if {[distance $x $y $tie] > $limit} {
                set covered 0
                break
            }
        }
        if {$covered} {
            return {}
        }
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set reached 0
    foreach tie $near {
        if {[distance $xm $ym $tie] <= $limit} {
            set reached 1
            break
        }
    }
    if {!$reached} {
        return [list $xm $ym]
    }
    if {max($x2 - $x1, $y2 - $y1) < $resolution} {
        return {}
    }
    if {$x2 - $x1 >= $y2 - $y1} {
        set halves [list [list $x1 $y1 $xm $y2] [list $xm $y1 $x2 $y2]]
    } else {
        set halves [list [list $x1 $y1 $x2 $ym] [list $x1 $ym $x2 $y2]]
    }
    foreach half $halves {
        set point [far_point $half $near $limit $resolution]
        if {[llength $point]} {
            return $point
        }
    }
    return {}
}

# Groups of rectangles that touch or overlap, found by a sweep in x.
proc layout_rules::components {region} {
    set region [lsort -real -index 0 $region]
    set count [llength $region]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $region $i] a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $region $j] c1 d1 c2 d2
            if {$c1 > $a2} {
                break
            }
            if {$b1 <= $d2 && $d1 <= $b2} {
                set root_i $i
                while {$parent($root_i) != $root_i} {set root_i $parent($root_i)}
                set root_j $j
                while {$parent($root_j) != $root_j} {set root_j $parent($root_j)}
                set parent($root_i) $root_j
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} {set root $parent($root)}
        dict lappend groups $root [lindex $region $i]
    }
    return [dict values $groups]
}

# CHECKS
# Returns a dict with lub_violations, wide_spacing_violations and details,
# one line for each violation, in um.
proc layout_rules::check_cell {gds cell} {
    variable layers
    variable wide_rules
    variable tie_distance
    set units [dict get $gds units]

    set wanted [dict values $layers]
    array set shapes {}
    flatten $gds $cell {1 0 0 1 0 0} shapes $wanted
    dict for {name key} $layers {
        set region($name) {}
        if {[info exists shapes($key)]} {
            set region($name) [merged $shapes($key)]
        }
    }

    set details {}

    # LU.b
    set everything {}
    foreach name [array names region] {
        lappend everything {*}$region($name)
    }
    set extent {}
    if {[llength $everything]} {
        set extent [list [bounding_box $everything]]
    }
    set pwell [boolean [boolean $extent $region(pwell_block) not] $region(nwell) not]
    set nplus [boolean $region(activ) [boolean $region(psd) $region(nsd_block) or] not]
    set ties [boolean [boolean $region(activ) $region(psd) and] $pwell and]
    set nplus_outside [boolean $nplus $pwell and]
    set limit [expr {$tie_distance / $units}]
    set resolution [expr {0.01 / $units}]

    # Ties are sorted into squares of the limit's size, so that each N+
    # rectangle meets only the ties of the squares around it.
    array set bucket {}
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        for {set i [expr {int(floor($x1 / $limit))}]} {$i <= int(floor($x2 / $limit))} {incr i} {
            for {set j [expr {int(floor($y1 / $limit))}]} {$j <= int(floor($y2 / $limit))} {incr j} {
                lappend bucket($i,$j) $tie
            }
        }
    }
    set lub 0
    foreach area [components $nplus_outside] {
        foreach rectangle $area {
            lassign $rectangle x1 y1 x2 y2
            set nearby {}
            for {set i [expr {int(floor($x1 / $limit)) - 1}]} {$i <= int(floor($x2 / $limit)) + 1} {incr i} {
                for {set j [expr {int(floor($y1 / $limit)) - 1}]} {$j <= int(floor($y2 / $limit)) + 1} {incr j} {
                    if {[info exists bucket($i,$j)]} {
                        foreach tie $bucket($i,$j) {
                            dict set nearby $tie 1
                        }
                    }
                }
            }
            set point [far_point $rectangle [dict keys $nearby] $limit $resolution]
            if {[llength $point]} {
                incr lub
                lassign $point x y
                lappend details [format "LU.b: N+ at (%.3f, %.3f) is more than %g um from a substrate tie" \
                    [expr {$x * $units}] [expr {$y * $units}] $tie_distance]
                break
            }
        }
    }

    # WIDE-LINE SPACING
    set wide_count 0
    foreach {rule names width space run} $wide_rules {
        foreach name $names {
            if {![llength $region($name)]} {
                continue
            }
            set lines $region($name)
            if {$name eq "topmetal2"} {
                set lines [boolean $lines $region(ind) not]
            }
            set wide [wide_parts $lines [expr {$width / $units}]]
            foreach pair [separation $region($name) $wide [expr {$space / $units}] [expr {$run / $units}]] {
                incr wide_count
                lassign $pair swap from to low high
                set gap [expr {($to - $from) * $units}]
                if {$swap} {
                    set where [format "x %.3f to %.3f, y %.3f" [expr {$low * $units}] [expr {$high * $units}] [expr {$from * $units}]]
                } else {
                    set where [format "y %.3f to %.3f, x %.3f" [expr {$low * $units}] [expr {$high * $units}] [expr {$from * $units}]]
                }
                lappend details [format "%s: %s space %.3f um beside a line wider than %g um (%s)" \
                    $rule $name $gap $width $where]
            }
        }
    }

    return [dict create lub_violations $lub wide_spacing_violations $wide_count details $details]
}

# MAIN
proc layout_rules::main {paths} {
    if {![llength $paths]} {
        puts stderr "usage: tclsh scripts/layout_rules.tcl LAYOUT.gds ..."
        return 2
    }
    set status 0
    foreach path $paths {
        if {[catch {
            set gds [read_gds $path]
            set results {}
            foreach cell [dict get $gds top] {
                lappend results $cell [check_cell $gds $cell]
            }
        } message]} {
            puts stderr "layout_rules: $message"
            set status 1
            continue
        }
        foreach {cell result} $results {
            foreach line [dict get $result details] {
                puts "$cell $line"
            }
            foreach figure {lub_violations wide_spacing_violations} {
                set value [dict get $result $figure]
                puts "$cell.$figure = $value"
                if {$value > 0} {
                    set status 1
                }
            }
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [layout_rules::main $argv]
}
