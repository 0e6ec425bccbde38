# The logic bench on the project's controller, on broken copies and without its folder.

set logic_dir [file join $root build tests logic]
file delete -force $logic_dir
file mkdir $logic_dir

proc logic_copy {name} {
    global root logic_dir
    set copy [file join $logic_dir $name]
    foreach folder {benches model rtl scripts tests/faults} {
        file mkdir [file join $copy $folder]
    }
    foreach path [concat [glob [file join $root benches logic*]] [glob [file join $root model *.sv]] \
            [glob [file join $root rtl *.sv]] [list [file join $root scripts model_measure.tcl]] \
            [glob [file join $root tests faults *.patch]]] {
        file copy $path [file join $copy [string range $path [string length $root/] end]]
    }
    file mkdir [file join $copy run]
    return $copy
}

proc logic_run {copy} {
    set status [catch {exec env SIGNOFF_DIR=[file join $copy run] tclsh [file join $copy benches logic.tcl] 2>@1} output]
    return [list $status $output]
}

test bench_passes {
    lassign [logic_run [logic_copy clean]] status output
    expect {$status == 0} {($output)}
    expect {[figure $output failures] == 0} {($output)}
    expect {[figure $output unknown_outputs] == 0} {($output)}
}

test decode_fault_caught {
    set copy [logic_copy decode]
    exec patch -d $copy -p1 -i [file join $copy tests faults decode_off_by_one.patch]
    lassign [logic_run $copy] status output
    expect {$status == 0} {($output)}
    expect {[figure $output failures] > 0} {($output)}
}

test broken_rtl_fails {
    set copy [logic_copy broken]
    set handle [open [file join $copy rtl dal_ctrl.sv] a]
    puts $handle "module broken ("
    close $handle
    lassign [logic_run $copy] status output
    expect {$status != 0} {($output)}
    expect {[string match "*iverilog*" $output]} {($output)}
}

test missing_count_fails {
    set copy [logic_copy silent]
    set path [file join $copy benches logic_reset_tb.sv]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle [string map {{unknown_outputs = %0d} {unknown = %0d}} $text]
    close $handle
    lassign [logic_run $copy] status output
    expect {$status != 0} {($output)}
}

test bench_without_folder_fails {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches logic.tcl] 2>@1} output]
    expect {$status != 0}
    expect {[string match "*SIGNOFF_DIR is not set*" $output]} {$output}
}
