source [file join [file dirname [info script]] .. model agreement.tcl]

# A rail current that rises linearly from 0.5 V and falls again past the peak, as the reversed
# drain junctions take over: 20 uA/V up to the peak amplitude, then -40 uA/V.
proc hump {peak amplitude} {
    if {$amplitude <= $peak} {
        set current [expr {20e-6 * ($amplitude - 0.5)}]
    } else {
        set current [expr {20e-6 * ($peak - 0.5) - 40e-6 * ($amplitude - $peak)}]
    }
    return [list $current impedance [expr {1e-3 * $amplitude}]]
}

case search_bisects_to_the_target {
    set found [agreement::search {hump 1.2} 0.5 0.05 1.3 12 4e-6]
    expect_near [dict get $found found] 0.7 1e-4 "amplitude of 4 uA"
    expect_near [lindex [dict get $found found_result] 0] 4e-6 3e-9 "current there"
    expect_near [lindex [dict get $found found_result] 2] 0.7e-3 1e-7 "its other figures"
}

# The peak before the target: the best current and its amplitude, and nothing found. The walk
# must stop once the current has fallen to half the peak, which a peak at 0.6 or 0.8 V gives at
# different steps.
case search_reports_the_peak_when_short {
    set found [agreement::search {hump 0.6} 0.5 0.05 1.3 6 10e-6]
    expect {[dict get $found found] eq {}} "nothing found"
    expect_near [dict get $found best] 2e-6 1e-12 "peak current"
    expect_near [dict get $found best_amplitude] 0.6 1e-9 "peak amplitude"
    set found [agreement::search {hump 0.8} 0.5 0.05 1.3 6 10e-6]
    expect_near [dict get $found best] 6e-6 1e-12 "higher peak"
    expect_near [dict get $found best_amplitude] 0.8 1e-9 "its amplitude"
}

proc garbled {amplitude} {
    return [list [expr {$amplitude > 0.6 ? "nan" : 1e-6}] impedance 1e-3]
}

case search_rejects_garbled_input {
    expect_error {agreement::search garbled 0.5 0.05 1.3 6 10e-6}
    expect_error {agreement::search {hump 1.2} 0.5 0 1.3 6 4e-6}
    expect_error {agreement::search {hump 1.2} 0.5 0.05 0.4 6 4e-6}
    expect_error {agreement::search {hump 1.2} 0.5 0.05 1.3 6 ten}
}

case error_db_both_orders {
    expect_near [agreement::error_db -3.2 -4.5] 1.3 1e-9 "model above"
    expect_near [agreement::error_db -4.5 -3.2] 1.3 1e-9 "model below"
    expect_error {agreement::error_db -3.2 {}}
    expect_error {agreement::error_db none -3.2}
}
