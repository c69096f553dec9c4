set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib icarus.tcl]

proc case_text {name} {
    set handle [open [case_file $name]]
    set text [read $handle]
    close $handle
    return $text
}

case logic_tally_known {
    set counts [icarus::tally [case_text logic_run_failing.txt]]
    expect {[dict get $counts checks] == 15093}
    expect {[dict get $counts failures] == 3}
    expect {[dict get $counts unknown_outputs] == 2}
    set clean "checks = 7\nfailures = 0\nunknown_outputs = 0\nlogic bench complete\n"
    expect {[dict get [icarus::tally $clean] failures] == 0}
}

case logic_tally_rejects_incomplete_runs {
    expect_error {icarus::tally [case_text logic_run_truncated.txt]}
    expect_error {icarus::tally [case_text logic_run_garbled.txt]}
    expect_error {icarus::tally ""}
    set clean "checks = 7\nfailures = 0\nunknown_outputs = 0\nlogic bench complete\n"
    expect_error {icarus::tally [string map {"checks = 7" "checks = 0"} $clean]}
    expect_error {icarus::tally [string map {"failures = 0" "failures = 9"} $clean]}
    expect_error {icarus::tally [string map {"failures = 0" "failures = -1"} $clean]}
    expect_error {icarus::tally "$clean\nfailures = 0\n"}
    expect_error {icarus::tally [string map {"unknown_outputs = 0\n" ""} $clean]}
    expect_error {icarus::tally "ERROR: bad parameter\n$clean"}
    expect_error {icarus::tally [case_text logic_run_missing.txt]}
}

case logic_run_fatal_fails {
    set dir [file join /tmp junco-wake-tests [pid] logic]
    file mkdir $dir
    set compiled [file join $dir fatal.vvp]
    icarus::compile $compiled [list [case_file logic_fatal.sv]]
    expect_error {icarus::tally [icarus::run $compiled [file join $dir fatal.log] {}]}
    expect_error {icarus::compile [file join $dir missing.vvp] [list [case_file logic_missing.sv]]}
}
