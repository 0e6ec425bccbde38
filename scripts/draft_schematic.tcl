# Drafting aid: place the devices of an existing leaf schematic by name, join
# their pins with wires given as pin references or points, and write the .sch.
# usage: tclsh scripts/draft_schematic.tcl OLD.sch xschem/draft/CELL.tcl NEW.sch

lassign $argv old_path draft_path new_path

# PIN OFFSETS (rotation 0, from the kit and xschem .sym files)
set pins(sg13g2_pr/sg13_lv_nmos.sym) {D {20 -30} G {-20 0} S {20 30} B {20 0}}
set pins(sg13g2_pr/sg13_lv_pmos.sym) {S {20 -30} G {-20 0} D {20 30} B {20 0}}
set pins(sg13g2_pr/sg13_hv_nmos.sym) {D {20 -30} G {-20 0} S {20 30} B {20 0}}
set pins(sg13g2_pr/sg13_hv_pmos.sym) {S {20 -30} G {-20 0} D {20 30} B {20 0}}
set pins(sg13g2_pr/cap_cmim.sym) {t {0 -30} b {0 30}}
set pins(sg13g2_pr/rppd.sym) {t {0 -30} b {0 30}}
set pins(capa.sym) {t {0 -30} b {0 30}}

# OLD FILE
# Devices keep their symbol and attributes; each device owns the T lines that
# follow it, header T lines and port instances are kept apart.
set devices {}
set header_text {}
set ports {}
set owner {}
set comments {}
set handle [open $old_path]
foreach line [split [read $handle] \n] {
    if {[regexp {^C \{([^\}]+)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> symbol x y rot flip attrs]} {
        regexp {name=(\S+)} $attrs -> name
        if {$symbol in {ipin.sym opin.sym iopin.sym}} {
            regexp {lab=(\S+)} $attrs -> label
            dict set ports $label [list $symbol $attrs]
            set owner {}
        } elseif {$symbol eq "lab_pin.sym"} {
            continue
        } else {
            dict set devices $name [list $symbol $attrs]
            set owner $name
        }
    } elseif {[regexp {^T \{(.*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> text x y rot flip sx sy attrs]} {
        if {$owner eq ""} {
            lappend header_text $line
        } else {
            dict lappend comments $owner [list $text $sx $sy]
        }
    }
}
close $handle

# DRAFT STATE
set placed {}
set out_inst {}
set out_wire {}
set out_text {}
set label_index 0
set used_ports {}
set out_ports {}
set out_devices {}
set used_notes {}

proc pin {ref} {
    global placed pins
    if {[llength $ref] == 2 && [string is double -strict [lindex $ref 0]]} {return $ref}
    lassign [split $ref .] name pin
    lassign [dict get $placed $name] symbol x y rot flip
    lassign [dict get $pins($symbol) $pin] px py
    if {$flip} {set px [expr {-$px}]}
    switch $rot {
        0 {set rx $px; set ry $py}
        1 {set rx [expr {-$py}]; set ry $px}
        2 {set rx [expr {-$px}]; set ry [expr {-$py}]}
        3 {set rx $py; set ry [expr {-$px}]}
    }
    return [list [expr {$x + $rx}] [expr {$y + $ry}]]
}

# dev NAME X Y ?ROT FLIP?
proc dev {name x y {rot 0} {flip 0}} {
    global devices placed out_devices
    lassign [dict get $devices $name] symbol attrs
    dict set placed $name [list $symbol $x $y $rot $flip]
    dict set out_devices $name "C \{$symbol\} $x $y $rot $flip \{$attrs\}"
}

# wire P1 P2 ... : a polyline through pin references or {x y} points;
# a point may also be "x=REF" or "y=REF" to take one coordinate of a pin.
proc wire {args} {
    global out_wire
    set points {}
    set previous {}
    foreach item $args {
        if {[regexp {^([xy])@(.+)$} $item -> axis ref]} {
            lassign [pin $ref] px py
            lassign $previous lx ly
            if {$axis eq "x"} {set point [list $px $ly]} else {set point [list $lx $py]}
        } else {
            set point [pin $item]
        }
        lappend points $point
        set previous $point
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x1 y1
        lassign [lindex $points $i] x2 y2
        if {$x1 == $x2 && $y1 == $y2} continue
        lappend out_wire "N $x1 $y1 $x2 $y2 \{\}"
    }
    return [lindex $points end]
}

# rail LABEL REF SIDE : a lab_pin on a pin, its text to the left or right
proc rail {label ref {side right}} {
    global out_inst label_index
    lassign [pin $ref] x y
    set flip [expr {$side eq "right" ? 1 : 0}]
    lappend out_inst "C \{lab_pin.sym\} $x $y 0 $flip \{name=l[incr label_index] sig_type=std_logic lab=$label\}"
}

# name LABEL X Y ?ROT FLIP? : a lab_wire on a wire
proc name {label point {rot 0} {flip 0}} {
    global out_inst label_index
    lassign [pin $point] x y
    lappend out_inst "C \{lab_wire.sym\} $x $y $rot $flip \{name=l[incr label_index] sig_type=std_logic lab=$label\}"
}

# port LABEL X Y ?FLIP?
proc port {label point {flip 0} {rot 0}} {
    global ports out_ports used_ports
    lassign [dict get $ports $label] symbol attrs
    lassign [pin $point] x y
    dict set out_ports $label "C \{$symbol\} $x $y $rot $flip \{$attrs\}"
    lappend used_ports $label
}

# note DEVICE X Y ?WIDTH? : the device's comments, wrapped at WIDTH characters
proc note {name x y {width 60}} {
    global comments out_text used_notes
    set offset 0
    foreach entry [dict get $comments $name] {
        lassign $entry text sx sy
        set lines {}
        set current {}
        foreach word [split $text " "] {
            if {$current ne "" && [string length "$current $word"] > $width} {
                lappend lines $current
                set current $word
            } elseif {$current eq ""} {
                set current $word
            } else {
                append current " $word"
            }
        }
        lappend lines $current
        lappend out_text "T \{[join $lines \n]\} $x [expr {$y + $offset}] 0 0 $sx $sy \{\}"
        set offset [expr {$offset + 16 * [llength $lines]}]
    }
    lappend used_notes $name
}

# header X Y : the page notes, one above the other in their old order down the page
proc header {x y} {
    global header_text out_text
    set notes {}
    foreach line $header_text {
        regexp {^T \{(.*)\} \S+ (\S+) (.*)$} $line -> text old_y rest
        lappend notes [list $old_y $text $rest]
    }
    foreach note [lsort -real -index 0 $notes] {
        lassign $note - text rest
        lappend out_text "T \{$text\} $x $y $rest"
        incr y 40
    }
}


# inverter PMOS NMOS X Y : PMOS at (X, Y), NMOS at (X, Y + 160), gates and
# drains joined, sources to VDD and VSS labels on short stubs, bodies on sources
proc inverter {pmos nmos x y {pitch 160}} {
    dev $pmos $x $y
    dev $nmos $x [expr {$y + $pitch}]
    wire $pmos.G $nmos.G
    wire $pmos.D $nmos.D
    supply $pmos VDD
    supply $nmos VSS
}

# supply MOS LABEL : source on a short stub to a rail label, body tied to source
proc supply {mos label {tie 1}} {
    global placed
    lassign [dict get $placed $mos] symbol x y rot flip
    set nmos [string match *nmos* $symbol]
    lassign [pin $mos.S] sx sy
    set ey [expr {$nmos ? $sy + 20 : $sy - 20}]
    if {$tie} {wire $mos.B $mos.S [list $sx $ey]} else {wire $mos.S [list $sx $ey]}
    rail $label [list $sx $ey] [expr {$flip ? "left" : "right"}]
}

source $draft_path

# CHECK THAT NOTHING WAS DROPPED
foreach name [dict keys $devices] {
    if {![dict exists $placed $name]} {puts stderr "draft: $name not placed"}
}
foreach label [dict keys $ports] {
    if {$label ni $used_ports} {puts stderr "draft: port $label not placed"}
}
foreach name [dict keys $comments] {
    if {$name ni $used_notes} {puts stderr "draft: comments of $name not placed"}
}

set handle [open $new_path w]
puts $handle "v \{xschem version=3.4.4 file_version=1.2\n\}\nG \{\}\nK \{\}\nV \{\}\nS \{\}\nE \{\}"
# ports first and in their old order, which sets the netlist's pin list
foreach label [dict keys $ports] {puts $handle [dict get $out_ports $label]}
# devices in their old order too, which keeps the netlist's line order
foreach name [dict keys $devices] {puts $handle [dict get $out_devices $name]}
foreach line [concat $out_text $out_wire $out_inst] {puts $handle $line}
close $handle
