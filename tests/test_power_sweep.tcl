set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench power_sweep.tcl]

proc run_text {name} {
    set handle [open [case_file $name]]
    set text [read $handle]
    close $handle
    return $text
}

case sweep_reads_the_strong_line {
    set result [sweep::read_run [run_text strong_run.txt]]
    expect {[dict get $result alive] == 1}
    expect_near [dict get $result rail_v] 1.7213 1e-9 "rail"
    expect_near [dict get $result vreg_min_v] 1.1931 1e-9 "lowest vreg"
    expect_near [dict get $result vreg_max_v] 1.2044 1e-9 "highest vreg"
    expect_near [dict get $result pin_dbm] 2.85 1e-9 "pin power"
}
case sweep_row_keeps_lowest_and_highest_apart {
    set row [sweep::row ff_hot 4 [sweep::read_run [run_text strong_run.txt]] "2026-12-25 01:40 d6fbbcd"]
    expect {$row eq "| ff_hot | 4 | 1 | 1.721 | 1.1931 | 1.2044 | 2.85 | 2026-12-25 01:40 d6fbbcd |"} "got $row"
}
case sweep_failed_run_keeps_its_error {
    set result [sweep::read_run [run_text strong_failed.txt]]
    expect {[string match "*far outside*" [dict get $result error]]} "got $result"
    expect {[string match "*bench failed: error: the balance level*" [sweep::row ss_cold -12 $result run]]}
}
case sweep_starved_rail_is_not_alive {
    set result [sweep::read_run [run_text strong_starved.txt]]
    expect {[dict get $result alive] == 0}
    expect_near [dict get $result starved_below_v] 0.8 1e-9 "floor"
    set row [sweep::row ss_cold -12 $result run]
    expect {$row eq "| ss_cold | -12 | 0 | starved below 0.80 | | | | run |"} "got $row"
}
case sweep_missing_figure_fails {
    expect_error { sweep::read_run "strong tt prf_dbm=0: alive=1, settled=1, rail_v=1.5" }
}
case sweep_garbled_alive_fails {
    set text [string map {alive=1 alive=yes} [run_text strong_run.txt]]
    expect_error { sweep::read_run $text }
}
case sweep_empty_output_is_no_result {
    expect {[dict exists [sweep::read_run ""] error]}
}

case sweep_later_run_replaces_its_own_rows {
    set earlier [sweep::earlier_rows [run_text field_range_record.md]]
    expect {[dict size $earlier] == 6} "got [dict size $earlier] rows"
    set new [dict create {tt 0} "| tt | 0 | 1 | 1.600 | 1.2000 | 1.2010 | -2.00 | later |" \
        {tt -14} "| tt | -14 | 0 | starved below 0.80 | | | | later |"]
    set lines [sweep::merged_rows $earlier $new]
    expect {[llength $lines] == 7} "got [llength $lines] lines"
    expect {[lindex $lines 0] eq "| tt | -14 | 0 | starved below 0.80 | | | | later |"} "got [lindex $lines 0]"
    expect {[string match "| tt | -12 |*" [lindex $lines 1]]} "got [lindex $lines 1]"
    expect {[string match "| tt | -2 |*" [lindex $lines 2]]} "got [lindex $lines 2]"
    expect {[lindex $lines 3] eq "| tt | 0 | 1 | 1.600 | 1.2000 | 1.2010 | -2.00 | later |"} "got [lindex $lines 3]"
    expect {[string match "| ff_hot | -2 |*" [lindex $lines 4]]} "got [lindex $lines 4]"
    expect {[string match "| ff_hot | 6 |*" [lindex $lines 5]]} "got [lindex $lines 5]"
    expect {[string match "| ss_cold | -12 |*" [lindex $lines 6]]} "got [lindex $lines 6]"
}
case sweep_garbled_earlier_record_fails {
    expect_error { sweep::earlier_rows "| tt | 0 | 1 | 1.600 |" }
    expect_error { sweep::earlier_rows "| tt | high | 1 | 1.600 | 1.2 | 1.2 | -2 | run |" }
}
case sweep_record_without_table_has_no_rows {
    expect {[dict size [sweep::earlier_rows "# Field range\n\nno runs yet\n"]] == 0}
}

case sweep_unsettled_run_is_marked {
    set text [string map {settled=1 settled=0 alive=1 alive=0} [run_text strong_run.txt]]
    set row [sweep::row tt -2 [sweep::read_run $text] run]
    expect {$row eq "| tt | -2 | 0, not settled | 1.721 | 1.1931 | 1.2044 | 2.85 | run |"} "got $row"
}
