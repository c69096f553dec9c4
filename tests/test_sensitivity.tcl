set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sensitivity.tcl]

# A macro alive from -11.3 dBm up: from -10 dBm the walk goes down to -12 dBm and two bisections
# put the edge within 0.25 dB above -11.3 dBm.
proc alive_above {edge power} { return [expr {$power >= $edge ? 1 : 0}] }
proc garbled_alive {power} { return "" }

case search_walks_down_to_the_edge {
    lassign [sensitivity::search {alive_above -11.3} -10.0 1.0 3 2] live runs
    expect {$live >= -11.3 && $live <= -11.05} "edge at $live"
    expect {[lindex $runs 0] == -10.0 && [lindex $runs 1] == 1} "first run at the start"
}

case search_walks_up_to_the_edge {
    lassign [sensitivity::search {alive_above -8.6} -10.0 1.0 3 2] live runs
    expect {$live >= -8.6 && $live <= -8.35} "edge at $live"
}

case search_reports_a_dead_corner {
    lassign [sensitivity::search {alive_above -2.0} -10.0 1.0 3 2] live runs
    expect {$live eq {}} "no live power"
    expect {[llength $runs] == 8} "four runs"
}

case search_alive_through_the_walk {
    lassign [sensitivity::search {alive_above -20.0} -10.0 1.0 3 2] live runs
    expect {$live == -13.0} "lowest power walked"
}

case search_rejects_bad_input {
    expect_error { sensitivity::search garbled_alive -10.0 1.0 3 2 }
    expect_error { sensitivity::search {alive_above -11} -10.0 0 3 2 }
    expect_error { sensitivity::search {alive_above -11} x 1.0 3 2 }
}

case figure_from_the_run {
    set line "rf ss_cold prf_dbm=-10.0: trim_code=7, rail_balance_ua=-0.73255, settled=1, alive=0"
    expect {[sensitivity::figure "row function, missed\n$line\nNot a sign-off." alive] == 0}
    expect_near [sensitivity::figure $line rail_balance_ua] -0.73255 1e-12 "balance"
    expect_error { sensitivity::figure "$line\n$line" alive }
    expect_error { sensitivity::figure "alive = 1" alive }
    expect_error { sensitivity::figure "rf tt prf_dbm=-10.0: alive=yes" alive }
}
