#!/usr/bin/env tclsh
# Draws the datasheet's curves from run folders as PNG, through ImageMagick.
#
#   tclsh scripts/plot.tcl envelope MODEL_FOLDER OUT.png
#   tclsh scripts/plot.tcl rn OUT.png CORNER=MODEL_FOLDER ...
#   tclsh scripts/plot.tcl ramp DAL_FOLDER OUT.png TITLE

namespace eval plot {
    variable width 640
    variable height 400
    variable left 80
    variable right 20
    variable top 40
    variable bottom 60
    variable colours {#1f5fa8 #c0392b #2e8b57 #8e44ad}
}

proc plot::fail {message} {
    error "plot: $message"
}

# DATA
# Whitespace columns of numbers; a line with a word in it is an error.
proc plot::read_columns {path} {
    if {![file exists $path]} {plot::fail "$path is missing"}
    set handle [open $path]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        foreach word $words {
            if {![string is double -strict $word]} {
                close $handle
                plot::fail "$path line $number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    close $handle
    if {[llength $rows] < 2} {plot::fail "$path holds no data"}
    return $rows
}

# AXES
proc plot::nice_step {span} {
    set raw [expr {double($span) / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} {return [expr {$factor * $power}]}
    }
}

proc plot::scale {value low high from to logarithmic} {
    if {$logarithmic} {
        set value [expr {log10($value)}]
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
    }
    return [expr {$from + double($value - $low) / ($high - $low) * ($to - $from)}]
}

proc plot::label {value} {
    if {abs($value) < 1e-12} {return 0}
    set text [format %.6g $value]
    if {[string first . $text] >= 0 && [string first e $text] < 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Returns the ImageMagick drawing of a chart: series is a list of {name points}, points {x y ...}.
proc plot::chart {title xlabel ylabel series {logarithmic 0}} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable colours
    set xs {}
    set ys {}
    foreach {name points} $series {
        foreach {x y} $points {
            if {$logarithmic && $y <= 0} continue
            lappend xs $x
            lappend ys $y
        }
    }
    if {![llength $xs]} {plot::fail "no points to draw in '$title'"}
    set xlow [tcl::mathfunc::min {*}$xs]
    set xhigh [tcl::mathfunc::max {*}$xs]
    set ylow [tcl::mathfunc::min {*}$ys]
    set yhigh [tcl::mathfunc::max {*}$ys]
    if {$xhigh == $xlow} {set xhigh [expr {$xlow + 1}]}
    if {$logarithmic} {
        set ylow [expr {10.0 ** floor(log10($ylow))}]
        set yhigh [expr {10.0 ** ceil(log10($yhigh))}]
    } else {
        if {$yhigh == $ylow} {set yhigh [expr {$ylow + 1}]}
        set step [plot::nice_step [expr {$yhigh - $ylow}]]
        set ylow [expr {floor($ylow / $step) * $step}]
        set yhigh [expr {ceil($yhigh / $step) * $step}]
    }
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 [expr {$height - $bottom}]
    set y1 $top

    set font [plot::font]
    set text "push graphic-context\nfill black stroke none font '$font' font-size 12 text-anchor middle\n"
    set draw "stroke-antialias 1\n"
    append text "font-size 14\ntext [expr {$width / 2}],22 '$title'\nfont-size 12\n"

    # grid and ticks
    set step [plot::nice_step [expr {$xhigh - $xlow}]]
    for {set x [expr {ceil($xlow / $step) * $step}]} {$x <= $xhigh + $step * 1e-6} {set x [expr {$x + $step}]} {
        set px [plot::scale $x $xlow $xhigh $x0 $x1 0]
        append draw "push graphic-context\nstroke '#dddddd' line $px,$y0 $px,$y1\npop graphic-context\n"
        append text "text $px,[expr {$y0 + 16}] '[plot::label $x]'\n"
    }
    set ticks {}
    if {$logarithmic} {
        for {set decade [expr {round(log10($ylow))}]} {$decade <= round(log10($yhigh))} {incr decade} {
            lappend ticks [expr {10.0 ** $decade}]
        }
    } else {
        set step [plot::nice_step [expr {$yhigh - $ylow}]]
        for {set y $ylow} {$y <= $yhigh + $step * 1e-6} {set y [expr {$y + $step}]} {lappend ticks $y}
    }
    append text "text-anchor end\n"
    foreach y $ticks {
        set py [plot::scale $y $ylow $yhigh $y0 $y1 $logarithmic]
        append draw "push graphic-context\nstroke '#dddddd' line $x0,$py $x1,$py\npop graphic-context\n"
        if {$logarithmic} {
            set label [format %.0e $y]
        } else {
            set label [plot::label $y]
        }
        append text "text [expr {$x0 - 6}],[expr {$py + 4}] '$label'\n"
    }
    append draw "push graphic-context\nstroke black fill none rectangle $x0,$y1 $x1,$y0\npop graphic-context\n"
    append text "text-anchor middle\ntext [expr {($x0 + $x1) / 2}],[expr {$height - 18}] '$xlabel'\n"
    append text "push graphic-context\ntranslate 22,[expr {($y0 + $y1) / 2}] rotate -90\ntext 0,0 '$ylabel'\npop graphic-context\n"

    # series
    set index 0
    append text "text-anchor start\n"
    foreach {name points} $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set path {}
        foreach {x y} $points {
            if {$logarithmic && $y <= 0} continue
            lappend path "[format %.1f [plot::scale $x $xlow $xhigh $x0 $x1 0]],[format %.1f [plot::scale $y $ylow $yhigh $y0 $y1 $logarithmic]]"
        }
        if {[llength $path] < 2} {plot::fail "series '$name' has fewer than two points"}
        append draw "push graphic-context\nstroke '$colour' fill none stroke-width 1.5\npolyline [join $path { }]\npop graphic-context\n"
        set ly [expr {$y1 + 16 + 16 * $index}]
        append draw "push graphic-context\nstroke '$colour' stroke-width 2 line [expr {$x0 + 10}],[expr {$ly - 4}] [expr {$x0 + 30}],[expr {$ly - 4}]\npop graphic-context\n"
        append text "text [expr {$x0 + 36}],$ly '$name'\n"
        incr index
    }
    append text "pop graphic-context\n"
    return $draw$text
}

proc plot::font {} {
    foreach path {/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf} {
        if {[file exists $path]} {return $path}
    }
    if {![catch {exec fc-match -f %{file} sans} path] && [file exists $path]} {return $path}
    plot::fail "no sans font found for the labels"
}

proc plot::write {drawing out} {
    variable width
    variable height
    if {[catch {exec magick -size ${width}x$height xc:white -draw $drawing $out} message]} {
        plot::fail "magick could not draw $out: $message"
    }
}

# Keeps about count points of a long series, by stride.
proc plot::thin {points count} {
    set pairs [expr {[llength $points] / 2}]
    set stride [expr {max(1, $pairs / $count)}]
    set result {}
    for {set index 0} {$index < $pairs} {incr index $stride} {
        lappend result [lindex $points [expr {2 * $index}]] [lindex $points [expr {2 * $index + 1}]]
    }
    return $result
}

# CHARTS
proc plot::envelope {folder out} {
    set series {}
    foreach {name file} {"dynamic load" model_dynamic.txt "static 3.7 pF" model_static.txt} {
        set points {}
        foreach row [plot::read_columns [file join $folder $file]] {
            lappend points [expr {[lindex $row 0] * 1e3}] [expr {[lindex $row 1] * 1e6}]
        }
        lappend series $name [plot::thin $points 600]
    }
    plot::write [plot::chart "Motional current envelope from enable (model)" "time (ms)" "amplitude (uA)" $series 1] $out
}

# The small-signal |R_N| of each load, from the lowest drive of the model's table.
# Lines "row CLOSED DRIVE RESISTANCE ..." give {closed kohm ...} at each load's lowest drive.
proc plot::lowest_drive {text} {
    set lowest {}
    foreach line [split $text \n] {
        if {![string match row* $line]} continue
        if {![regexp {^row\s+(\d+)\s+(\S+)\s+(\S+)} $line -> closed drive resistance]
            || ![string is double -strict $drive] || ![string is double -strict $resistance]} {
            plot::fail "garbled table line '$line'"
        }
        if {![dict exists $lowest $closed] || $drive < [lindex [dict get $lowest $closed] 0]} {
            dict set lowest $closed [list $drive $resistance]
        }
    }
    if {[dict size $lowest] < 2} {plot::fail "the table holds fewer than two loads"}
    set points {}
    foreach closed [lsort -integer [dict keys $lowest]] {
        lappend points $closed [expr {[lindex [dict get $lowest $closed] 1] / 1e3}]
    }
    return $points
}

proc plot::rn {out args} {
    set series {}
    foreach argument $args {
        lassign [split $argument =] corner folder
        set path [file join $folder model_table.txt]
        if {![file exists $path]} {plot::fail "$path is missing"}
        set handle [open $path]
        set text [read $handle]
        close $handle
        lappend series $corner [plot::lowest_drive $text]
    }
    plot::write [plot::chart "|R_N| at the lowest drive against load (schematic)" "branches closed" "|R_N| (kohm)" $series] $out
}

proc plot::ramp {folder out title} {
    set xin {}
    set clock {}
    foreach row [plot::read_columns [file join $folder dal_wave.txt]] {
        set time [expr {[lindex $row 0] * 1e3}]
        lappend xin $time [lindex $row 1]
        lappend clock $time [lindex $row 3]
    }
    set series [list XIN [plot::thin $xin 1500] CLK [plot::thin $clock 1500]]
    plot::write [plot::chart $title "time (ms)" "V" $series] $out
}

if {[info script] eq $::argv0} {
    set command [lindex $argv 0]
    if {$command ni {envelope rn ramp}} {
        puts stderr "plot: unknown chart '$command'"
        exit 1
    }
    if {[catch {plot::$command {*}[lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
