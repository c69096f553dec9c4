set here [file normalize [file join [file dirname [info script]] .. bench]]
source [file join $here eff.tcl]

# SYNTHETIC WAVEFORMS
# Rows of time and one value per column script, 40 points a period, as a fixed-step run writes them.
proc table_of {period cycles scripts} {
    set table {}
    set w [expr {2 * acos(-1) / $period}]
    for {set k 0} {$k <= 40 * $cycles} {incr k} {
        set t [expr {$k * $period / 40.0}]
        set row [list $t]
        foreach script $scripts {
            lappend row [expr $script]
        }
        lappend table $row
    }
    return $table
}

set period [expr {1.0 / 915e6}]

case window_counts_whole_cycles {
    lassign [eff::window 400e-9 $period 100] t1 t2
    expect_near $t2 400e-9 1e-18 end
    expect_near [expr {$t2 - $t1}] [expr {100 * $period}] 1e-18 span
    expect_error { eff::window 400e-9 0 100 }
}

case mean_ignores_whole_cycles_of_ripple {
    set table [table_of $period 20 {{1.5 + 0.2 * sin($w * $t)}}]
    expect_near [eff::mean $table 1 [expr {5 * $period}] [expr {15 * $period}]] 1.5 1e-6 mean
}

case slope_of_a_rising_and_a_falling_ramp {
    set table [table_of $period 20 {{1.5 + 2e4 * $t + 0.05 * sin($w * $t)} {1.5 - 5e3 * $t}}]
    lassign [eff::window [expr {20 * $period}] $period 10] t1 t2
    expect_near [eff::slope $table 1 $t1 $t2] 2e4 20 rising
    expect_near [eff::slope $table 2 $t1 $t2] -5e3 5 falling
}

case product_takes_the_phase {
    set table [table_of $period 10 {{0.8 * cos($w * $t)} {2e-3 * cos($w * $t - acos(-1) / 3)} {2e-3 * cos($w * $t + acos(-1) / 2)}}]
    lassign [eff::window [expr {10 * $period}] $period 8] t1 t2
    expect_near [eff::mean_product $table 1 2 $t1 $t2] 4e-4 2e-6 "power at 60 degrees"
    expect_near [eff::mean_product $table 1 3 $t1 $t2] 0 2e-6 "reactive current"
}

case phasor_of_a_known_sine {
    set table [table_of $period 10 {{0.7 * cos($w * $t) - 0.2 * sin($w * $t)} {-0.3 * cos($w * $t) + 0.4 * sin($w * $t)}}]
    lassign [eff::phasor $table 1 [expr {2 * $period}] [expr {9 * $period}] 915e6] real imaginary
    expect_near $real 0.7 1e-3 real
    expect_near $imaginary 0.2 1e-3 imaginary
    lassign [eff::phasor $table 2 [expr {2 * $period}] [expr {9 * $period}] 915e6] real imaginary
    expect_near $real -0.3 1e-3 "second real"
    expect_near $imaginary -0.4 1e-3 "second imaginary"
}

case window_outside_the_table_fails {
    set table [table_of $period 4 {{1.0}}]
    expect_error { eff::mean $table 1 0 [expr {5 * $period}] }
    expect_error { eff::mean $table 1 [expr {2 * $period}] [expr {2 * $period}] }
}

case efficiency_and_dbm {
    expect_near [eff::efficiency 15e-6 150e-6] 10 1e-9 efficiency
    expect_near [eff::efficiency 150e-6 15e-6] 1000 1e-6 reversed
    expect_near [eff::dbm 1e-4] -10 1e-9 dbm
    expect_error { eff::efficiency 1e-6 0 }
    expect_error { eff::efficiency 1e-6 -1e-6 }
    expect_error { eff::dbm 0 }
}

case bisect_follows_the_drift {
    expect [list [eff::bisect -16 -4 1e3 -10] eq {-16 -10}] "rising output lowers the power"
    expect [list [eff::bisect -16 -4 -1e3 -10] eq {-10 -4}] "falling output raises the power"
}

# An output that rises above -6 dBm and falls again above 0 dBm: the walk must find -6 dBm on
# the rising side, and an output that never rises must fail.
proc peaked_drift {power} {
    if {$power <= 0} {
        return [dict create drift [expr {1e3 * ($power + 6.0)}]]
    }
    return [dict create drift [expr {6e3 - 2e3 * $power}]]
}
proc falling_drift {power} { return [dict create drift -1e3] }
proc garbled_drift {power} { return [dict create drift nan?] }

case search_takes_the_rising_side {
    set runs [eff::search peaked_drift -14.0 2.0 4.0 6]
    set best [eff::settled_run [lrange $runs end-5 end]]
    expect_near [dict get $best source] -6.0 0.05 "source power"
    expect {[dict get [lindex $runs 0] source] == -14.0} "the walk starts low"
}

case search_fails_without_a_rise {
    expect_error { eff::search falling_drift -14.0 2.0 4.0 5 }
    expect_error { eff::search peaked_drift -4.0 2.0 4.0 5 }
    expect_error { eff::search garbled_drift -14.0 2.0 4.0 5 }
    expect_error { eff::search peaked_drift -14.0 0 4.0 5 }
    expect_error { eff::settled_run {} }
}

case settled_run_both_orders {
    set runs [list [dict create drift 50.0 source -5] [dict create drift -10.0 source -6]]
    expect {[dict get [eff::settled_run $runs] source] == -6}
    expect {[dict get [eff::settled_run [lreverse $runs]] source] == -6} "reversed"
}

case stage_count_from_the_netlist {
    expect {[macro::stages "Xxcc1 pump1 rf x\nXxcc2 pump2 rf x\nXxcc3 pump3 rf x"] == 3}
    expect {[macro::stages "X0 hold1 pump2 pump2 hold1 nfet\nX1 pump2 rf mim\nX2 pump1 rf mim\nX3 pump1 pump1 hold1 hold1 nfet"] == 2} "extracted names, each pump once"
    expect_error { macro::stages "Xxd1a vss vss hold1 hold1 nfet" }
}

case table_file_must_be_whole {
    expect_error { eff::read_table [case_file multiplier_garbled_table.txt] 3 }
    expect_error { eff::read_table [case_file multiplier_missing_table.txt] 3 }
    set table [eff::read_table [case_file multiplier_short_table.txt] 3]
    expect {[llength $table] == 5}
    expect_near [eff::mean $table 1 0 4e-9] 1.5 1e-12 "mean of the case file"
    expect_error { eff::read_table [case_file multiplier_short_table.txt] 2 }
}
