# The plot generator's record parsers, through a small Python driver that needs no matplotlib
set driver [file join [file dirname [info script]] plot_records.py]

proc parse {kind name} {
    global driver
    set lines {}
    foreach line [split [string trim [exec python3 $driver $kind [case_file $name]]] \n] {
        dict set lines [lindex $line 0] [lrange $line 1 end]
    }
    return $lines
}

case "plot records: sensitivity runs by power, balance and alive kept" {
    set runs [parse sensitivity sensitivity_record.md]
    expect {[dict get $runs ss_cold] eq {-10.0 0 -0.5 -9.5 0 -0.125 -9.0 1 0.25}} "got [dict get $runs ss_cold]"
    expect {[dict get $runs tt] eq {-11.0 0 -0.6 -10.0 1 0.2}} "got [dict get $runs tt]"
}

case "plot records: netlists and date of the record" {
    expect {[parse record sensitivity_record.md] eq {extracted 2026-12-24_08:40}}
    expect {[parse record stages_record.md] eq {schematic 2026-12-24}}
}

case "plot records: stage curves of the sensitivity point only" {
    set curves [parse stages stages_record.md]
    expect {[dict get $curves ss_cold] eq {11 -11.33 12 -11.73}} "got [dict get $curves ss_cold]"
    expect {[dict get $curves tt] eq {12 -11.65}} "got [dict get $curves tt]"
    expect {[dict get $curves tt,_transistors] eq {11 -11.22}}
}

case "plot records: trace times in microseconds" {
    set trace [parse trace trace_good.csv]
    expect {[dict get $trace time] eq {0.0 0.01 0.02}} "got [dict get $trace time]"
    expect {[dict get $trace vreg] eq {1.2 1.19 1.18}}
}

case "plot records: a garbled or missing record fails" {
    expect_error {parse sensitivity sensitivity_garbled.md}
    expect_error {parse trace trace_garbled.csv}
    expect_error {parse stages sensitivity_record.md}
    expect_error {parse sensitivity no_such.md}
}

case "plot records: raw columns without v(), times in microseconds" {
    set raw [parse raw step_segment.txt]
    expect {[dict get $raw time] eq {0.0 1.0 2.0 3.0 4.0 5.0}} "got [dict get $raw time]"
    expect {[dict get $raw vrect] eq {0.5 0.9 1.3 1.7 1.6 1.65}} "got [dict get $raw vrect]"
    expect {[lindex [dict get $raw xdut.xlim.hold] 3] == 0.01}
    expect_error {parse raw step_truncated.txt}
    expect_error {parse raw step_garbled.txt}
}

case "plot records: field range by power, failed and starved runs kept without figures" {
    set runs [parse field field_range_record.md]
    expect {[dict get $runs tt] eq {-12.0 0 0.968 0.0287 -2.0 0 1.607 1.1952 0.0 1 1.537 1.1886}} "got [dict get $runs tt]"
    expect {[dict get $runs ff_hot] eq {-2.0 1 1.412 1.161 6.0 None None None}} "got [dict get $runs ff_hot]"
    expect {[dict get $runs ss_cold] eq {-12.0 0 None None}} "got [dict get $runs ss_cold]"
}

case "plot records: a garbled field range fails" {
    expect_error { parse field field_range_garbled.md }
    expect_error { parse field field_range_starved_alive.md }
}

case "plot records: the field range's runs, each once" {
    expect {[dict keys [parse field_runs field_range_record.md]] eq "2026-12-24_23:10_817ab06"} "got [parse field_runs field_range_record.md]"
    expect_error { parse field_runs field_range_no_run.md }
}
