source [file join $root scripts plot.tcl]

test lowest_drive_either_order {
    set forward "row 0 2e-08 9.0e5 0 0\nrow 0 4e-08 8.0e5 0 0\nrow 16 2e-08 7.0e5 0 0\nrow 16 4e-08 6.0e5 0 0"
    set backward "row 16 4e-08 6.0e5 0 0\nrow 0 4e-08 8.0e5 0 0\nrow 16 2e-08 7.0e5 0 0\nrow 0 2e-08 9.0e5 0 0"
    foreach text [list $forward $backward] {
        set points [plot::lowest_drive $text]
        expect {[llength $points] == 4}
        expect {[lindex $points 0] == 0 && [lindex $points 2] == 16}
        near [lindex $points 1] 900 1e-9
        near [lindex $points 3] 700 1e-9
    }
}

test lowest_drive_garbled {
    expect {[catch {plot::lowest_drive "row 0 2e-08 9.0e5\nrow 16 x 7.0e5"}]}
    expect {[catch {plot::lowest_drive "row 0 2e-08 9.0e5"}]}
    expect {[catch {plot::lowest_drive ""}]}
}

test read_columns_garbled {
    set path [file join [pid].columns]
    set handle [open $path w]
    puts $handle "1 2\n3 nan-ish"
    close $handle
    set status [catch {plot::read_columns $path}]
    file delete $path
    expect {$status}
    expect {[catch {plot::read_columns /nonexistent/columns.txt}]}
}

test scale_is_linear_and_log {
    near [plot::scale 16 0 64 80 620 0] 215 1e-9
    near [plot::scale 1e-3 1e-6 1 0 600 1] 300 1e-9
}
