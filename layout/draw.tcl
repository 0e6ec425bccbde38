set grid 0.005
set track_pitch 0.6
set track_width 0.3
set drop_space 0.42
set well_height 2.5

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# DEVICES

# Place a generated device with its lower left corner at (x, y) and record
# the centre of every source, drain and gate contact in ::pins.
proc device {name model x y args} {
    set key [list $model {*}$args]
    if {![info exists ::made($key)]} {
        set cell [magic::gencell_makecell sg13g2::$model {*}$args]
        load $cell
        select top cell
        set low [box values]
        select area labels
        set ::made($key) [list $cell $low [setlabel text] [setlabel box]]
        load $::top
    }
    lassign $::made($key) cell low texts boxes
    box [snap $x] [snap $y] [snap $x] [snap $y]
    if {[catch {getcell $cell} placed] || $placed eq ""} {
        error "$name: $cell was not placed"
    }
    identify $name
    set dx [expr {$x - [lindex $low 0]}]
    set dy [expr {$y - [lindex $low 1]}]
    foreach text $texts where $boxes {
        set ::pins($name.$text) [list [snap [expr {[lindex $where 0] + $dx}]] [snap [expr {[lindex $where 1] + $dy}]]]
    }
    return [snap [expr {[lindex $low 2] + $dx}]]
}

# A multi-finger device alternates drain and source contacts, and the
# generator labels all but the last one, so that one is found from the pitch.
proc fingers {name count} {
    set first [lindex $::pins($name.D0) 0]
    set pitch [expr {[lindex $::pins($name.S1) 0] - $first}]
    set y [lindex $::pins($name.D0) 1]
    for {set index 0} {$index <= $count} {incr index} {
        set ::pins($name.[expr {$index % 2 ? "S" : "D"}]$index) [list [snap [expr {$first + $index * $pitch}]] $y]
    }
}

# TRACKS AND DROPS
# Every terminal is taken down to a horizontal Metal2 track of its net by a
# straight Metal3 drop, so drops of one channel must never share an x.

# Channel tracks are listed from the top down, starting just under y_top.
proc channel {name y_top nets} {
    set index 0
    foreach net $nets {
        set ::track($name.$net) [snap [expr {$y_top - $index * $::track_pitch}]]
        set ::span($name.$net) {}
        incr index
    }
    set ::drops($name) {}
}

# Via2 with Metal2 and Metal3 landing, extended along y on Metal3.
proc via2_at {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Drop from a point on Metal2 to the track of net in channel. The landing at
# the start runs on (down or up) far enough to meet the Metal2 minimum area.
proc drop {channel net x y {landing down}} {
    set y_track $::track($channel.$net)
    via2_at $x $y
    if {$landing eq "down"} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.62}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.62}]
    }
    via2_at $x $y_track
    set low [expr {min($y, $y_track) - 0.15}]
    set high [expr {max($y, $y_track) + 0.15}]
    rect metal3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    lappend ::span($channel.$net) $x
    lappend ::drops($channel) [list $x $net]
}

proc pin {channel net name} {
    lassign $::pins($name) x y
    drop $channel $net $x $y
}

# Draw each track over the span of its drops, and refuse drops that sit
# closer than the Metal3 pitch.
proc tracks {channel {label_nets {}}} {
    set previous {}
    foreach item [lsort -real -index 0 $::drops($channel)] {
        lassign $item x net
        if {$previous ne "" && $x - [lindex $previous 0] < $::drop_space} {
            error "$channel: drops for $net and [lindex $previous 1] at $x are too close"
        }
        set previous $item
    }
    foreach key [array names ::track $channel.*] {
        set net [lindex [split $key .] end]
        if {[llength $::span($key)] == 0} continue
        set y $::track($key)
        set left [expr {[tcl::mathfunc::min {*}$::span($key)] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$::span($key)] + 0.3}]
        rect metal2 $left [expr {$y - $::track_width / 2}] $right [expr {$y + $::track_width / 2}]
        if {$net in $label_nets} {
            box [snap $left] [snap [expr {$y - 0.15}]] [snap [expr {$left + 0.3}]] [snap [expr {$y + 0.15}]]
            label $net c metal2
            port make
        }
    }
}

# ROWS

# Place a row of transistors from x, each {name model w l fingers drain gate
# source}, and drop every contact into channel. The generator's own via on a
# gate contact sits too close to the source and drain contacts, so each gate
# is led up on Metal1 to a via of its own above the device. Gates shorter than
# 0.3 um are also moved to the left there, clear of the source drop. Source
# and drain pads are stretched down to the Metal1 minimum area. On fingers
# narrower than 0.16 um the generator puts the gate contact too close to the
# widened source and drain contacts, so it is moved out further.
proc row {channel x y devices {gap 1.0}} {
    foreach item $devices {
        lassign $item name model w l count drain gate source
        set finger [expr {$w / $count}]
        set options [list w $finger l $l nf $count topc 1 botc 0 viagate 0]
        if {$finger < 0.16} {
            lappend options gate_to_polycont 0.34
        }
        set x [expr {[device $name $model $x $y {*}$options] + $gap}]
        if {$count == 1} {
            set contacts [list D $drain S $source G $gate]
        } else {
            fingers $name $count
            set contacts {}
            for {set index 0} {$index <= $count} {incr index} {
                lappend contacts [expr {$index % 2 ? "S" : "D"}]$index [expr {$index % 2 ? $source : $drain}]
                if {$index < $count} {
                    lappend contacts G$index $gate
                }
            }
        }
        foreach {contact net} $contacts {
            if {[string index $contact 0] ne "G"} {
                lassign $::pins($name.$contact) xc yc
                rect metal1 [expr {$xc - 0.15}] [expr {$yc - 0.35}] [expr {$xc + 0.15}] [expr {$yc + 0.1}]
                pin $channel $net $name.$contact
                continue
            }
            lassign $::pins($name.$contact) xg yg
            set xv [expr {$l < 0.3 ? $xg - 0.75 : $xg}]
            set yv [expr {$yg + 0.6}]
            rect metal1 [expr {$xg - 0.13}] $yg [expr {$xg + 0.13}] [expr {$yv + 0.15}]
            rect metal1 [expr {$xv - 0.13}] [expr {$yv - 0.15}] [expr {$xg + 0.13}] [expr {$yv + 0.15}]
            rect via1 [expr {$xv - 0.1}] [expr {$yv - 0.1}] [expr {$xv + 0.1}] [expr {$yv + 0.1}]
            drop $channel $net $xv $yv up
        }
    }
    return $x
}

# Join the tracks of net in two channels by a Metal3 riser at x.
proc riser {net x channels} {
    set ys {}
    foreach channel $channels {
        set y $::track($channel.$net)
        via2_at $x $y
        lappend ys $y
        lappend ::span($channel.$net) $x
        lappend ::drops($channel) [list $x $net]
    }
    rect metal3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# MIM CAPACITORS

# Place a cap_cmim with its lower left corner at (x, y). The bottom plate
# (Metal5) is led out through a tab under the plate at x_bottom, and the top
# plate (TopMetal1) by a strip at x_top that lands on Metal5 clear of the
# plate. Both then step down to Metal3 and drop into channel.
proc mim {name w l x y channel top_net x_top bottom_net x_bottom} {
    set right [device $name cap_cmim $x $y w $w l $l]
    set foot [expr {$y - 3.0}]

    rect metal5 [expr {$x_bottom - 1.0}] [expr {$foot - 0.5}] [expr {$x_bottom + 1.0}] [expr {$y + 0.6}]
    descend $channel $bottom_net $x_bottom $foot

    rect metal6 [expr {$x_top - 0.82}] [expr {$foot - 0.82}] [expr {$x_top + 0.82}] [expr {$y + 1.5}]
    rect via5 [expr {$x_top - 0.31}] [expr {$foot - 0.31}] [expr {$x_top + 0.31}] [expr {$foot + 0.31}]
    rect metal5 [expr {$x_top - 0.5}] [expr {$foot - 0.5}] [expr {$x_top + 0.5}] [expr {$foot + 0.5}]
    descend $channel $top_net $x_top $foot
    return $right
}

# Via4 and Via3 from Metal5 to Metal3, then a drop.
proc descend {channel net x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    drop $channel $net $x $y
}

# TAPS

# Substrate tie strip (P+) or well tie strip (N+) on Metal1.
proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    } else {
        rect nsd $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
    rect metal1 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
}

# Via1 from a tap strip straight down on Metal2 to the first track of
# channel, which must be the strip's own supply.
proc strap {channel net x y} {
    set y_track $::track($channel.$net)
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.15}] $y_track [expr {$x + 0.15}] [expr {$y + 0.15}]
    lappend ::span($channel.$net) $x
}

# An N-well over a group of PMOS placed by row, with its own N+ tie strip
# under the devices, tied to net in channel.
proc well {channel net x y devices} {
    set x_end [row $channel [expr {$x + 1.5}] [expr {$y + 1.0}] $devices]
    tap_strip n [expr {$x + 0.5}] $y [expr {$x_end - 0.5}] [expr {$y + 0.6}]
    rect nwell $x [expr {$y - 0.4}] $x_end [expr {$y + 1.0 + $::well_height}]
    tie $channel $net [expr {$x + 1.0}] [expr {$y + 0.3}]
    return $x_end
}

# A tie from a tap strip to any track of its channel. Its landing runs up
# over the strip, clear of the first track.
proc tie {channel net x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    drop $channel $net $x $y up
}

