set here [file normalize [file join [file dirname [info script]] .. bench]]
source [file join $here lnet.tcl]

case match_gives_fifty_ohm {
    set network [lnet::design 8.7 -155.7]
    lassign [lnet::input $network 8.7 -155.7] r x
    expect_near $r 50 1e-6 resistance
    expect_near $x 0 1e-6 reactance
}

case match_of_a_second_load {
    set network [lnet::design 20 -80]
    lassign [lnet::input $network 20 -80] r x
    expect_near $r 50 1e-6 resistance
    expect_near $x 0 1e-6 reactance
    lassign [lnet::input $network 10 -80] r x
    expect {abs($r - 50) > 5} "a different load is not matched"
}

case coil_loss_follows_its_q {
    set network [lnet::design 8.7 -155.7]
    set w [expr {2 * acos(-1) * 915e6}]
    expect_near [dict get $network resistance] [expr {$w * [dict get $network inductance] / 30.0}] 1e-9 loss
    expect {[dict get $network inductance] > 0 && [dict get $network capacitance] > 0}
}

case match_rejects_what_it_cannot_do {
    expect_error { lnet::design 60 -100 }
    expect_error { lnet::design 0 -100 }
    expect_error { lnet::design 10 500 }
    expect_error { lnet::design abc -100 }
}

case impedance_from_phasors {
    lassign [lnet::impedance {1.0 0.0} [list [expr {10.0 / (100.0 + 2500.0)}] [expr {50.0 / (100.0 + 2500.0)}]]] r x
    expect_near $r 10 1e-9 resistance
    expect_near $x -50 1e-9 "capacitive reactance"
    lassign [lnet::impedance {0.0 1.0} {0.0 0.1}] r x
    expect_near $r 10 1e-9 "rotated resistance"
    expect_near $x 0 1e-9 "rotated reactance"
    expect_error { lnet::impedance {1.0 0.0} {0.0 0.0} }
}

# 10 - j100 ohm: the coil loss settles near 4.083 ohm, so the network passes 10/14.083 of the power.
case source_power_adds_the_coil_loss {
    expect_near [lnet::source_dbm -12.0 10 -100] [expr {-12.0 - 10 * log10(10 / 14.083)}] 0.01 "source power"
    expect_near [lnet::source_dbm -12.0 10 -100] -10.513 0.01 "source power"
    expect {[lnet::source_dbm -12.0 20 -100] < [lnet::source_dbm -12.0 10 -100]} "a larger pin resistance loses less"
}

case source_power_of_an_unmatched_pin {
    expect {[lnet::source_dbm -12.0 60 -100] eq "no match"}
    expect {[lnet::source_dbm -12.0 45 -300] eq "no match"} "the coil loss takes the total past 50 ohm"
    expect_error { lnet::source_dbm -12.0 0 -100 }
    expect_error { lnet::source_dbm abc 10 -100 }
    expect_error { lnet::source_dbm -12.0 10 {} }
}

# 1 kOhm parallel with a Q of 5 is 38.46 - j192.3 ohm in series.
case parallel_pin_as_a_series_load {
    set cin [expr {5.0 / (2 * acos(-1) * 915e6 * 1000.0)}]
    expect_near [lnet::parallel_source_dbm -12.0 1000 $cin] [lnet::source_dbm -12.0 38.4615 -192.3077] 0.001 "series equivalent"
    expect {[lnet::parallel_source_dbm -12.0 1000 $cin] > -12.0} "the network loses power"
    expect_error { lnet::parallel_source_dbm -12.0 -1000 $cin }
    expect_error { lnet::parallel_source_dbm -12.0 1000 garbled }
}

# A value that rises to 4 at 0.8 and falls beyond it: the search must find 0.6 on the rising side.
proc rising_then_falling {amplitude} {
    if {$amplitude <= 0.8} {
        return [list [expr {10.0 * ($amplitude - 0.4)}] rising]
    }
    return [list [expr {4.0 - 10.0 * ($amplitude - 0.8)}] falling]
}

case walk_search_takes_the_rising_side {
    lassign [lnet::walk_search rising_then_falling 0.45 0.05 1.3 8 2.0] amplitude result
    expect_near $amplitude 0.6 0.002 amplitude
    expect {[lindex $result 1] eq "rising"}
    lassign [lnet::walk_search rising_then_falling 0.45 0.05 1.3 8 3.5] amplitude result
    expect_near $amplitude 0.75 0.002 "higher target"
}

case walk_search_finds_nothing_above_the_peak {
    expect {[lnet::walk_search rising_then_falling 0.45 0.05 1.3 8 5.0] eq {}}
}

proc garbled_value {amplitude} { return [list nan?] }

case walk_search_rejects_bad_input {
    expect_error { lnet::walk_search garbled_value 0.45 0.05 1.3 8 2.0 }
    expect_error { lnet::walk_search rising_then_falling 0.45 0 1.3 8 2.0 }
    expect_error { lnet::walk_search rising_then_falling 1.3 0.05 0.45 8 2.0 }
}

case least_count_takes_the_least_power {
    expect {[lnet::least_count {10 -11.8 11 -11.5 12 -11.2} 0.0] == 10}
    expect {[lnet::least_count {10 -11.2 11 -11.5 12 -11.8} 0.0] == 12} "reversed order"
    expect {[lnet::least_count {9 "no match" 10 -11.0 11 -11.1} 0.0] == 11} "no match passed over"
}

case least_count_takes_the_largest_within_the_margin {
    expect {[lnet::least_count {11 -11.09 12 -10.99 13 -10.84} 0.2] == 12}
    expect {[lnet::least_count {11 -10.84 12 -10.99 13 -11.09} 0.2] == 13} "reversed values"
    expect {[lnet::least_count {11 -11.09 12 -10.99 13 -10.84} 0.05] == 11} "tight margin"
}

case least_count_of_nothing_or_garbage {
    expect {[lnet::least_count {9 none 10 "no match"} 0.2] eq {}}
    expect {[lnet::least_count {} 0.2] eq {}}
    expect_error { lnet::least_count {ten -11.0} 0.2 }
    expect_error { lnet::least_count {10 -11.0 11} 0.2 }
}

# 0.8 uA a dB through 2.32 uA at -11 dBm: 2.97 uA is reached at -10.1875 dBm.
case crossing_between_runs {
    expect_near [lnet::crossing_dbm {-11 -10 -9} {2.32e-6 3.12e-6 3.92e-6} 2.97e-6] -10.1875 1e-9 "crossing"
    expect_near [lnet::crossing_dbm {-9 -11 -10} {3.92e-6 2.32e-6 3.12e-6} 2.97e-6] -10.1875 1e-9 "unsorted runs"
    expect_near [lnet::crossing_dbm {-11 -10 -9} {2.32e-6 3.12e-6 3.92e-6} 3.52e-6] -9.5 1e-9 "upper segment"
}

case crossing_beyond_the_runs {
    expect_near [lnet::crossing_dbm {-11 -10 -9} {1.91e-6 2.40e-6 2.84e-6} 3.13e-6] [expr {-9 + 0.29 / 0.44}] 1e-9 "above"
    expect_near [lnet::crossing_dbm {-11 -10 -9} {2.32e-6 3.12e-6 3.92e-6} 2.0e-6] -11.4 1e-9 "below"
    expect_error { lnet::crossing_dbm {-11 -10 -9} {2.32e-6 3.12e-6 3.92e-6} 6.0e-6 }
}

case crossing_rejects_bad_runs {
    expect_error { lnet::crossing_dbm {-11 -10} {3.0e-6 2.0e-6} 2.5e-6 }
    expect_error { lnet::crossing_dbm {-11} {3.0e-6} 2.5e-6 }
    expect_error { lnet::crossing_dbm {-11 -10} {3.0e-6 x} 2.5e-6 }
    expect_error { lnet::crossing_dbm {-11 -11} {2.0e-6 3.0e-6} 2.5e-6 }
}

case network_reads_back {
    set network [lnet::design 37.8 -311]
    set path [file join /tmp junco-wake-tests [pid] lnet.inc]
    file mkdir [file dirname $path]
    lnet::write $path $network 37.8 -311 "the lnet test"
    set back [lnet::read $path]
    foreach key {inductance resistance capacitance} {
        expect_near [dict get $back $key] [dict get $network $key] [expr {1e-5 * [dict get $network $key]}] $key
    }
    set handle [open $path w]
    puts $handle ".subckt lnet src rf vss\ncshunt src vss 1p\n.ends lnet"
    close $handle
    expect_error { lnet::read $path }
    expect_error { lnet::read [file join /tmp junco-wake-tests [pid] missing.inc] }
}
