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
