set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]

# The measurement of bench/ldo_loop.sp, run on a network with known poles.
proc loop_control {} {
    set text [spice::read_file [file join $::root bench ldo_loop.sp]]
    set start [string first ".control" $text]
    set stop [string first ".endc" $text]
    if {$start < 0 || $stop < 0} {
        error "no control block in bench/ldo_loop.sp"
    }
    return [string range $text $start [expr {$stop + 4}]]
}

proc loop_run {case} {
    set network [spice::read_file [case_file $case]]
    set dir [file join /tmp ldo_loop_test_[pid]]
    return [spice::run $dir [file rootname $case] "$network\n[loop_control]\n.end\n"]
}

# MARGINS OF THE KNOWN LOOP
# T = 1000 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), poles in Hz.
proc loop_magnitude {f poles} {
    set gain 1000.0
    foreach pole $poles { set gain [expr {$gain / hypot(1.0, $f / $pole)}] }
    return $gain
}

proc loop_phase {f poles} {
    set phase 0.0
    foreach pole $poles { set phase [expr {$phase - atan($f / $pole) * 180.0 / acos(-1)}] }
    return $phase
}

proc loop_solve {poles what} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {$what eq "unity"} {
            set above [expr {[loop_magnitude $middle $poles] > 1.0}]
        } else {
            set above [expr {[loop_phase $middle $poles] > -180.0}]
        }
        if {$above} { set low $middle } else { set high $middle }
    }
    return $low
}

proc loop_margins {poles} {
    set ugf [loop_solve $poles unity]
    set f180 [loop_solve $poles phase]
    set pm [expr {180.0 + [loop_phase $ugf $poles]}]
    set gm [expr {-20.0 * log10([loop_magnitude $f180 $poles])}]
    return [list $pm $gm [expr {$ugf / 1000.0}]]
}

case ldo_loop_light_load_worst {
    set values [loop_run ldo_loop_light_worst.sp]
    lassign [loop_margins {10 20e3 1e6}] pm gm ugf
    lassign [loop_margins {10 200e3 1e6}] pm_heavy gm_heavy ugf_heavy
    expect_near [spice::get $values pm_deg] $pm 0.5 pm_deg
    expect_near [spice::get $values pm_light_deg] $pm 0.5 pm_light_deg
    expect_near [spice::get $values pm_heavy_deg] $pm_heavy 0.5 pm_heavy_deg
    expect_near [spice::get $values gm_db] [expr {min($gm, $gm_heavy)}] 0.3 gm_db
    expect_near [spice::get $values ugf_light_khz] $ugf [expr {0.02 * $ugf}] ugf_light_khz
    expect_near [spice::get $values ugf_khz] [expr {max($ugf, $ugf_heavy)}] [expr {0.02 * $ugf_heavy}] ugf_khz
}

# With rst high the toy's second pole is ten times higher, and those margins stay out of pm_deg.
case ldo_loop_held_state_apart {
    set values [loop_run ldo_loop_light_worst.sp]
    lassign [loop_margins {10 20e3 1e6}] pm
    lassign [loop_margins {10 200e3 1e6}] pm_held_light
    lassign [loop_margins {10 2e6 1e6}] pm_held_heavy
    expect {$pm_held_light > $pm + 10}
    expect_near [spice::get $values pm_reset_light_deg] $pm_held_light 0.5 pm_reset_light_deg
    expect_near [spice::get $values pm_reset_heavy_deg] $pm_held_heavy 0.5 pm_reset_heavy_deg
    expect_near [spice::get $values pm_deg] $pm 0.5 pm_deg
}

case ldo_loop_heavy_load_worst {
    set values [loop_run ldo_loop_heavy_worst.sp]
    lassign [loop_margins {10 20e3 1e6}] pm_light
    lassign [loop_margins {10 2e3 1e6}] pm_heavy gm_heavy
    expect {$pm_heavy < $pm_light - 20}
    expect_near [spice::get $values pm_deg] $pm_heavy 0.5 pm_deg
    expect_near [spice::get $values pm_light_deg] $pm_light 0.5 pm_light_deg
    expect_near [spice::get $values gm_db] $gm_heavy 0.3 gm_db
}

# The margin at the sweep's end (100 MHz) stands in where the phase never reaches -180 degrees.
case ldo_loop_two_poles_bound_at_the_sweep_end {
    set values [loop_run ldo_loop_two_poles.sp]
    lassign [loop_margins {10 20e3 1e12}] pm_light
    lassign [loop_margins {10 200e3 1e12}] pm_heavy
    set gm_light [expr {-20.0 * log10([loop_magnitude 100e6 {10 20e3}])}]
    set gm_heavy [expr {-20.0 * log10([loop_magnitude 100e6 {10 200e3}])}]
    expect {$gm_heavy < $gm_light - 10}
    expect_near [spice::get $values pm_light_deg] $pm_light 0.5 pm_light_deg
    expect_near [spice::get $values pm_heavy_deg] $pm_heavy 0.5 pm_heavy_deg
    expect_near [spice::get $values pm_deg] [expr {min($pm_light, $pm_heavy)}] 0.5 pm_deg
    expect_near [spice::get $values gm_db] $gm_heavy 0.3 gm_db
}

case ldo_loop_no_crossing_fails {
    expect_error {spice::get [loop_run ldo_loop_no_crossing.sp] pm_deg}
}

case ldo_loop_missing_case_fails {
    expect_error {loop_run ldo_loop_missing.sp}
}
