set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib figures.tcl]
source [file join $root bench lib step.tcl]

proc reset_wave {path} {
    lassign [step::read_raw [case_file $path]] names points
    set columns [step::columns $names {time rst_n}]
    return [list [lmap point $points {lindex $point [dict get $columns time]}] \
        [lmap point $points {lindex $point [dict get $columns rst_n]}]]
}

# ONE RELEASE
# rst_n rises from 0 to 1.2 V between 4 and 5 us, so it crosses 0.6 V at 4.5 us.
case reset_edges_single_release {
    set edges [figures::reset_edges {0 3e-6 4e-6 5e-6 9e-6} {0 0 0 1.2 1.2} 0.6 3.02e-6]
    expect_near [dict get $edges first] 4.5e-6 1e-12 "first release"
    expect_near [dict get $edges last] 4.5e-6 1e-12 "last release"
    expect {[dict get $edges asserts] == 0} "no second assertion"
}

# A release before pd falls is not counted, nor is the assertion that pd causes.
case reset_edges_before_start {
    set edges [figures::reset_edges {0 1e-6 2e-6 3e-6 4e-6 5e-6} {0 1.2 0 0 0 1.2} 0.6 2.5e-6]
    expect_near [dict get $edges first] 4.5e-6 1e-12
    expect {[dict get $edges asserts] == 0}
}

# TWO RELEASES
# Released at 4.5 us, asserted again at 6.5 us and released for good at 8.25 us, as in the
# short power-down that failed.
case reset_edges_second_assertion {
    lassign [reset_wave reset_twice.txt] times levels
    set edges [figures::reset_edges $times $levels 0.6 3.02e-6]
    expect_near [dict get $edges first] 4.5e-6 1e-12 "first release"
    expect_near [dict get $edges last] 8.25e-6 1e-12 "last release"
    expect {[dict get $edges asserts] == 1} "one second assertion"
}
case reset_edges_no_release {
    set edges [figures::reset_edges {0 1e-6 2e-6} {0 0.3 0.2} 0.6 0]
    expect {[dict get $edges first] == -1 && [dict get $edges last] == -1}
    expect {[dict get $edges asserts] == 0}
}

# GARBLED INPUT
case reset_edges_garbled {
    expect_error { figures::reset_edges {0 1e-6} {0} 0.6 0 }
    expect_error { figures::reset_edges {0 1e-6 1e-6} {0 0.3 1.2} 0.6 0 }
    expect_error { figures::reset_edges {0 2e-6 1e-6} {0 0.3 1.2} 0.6 0 }
    expect_error { figures::reset_edges {0 1e-6} {0 x} 0.6 0 }
    expect_error { figures::reset_edges {0 1e-6} {0 1.2} "" 0 }
    expect_error { figures::reset_edges {} {} 0.6 0 }
}
case reset_wave_garbled {
    expect_error { reset_wave reset_garbled.txt }
    expect_error { reset_wave no_such_wave.txt }
}
