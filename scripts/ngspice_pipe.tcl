namespace eval ngspice {
    variable marks 0
    variable failures {
        {Timestep too small} {simulation\(s\) aborted} {^\s*Error} {interrupted due to error}
        {no such vector} {Transient op failed} {no such command}
    }
}

# SESSION
# ngspice runs interactively on a pipe, so that a transient can be stopped,
# altered and resumed. Everything it prints goes to a log beside the deck.
proc ngspice::session {deck} {
    set channel [open [list | ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line
    set path [file rootname $deck].log
    return [list $channel [open $path w] $path]
}

proc ngspice::quit {session} {
    lassign $session channel log
    catch {puts $channel quit}
    catch {close $channel}
    close $log
}

# COMMANDS
# Each command is followed by an echo of a new mark, and the answer is what
# ngspice prints before the mark comes back. The line that echoes the command
# itself also holds the mark, so only a line without "echo" ends the answer.
proc ngspice::send {session text} {
    variable marks
    lassign $session channel log path
    incr marks
    set mark "@@mark$marks@@"
    puts $channel $text
    puts $channel "echo $mark"
    flush $channel
    set output ""
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended during '$text', see $path"
        }
        puts $log $line
        if {[string first $mark $line] >= 0 && [string first "echo" $line] < 0} {
            break
        }
        append output $line\n
    }
    set line [ngspice::failure $output]
    if {$line ne ""} {
        error "ngspice: '$line' during '$text', see $path"
    }
    return $output
}

# FAILURES
# Returns the first line that shows an ngspice failure, or nothing.
proc ngspice::failure {text} {
    variable failures
    foreach line [split $text \n] {
        foreach pattern $failures {
            if {[regexp -nocase $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}
