source [file join $root scripts crossings.tcl]

test parse_rows_known {
    set text "rn ss_1v08_70c: rn_3p7_kohm=448\nrow rn_3p7, met on the schematic: 448.092 kohm (at least 300) at ss\nrow load_final, missed on the schematic: 3.947 pF (at least 3.626, at most 3.774) at ss\nNot a sign-off."
    set rows [parse_rows $text]
    expect {[llength $rows] == 2}
    expect {[lindex $rows 0 0] eq "rn_3p7" && [lindex $rows 0 1] eq "met on the schematic"}
    expect {[lindex $rows 1 0] eq "load_final" && [string match missed* [lindex $rows 1 1]]}
    expect {[string match "3.947 pF*" [lindex $rows 1 2]]}
}

test parse_rows_keeps_unmeasured {
    set rows [parse_rows "row clock_edges, not measured: 1 of 4 runs gave no value: at ss, ngspice: Timestep too small"]
    expect {[lindex $rows 0 1] eq "not measured"}
}

test parse_rows_empty {
    expect {[llength [parse_rows "garbled output\nrowless"]] == 0}
}
