# Types a bench deck out into a run folder that ngspice runs alone: the deck
# with its project includes inlined and $ROOT set, a corner header on a given
# model folder, the netlisted leaf cells and a .spiceinit that loads the kit's
# OSDI models. Used by make diagnostics (a model copy) and make restart (the
# kit's models as installed), which run outside signoff.

namespace eval run_folder {}

# CORNERS
# name: MOS, resistor, MIM, HBT and diode sections, temperature, supply
set run_folder::corners {
    tt {mos_tt res_typ cap_typ hbt_typ dio_tt 27 1.2}
    ss {mos_ss res_wcs cap_wcs hbt_wcs dio_ss 0 1.08}
    ff {mos_ff res_bcs cap_bcs hbt_bcs dio_ff 70 1.32}
}
set run_folder::cells {xo_bias xo_pierce xo_squarer xo_detector xo_comparator bank_unit}

proc run_folder::supply {corner} {
    variable corners
    if {![dict exists $corners $corner]} {error "unknown corner $corner"}
    return [lindex [dict get $corners $corner] 6]
}

# Checks the kit and the build outputs that a run folder needs.
proc run_folder::check {root kit stdcells} {
    variable cells
    foreach path [list $kit/models $kit/osdi $stdcells] {
        if {![file exists $path]} {error "$path is missing"}
    }
    foreach cell $cells {
        if {![file exists $root/build/netlist/$cell.spice]} {error "build/netlist/$cell.spice is missing; run make first"}
    }
    if {![file exists $root/build/rtl/dal_ctrl.vvp]} {error "build/rtl/dal_ctrl.vvp is missing; run make first"}
}

# The kit's ngspice folder and standard-cell netlist under $PDK_ROOT, after
# checking them, the build outputs and the corner names.
proc run_folder::kit_paths {root corners} {
    global env
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    check $root $kit $stdcells
    foreach corner $corners {supply $corner}
    return [list $kit $stdcells]
}

# The deck's includes that lie in the project are typed in, with $ROOT set.
proc run_folder::inline {root path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> target]} {
            if {[file pathtype $target] ne "absolute"} {
                set target [file join [file dirname $path] $target]
            }
            if {[string match $root/* [file normalize $target]]} {
                append result [inline $root $target] \n
                continue
            }
        }
        append result $line \n
    }
    return $result
}

proc run_folder::header {models corner title params} {
    variable corners
    lassign [dict get $corners $corner] mos res cap hbt dio temp vdd
    set text "* $title\n"
    append text ".lib $models/cornerMOSlv.lib $mos\n"
    append text ".lib $models/cornerMOShv.lib $mos\n"
    append text ".lib $models/cornerRES.lib $res\n"
    append text ".lib $models/cornerCAP.lib $cap\n"
    append text ".lib $models/cornerHBT.lib $hbt\n"
    append text ".lib $models/cornerDIO.lib $dio\n"
    append text ".include $models/sg13g2_bondpad.lib\n"
    append text ".temp $temp\n.param vdd=$vdd\n"
    dict for {name value} $params {append text ".param $name=$value\n"}
    return $text
}

# Writes folder/run.sp, cells.spice and .spiceinit for bench at corner; each
# entry of params replaces the deck's own .param line of that name.
proc run_folder::write {root kit stdcells models folder corner bench title params} {
    variable cells
    file mkdir $folder
    set text ""
    foreach cell $cells {
        append text [inline $root $root/build/netlist/$cell.spice]
    }
    set handle [open $folder/cells.spice w]
    puts $handle ".include $stdcells"
    puts -nonewline $handle $text
    close $handle

    set body [inline $root $root/benches/$bench.sp]
    set deck_title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    dict for {name value} $params {
        if {![regsub -all -line "^\\.param $name=.*\$" $rest {} rest]} {
            error "benches/$bench.sp has no .param $name"
        }
    }
    set handle [open $folder/run.sp w]
    puts $handle $deck_title
    puts -nonewline $handle [header $models $corner $title $params]
    puts $handle ".include cells.spice"
    puts -nonewline $handle $rest
    close $handle

    set handle [open $folder/.spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model [lsort [glob -directory $kit/osdi *.osdi]] {
        puts $handle "osdi $model"
    }
    close $handle
}

# name = value lines of a log or a post script's output, as a dict
proc run_folder::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

# The same from a file, which must exist.
proc run_folder::read_figures {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [figures $text]
}
