set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench trim.tcl]

proc read_pairs {path} {
    return [regexp -all -inline {\S+} [spice::read_file $path]]
}

# PICKING
case trim_pick_sweep {
    set values [read_pairs [case_file trim_sweep.txt]]
    expect {[trim::pick $values 1.2] == 7} "1.1950 is nearer 1.2 than 1.2062"
    expect {[trim::pick $values 1.118] == 0}
    expect {[trim::pick $values 1.29] == 15}
    expect {[trim::pick $values 1.24] == 11}
}

case trim_pick_both_orders {
    expect {[trim::pick {3 1.197 4 1.205} 1.2] == 3}
    expect {[trim::pick {4 1.205 3 1.197} 1.2] == 3}
    expect {[trim::pick {3 1.193 4 1.204} 1.2] == 4}
    expect {[trim::pick {4 1.204 3 1.193} 1.2] == 4}
}

case trim_pick_tie_takes_lower_code {
    expect {[trim::pick {9 1.25 8 1.15} 1.2] == 8}
}

case trim_pick_bad_input {
    expect_error {trim::pick {} 1.2}
    expect_error {trim::pick {3 1.19 4} 1.2}
    expect_error {trim::pick {3 1.19 4 nan} 1.2}
    expect_error {trim::pick [read_pairs [case_file trim_garbled.txt]] 1.2}
    expect_error {trim::pick {16 1.2} 1.2}
    expect_error {trim::pick {3 1.19 3 1.21} 1.2}
    expect_error {trim::pick {3 1.19} volt}
    expect_error {read_pairs [case_file trim_missing.txt]}
}

# SEARCH ORDER
# The simulator is replaced by the sweep file, so the search path and run count can be checked.
case trim_search_on_sweep {
    set sweep [read_pairs [case_file trim_sweep.txt]]
    set ::trim_runs {}
    rename trim::vreg_at trim::vreg_at_spice
    proc trim::vreg_at {dir code} {
        lappend ::trim_runs $code
        return [dict get [read_pairs [case_file trim_sweep.txt]] $code]
    }
    set status [catch {
        expect {[trim::search /nonexistent 1.2] == 7}
        expect {[llength $::trim_runs] <= 6} "runs $::trim_runs"
        set ::trim_runs {}
        expect {[trim::search /nonexistent 1.21] == 8}
        expect {[trim::search /nonexistent 1.0] == 0}
        expect {[trim::search /nonexistent 1.4] == 15}
    } message]
    rename trim::vreg_at {}
    rename trim::vreg_at_spice trim::vreg_at
    if {$status} { error $message }
}

case trim_search_rejects_falling_sweep {
    rename trim::vreg_at trim::vreg_at_spice
    proc trim::vreg_at {dir code} { return [expr {1.3 - 0.01 * $code}] }
    set status [catch {trim::search /nonexistent 1.2} message]
    rename trim::vreg_at {}
    rename trim::vreg_at_spice trim::vreg_at
    expect {$status == 1} "a falling sweep must fail"
}
