# NGSPICE PIPE
source [file join $root scripts ngspice_pipe.tcl]
set pipe_dir [file join $root build tests ngspice_pipe]
file mkdir $pipe_dir

# Sends the commands to ngspice on a copy of a case deck, so that its log
# stays out of tests/cases, and returns the last answer without prompt lines.
proc pipe_run {name commands} {
    global pipe_dir
    file copy -force [case $name] $pipe_dir
    set session [ngspice::session [file join $pipe_dir $name]]
    try {
        foreach command $commands {
            set answer [ngspice::send $session $command]
        }
    } finally {
        ngspice::quit $session
    }
    return [lsearch -all -inline -not -regexp [split [string trim $answer] \n] {^ngspice \d+ -> }]
}

proc pipe_on_path {folder body} {
    global env
    set saved $env(PATH)
    set env(PATH) $folder
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) $saved
    }
}

test echo_comes_back {
    set answer [pipe_run ngspice_divider.sp {{set num_threads=1} {echo 0.6125}}]
    expect {$answer eq "0.6125"} {($answer)}
}

test divider_voltage {
    set answer [pipe_run ngspice_divider.sp {op {print v(mid)}}]
    expect {$answer eq [list "v(mid) = 4.000000e-01"]} {($answer)}
}

test deck_error_fails {
    expect {[catch {pipe_run ngspice_bad.sp {op {print v(mid)}}} message]}
    expect {[string match "*unknown subckt*" $message]} {($message)}
}

test missing_vector_fails {
    expect {[catch {pipe_run ngspice_divider.sp [list op "wrdata [file join $pipe_dir none.txt] v(none)"]} message]}
    expect {[string match "*no such vector*" $message]} {($message)}
}

test unknown_command_fails {
    expect {[catch {pipe_run ngspice_divider.sp {op resum}} message]}
    expect {[string match "*no such command*" $message]} {($message)}
}

test failure_is_whole_line {
    set log "Note: Starting dynamic gmin stepping\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-05\nrun simulation(s) aborted\n"
    expect {[ngspice::failure $log] eq "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05"}
    expect {[ngspice::failure "No. of Data Rows : 1\n"] eq ""}
}

test missing_ngspice_fails {
    file mkdir [file join $pipe_dir empty]
    pipe_on_path [file join $pipe_dir empty] {
        expect {[catch {pipe_run ngspice_divider.sp {op {print v(mid)}}} message]}
    }
    expect {[string match "*couldn't execute*" $message]} {($message)}
}

# The stand-in reads a command and its mark, prints rubbish and exits.
test garbled_ngspice_fails {
    pipe_on_path [case ngspice_garbled] {
        expect {[catch {pipe_run ngspice_divider.sp {op {print v(mid)}}} message]}
    }
    expect {[string match "*ngspice ended during 'op'*" $message]} {($message)}
}
