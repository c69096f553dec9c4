set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib figures.tcl]

# RAIL TREND
case rail_rise_sign {
    expect_near [figures::rail_rise_mv 1.400 1.401] 1.0 1e-9
    expect_near [figures::rail_rise_mv 1.401 1.400] -1.0 1e-9
}
case rail_rise_garbled {
    expect_error { figures::rail_rise_mv 1.4 "" }
    expect_error { figures::rail_rise_mv abc 1.4 }
}

# A rail with a known 0.2 uA surplus or deficit in 500 pF rises or falls by 21.9 uV between the two halves.
foreach {name imbalance expected} {rail_imbalance_surplus 0.2u 0.02186 rail_imbalance_deficit -0.2u -0.02186} {
    case $name [string map [list @I $imbalance @E $expected] {
        set dir [file join /tmp junco-wake-tests [pid] @I]
        set text [spice::read_file [case_file rail_imbalance.sp]]
        regsub {\.param imbalance=\S+} $text {.param imbalance=@I} text
        set values [spice::run $dir rail $text]
        set rise [figures::rail_rise_mv [spice::get $values rail_early_v] [spice::get $values rail_late_v]]
        expect_near $rise @E 0.005 "rail_rise_mv"
    }]
}

# HELD RAIL BALANCE
# The same imbalance on a rail held at 1.40 V through 10 Ohm flows into the holding source.
foreach {name imbalance expected} {rail_held_surplus 0.2u 0.2 rail_held_deficit -0.2u -0.2} {
    case $name [string map [list @I $imbalance @E $expected] {
        set dir [file join /tmp junco-wake-tests [pid] held@I]
        set text [spice::read_file [case_file rail_held.sp]]
        regsub {\.param imbalance=\S+} $text {.param imbalance=@I} text
        set values [spice::run $dir held $text]
        expect_near [figures::microamps [spice::get $values held_late_a]] @E 0.005 "held current"
        expect {[figures::settled [spice::get $values held_early_a] [spice::get $values held_late_a]] == 1} "settled"
    }]
}
case carrier_windows_known {
    set windows [figures::carrier_windows 1e-9 100 2.5e-6 4e-6]
    expect_near [dict get $windows held_start] 2.3e-6 1e-15 "held start"
    expect_near [dict get $windows held_middle] 2.4e-6 1e-15 "held middle"
    expect_near [dict get $windows window_start] 3.9e-6 1e-15 "judged start"
    expect_near [dict get $windows window_middle] 3.95e-6 1e-15 "judged middle"
}
case carrier_windows_rejects_overlap {
    expect_error { figures::carrier_windows 1e-9 100 3.95e-6 4e-6 }
    expect_error { figures::carrier_windows 1e-9 100 0.1e-6 4e-6 }
    expect_error { figures::carrier_windows 0 100 2.5e-6 4e-6 }
    expect_error { figures::carrier_windows 1e-9 "" 2.5e-6 4e-6 }
}
case settled_both_orders {
    expect {[figures::settled 1.00e-7 1.15e-7] == 1} "rising within the limit"
    expect {[figures::settled 1.15e-7 1.00e-7] == 1} "falling within the limit"
    expect {[figures::settled 1.00e-7 1.30e-7] == 0} "rising past the limit"
    expect {[figures::settled 1.30e-7 1.00e-7] == 0} "falling past the limit"
    expect {[figures::settled -2.0e-7 -2.1e-7] == 1} "a settled deficit"
}
case settled_garbled {
    expect_error { figures::settled "" 1e-7 }
    expect_error { figures::settled 1e-7 abc }
}
case microamps_sign {
    expect_near [figures::microamps 2.5e-7] 0.25 1e-12
    expect_near [figures::microamps -2.5e-7] -0.25 1e-12
    expect_error { figures::microamps x }
}
case even_split_of_the_rail {
    set lines [macro::even_split 4 1.4]
    expect {[string match "*.ic v(xdut.xmult.pump1)=0.175*" $lines]} "first pump node"
    expect {[string match "*.ic v(xdut.xmult.hold3)=1.05*" $lines]} "last hold node"
    expect {![string match "*hold4*" $lines]} "the last stage holds the rail itself"
    expect {[macro::stages "Xxcc1 pump1 rf\nXxcc2 pump2 rf\nXxd2a hold1 hold1 pump2 pump2"] == 2} "stage count"
    expect_error { macro::even_split 0 1.4 }
    expect_error { macro::stages "no stages here" }
}
case initial_conditions_skip {
    set state [dict create xdut.xmult.pump1 0.3 xdut.xldo.gate 0.75 vrect 1.4]
    set lines [macro::initial_conditions $state {vrect} xdut.xmult.*]
    expect {![string match "*pump1*" $lines]} "multiplier nodes skipped"
    expect {[string match "*xdut.xldo.gate*" $lines] && [string match "*v(vrect)*" $lines]}
}

# ALIVE
case alive_all_held {
    expect {[figures::alive 1.15 1.25 0.01 1.15] == 1}
}
case alive_each_miss {
    expect {[figures::alive 1.13 1.25 0.01 1.15] == 0} "vreg low"
    expect {[figures::alive 1.15 1.27 0.01 1.15] == 0} "vreg high"
    expect {[figures::alive 1.15 1.25 -0.01 1.15] == 0} "rail falling"
    expect {[figures::alive 1.15 1.25 0.01 0.3] == 0} "reset held"
}
case alive_swapped_extremes {
    expect_error { figures::alive 1.25 1.15 0.01 1.15 }
}
case alive_garbled {
    expect_error { figures::alive 1.15 "" 0.01 1.15 }
}

# FURTHER HELD LEVELS
case next_level_none_where_zero_is_bracketed {
    expect {[figures::next_level {{1.35 4.4e-6} {1.65 -2.7e-6}} 0.3 0.8 1.95] eq {}}
}
case next_level_none_within_a_span {
    # Both negative, the line crosses zero at 1.20 V, within one span below 1.35 V.
    expect {[figures::next_level {{1.35 -1e-6} {1.65 -3e-6}} 0.3 0.8 1.95] eq {}}
}
case next_level_below_a_starved_rail {
    # Both negative, zero at 0.90 V: one span below, in either order.
    expect_near [figures::next_level {{1.35 -3e-6} {1.65 -5e-6}} 0.3 0.8 1.95] 1.05 1e-9
    expect_near [figures::next_level {{1.65 -5e-6} {1.35 -3e-6}} 0.3 0.8 1.95] 1.05 1e-9
}
case next_level_above_a_strong_field {
    # Both positive, zero at 2.55 V: one span above, kept at the ceiling.
    expect_near [figures::next_level {{1.35 12e-6} {1.65 9e-6}} 0.3 0.8 1.95] 1.95 1e-9
    expect_near [figures::next_level {{1.35 12e-6} {1.65 9e-6}} 0.3 0.8 2.5] 1.95 1e-9
    expect_near [figures::next_level {{1.35 12e-6} {1.65 9e-6}} 0.2 0.8 2.5] 1.85 1e-9
}
case next_level_kept_at_the_floor {
    expect_near [figures::next_level {{0.95 -3e-6} {1.25 -5e-6}} 0.3 0.8 1.95] 0.8 1e-9
    expect {[figures::next_level {{0.8 -2e-6} {1.1 -3e-6} {1.4 -4e-6}} 0.3 0.8 1.95] eq {}}
}
case next_level_starved_and_rising {
    # Both negative and rising with the rail, as where the multiplier fades: a span further down.
    expect_near [figures::next_level {{1.35 -2e-6} {1.65 -1e-6}} 0.3 0.8 1.95] 1.05 1e-9
    expect_near [figures::next_level {{1.65 -1e-6} {1.35 -2e-6}} 0.3 0.8 1.95] 1.05 1e-9
    # Both positive and falling slowly stays a span up.
    expect_near [figures::next_level {{1.35 1e-6} {1.65 2e-6}} 0.3 0.8 1.95] 1.95 1e-9
}
case next_level_garbled {
    expect_error { figures::next_level {{1.35 x} {1.65 -2e-6}} 0.3 0.8 1.95 }
    # Rising through zero has no settled level.
    expect_error { figures::next_level {{1.35 -1e-6} {1.65 1e-6}} 0.3 0.8 1.95 }
    expect_error { figures::next_level {{1.35 -3e-6} {1.65 -5e-6}} 0 0.8 1.95 }
}

# STARVED RAIL
case starved_at_the_floor {
    expect {[figures::starved {{1.35 -1.86e-6} {1.65 -2.03e-6} {1.05 -1.97e-6} {0.8 -1.9e-6}} 0.8] == 1}
    expect {[figures::starved {{0.8 -1.9e-6} {1.35 -1.86e-6}} 0.8] == 1}
}
case starved_not_while_one_level_feeds {
    expect {[figures::starved {{1.35 -1.86e-6} {0.8 0.1e-6}} 0.8] == 0}
    expect {[figures::starved {{0.8 0.1e-6} {1.35 -1.86e-6}} 0.8] == 0}
}
case starved_not_above_the_floor {
    expect {[figures::starved {{1.35 -1.86e-6} {1.05 -1.97e-6}} 0.8] == 0}
}
case starved_garbled {
    expect_error { figures::starved {} 0.8 }
    expect_error { figures::starved {{0.8}} 0.8 }
    expect_error { figures::starved {{0.8 x}} 0.8 }
    expect_error { figures::starved {{0.8 -1e-6}} "" }
}

# ALIVE IN A STRONG FIELD
case field_alive_all_inside {
    expect {[figures::field_alive 1.15 1.25 1.45 1.90 1.15] == 1}
}
case field_alive_each_miss {
    expect {[figures::field_alive 1.13 1.25 1.45 1.90 1.15] == 0} "vreg low"
    expect {[figures::field_alive 1.15 1.27 1.45 1.90 1.15] == 0} "vreg high"
    expect {[figures::field_alive 1.15 1.25 1.36 1.38 1.15] == 0} "rail sagging below the range"
    expect {[figures::field_alive 1.15 1.25 1.45 1.97 1.15] == 0} "rail past the limiter's ceiling"
    expect {[figures::field_alive 1.15 1.25 1.45 1.90 0.3] == 0} "reset held"
}
case field_alive_swapped_extremes {
    expect_error { figures::field_alive 1.15 1.25 1.90 1.45 1.15 }
    expect_error { figures::field_alive 1.25 1.15 1.45 1.90 1.15 }
}
case field_alive_garbled {
    expect_error { figures::field_alive 1.15 1.25 "" 1.90 1.15 }
}

# RESET AND ERRORS
case released_levels {
    expect {[figures::released 1.19 1.2] == 1}
    expect {[figures::released 0.5 1.2] == 0}
    expect {[figures::released 0.0 0.0] == 0}
}
case error_pct_both_sides {
    expect_near [figures::error_pct 1.26 1.2] 5.0 1e-9
    expect_near [figures::error_pct 1.14 1.2] 5.0 1e-9
    expect_near [figures::error_pct 1.2 1.2] 0.0 1e-12
    expect_error { figures::error_pct 1.2 0 }
}
case dbm_known {
    expect_near [figures::dbm 1e-4] -10.0 1e-9
    expect_near [figures::dbm 1e-3] 0.0 1e-9
    expect_error { figures::dbm -1e-4 }
    expect_error { figures::dbm "" }
}

# SETTLED STATE
case state_last_point {
    set state [macro::read_state [case_file state_good.state]]
    expect_near [dict get $state vrect] 1.4 1e-12
    expect_near [dict get $state xdut.xldo.gate] 0.75 1e-12
    expect {![dict exists $state i(vforce)]} "currents are left out"
    set lines [macro::initial_conditions $state]
    expect {[string match "*.ic v(xdut.xldo.gate)=0.75*" $lines]}
}
case state_garbled {
    expect_error { macro::read_state [case_file state_garbled.state] }
}
case state_missing {
    expect_error { macro::read_state [case_file no_such_state.state] }
}
case trim_straps_code {
    set lines [macro::trim_straps 9]
    expect {[string match "*rtrim0 trim0 vrect 1k*rtrim1 trim1 0 1k*rtrim3 trim3 vrect 1k*" $lines]}
    expect_error { macro::trim_straps 16 }
    expect_error { macro::trim_straps x }
}

# NGSPICE OUTPUT
case figures_parse {
    set values [spice::figures "vreg_v = 1.2\nnoise line\nalive = 1\nvreg_v = 1.21\nbad = xyz"]
    expect_near [dict get $values vreg_v] 1.21 1e-12
    expect {![dict exists $values bad]}
    expect_error { spice::get $values missing_figure }
}

# SETTLING
case drift_known_change {
    expect {abs([figures::drift 1.2000 1.2005 1.2e-3 vreg] - 0.0005) < 1e-9}
    expect {abs([figures::drift 1.2005 1.2000 1.2e-3 vreg] + 0.0005) < 1e-9} "a falling value keeps its sign"
}

case drift_over_limit_fails {
    expect_error {figures::drift 1.1950 1.2000 1.2e-3 vreg}
    expect_error {figures::drift 1.2000 1.1950 1.2e-3 vreg}
    expect {abs([figures::drift 1.1995 1.2000 1.2e-3 vreg] - 0.0005) < 1e-9} "half the limit passes"
}

case drift_bad_input {
    expect_error {figures::drift {} 1.2 1.2e-3 vreg}
    expect_error {figures::drift 1.2 volt 1.2e-3 vreg}
    expect_error {figures::drift 1.2 1.2 nan vreg}
}

# SETTLED LEVEL
# A rail source of 2.0 V behind 20 kOhm gives +5 uA at 1.90 V and -5 uA at 2.10 V.
case balance_level_known {
    expect_near [figures::balance_level 1.90 5e-6 2.10 -5e-6] 2.0 1e-9
    expect_near [figures::balance_level 1.60 0.93e-6 1.70 -1.37e-6] 1.640435 1e-5
}
case balance_level_extrapolated {
    expect_near [figures::balance_level 1.60 3e-6 1.70 1e-6] 1.75 1e-9
    expect_near [figures::balance_level 1.60 -1e-6 1.70 -3e-6] 1.55 1e-9
}
case balance_level_refused {
    expect_error { figures::balance_level 1.70 -1e-6 1.60 1e-6 }
    expect_error { figures::balance_level 1.60 -1e-6 1.70 1e-6 }
    expect_error { figures::balance_level 1.60 1e-6 1.70 1e-6 }
    expect_error { figures::balance_level 1.60 10e-6 1.70 9e-6 }
    expect_error { figures::balance_level 1.60 "" 1.70 1e-6 }
    expect_error { figures::balance_level 1.60 1e-6 nan -1e-6 }
}
case level_offset_sign {
    expect_near [figures::level_offset_mv 0.1e-6 -20e-6] 5.0 1e-9
    expect_near [figures::level_offset_mv -0.1e-6 -20e-6] -5.0 1e-9
    expect_error { figures::level_offset_mv 0.1e-6 20e-6 }
    expect_error { figures::level_offset_mv x -20e-6 }
}
case balance_pair_crossing {
    set points {{1.30 4e-6} {1.50 1e-6} {1.70 -2e-6}}
    expect {[figures::balance_pair $points] eq {1.50 1e-6 1.70 -2e-6}} "pair across zero"
    expect {[figures::balance_pair [lreverse $points]] eq {1.50 1e-6 1.70 -2e-6}} "pair across zero, given in reverse"
    expect {[figures::balance_pair {{1.30 -1e-6} {1.50 -3e-6} {1.70 -6e-6}}] eq {1.30 -1e-6 1.50 -3e-6}} "all below zero"
    expect {[figures::balance_pair {{1.70 1e-6} {1.50 3e-6} {1.30 6e-6}}] eq {1.50 3e-6 1.70 1e-6}} "all above zero"
}
case balance_pair_wander_near_the_level {
    # The two highest read in the wrong order: the outermost two give the line, in either order.
    set points {{1.35 3.73e-6} {1.65 0.157e-6} {1.663 0.296e-6}}
    expect {[figures::balance_pair $points] eq {1.35 3.73e-6 1.663 0.296e-6}} "got [figures::balance_pair $points]"
    expect {[figures::balance_pair [lreverse $points]] eq {1.35 3.73e-6 1.663 0.296e-6}}
    expect_near [figures::aimed_level {*}[figures::balance_pair $points]] 1.6900 1e-3
    # The same below zero.
    set points {{0.8 -0.3e-6} {0.812 -0.1e-6} {1.1 -3e-6}}
    expect {[figures::balance_pair $points] eq {0.8 -0.3e-6 1.1 -3e-6}} "got [figures::balance_pair $points]"
}
case balance_pair_refused {
    expect_error { figures::balance_pair {{1.30 1e-6}} }
    expect_error { figures::balance_pair {{1.30 1e-6} {1.50}} }
    expect_error { figures::balance_pair {{1.30 1e-6} {1.50 x}} }
}

# SETTLED LEVEL
case level_settled_near_zero {
    expect {[figures::level_settled 12e-9 10e-9 0.4] == 1}
    expect {[figures::level_settled -31e-9 -26e-9 -1.3] == 1}
}
case level_settled_each_miss {
    expect {[figures::level_settled 10e-9 40e-9 0.4] == 0} "held current still moving"
    expect {[figures::level_settled 12e-9 10e-9 6.0] == 0} "level too far above"
    expect {[figures::level_settled 12e-9 10e-9 -6.0] == 0} "level too far below"
    # At the limiter's knee: 0.59 uA held, which the steep slope across the knee reads as 0.17 mV.
    expect {[figures::level_settled 0.591e-6 0.594e-6 0.171] == 0} "held current at the knee"
    expect {[figures::level_settled -0.591e-6 -0.594e-6 -0.171] == 0} "held current at the knee, negative"
    expect {[figures::level_settled 0.19e-6 0.188e-6 2.6] == 1} "near the knee, on its local slope"
    expect {[figures::level_settled 0.25e-6 0.25e-6 0.3] == 0} "just over the held limit"
}
case level_settled_under_the_clamp {
    # 47 nA of creep on a local slope of 200 uA/V across a 10 mV bracket moves the level 0.24 mV.
    expect {[figures::level_settled 0.030e-6 0.077e-6 0.4 -200e-6 0.01] == 1}
    expect {[figures::level_settled 0.077e-6 0.030e-6 0.15 -200e-6 0.01] == 1}
    # The same creep on the pumps' own 10 uA/V moves it 4.7 mV.
    expect {[figures::level_settled 0.030e-6 0.077e-6 0.4 -10e-6 0.01] == 0}
    # A wide bracket's slope is not the local one.
    expect {[figures::level_settled 0.030e-6 0.077e-6 0.4 -200e-6 0.3] == 0}
    # No bracket.
    expect {[figures::level_settled 0.030e-6 0.077e-6 0.4 -200e-6 0] == 0}
    # The held limit and the offset still apply.
    expect {[figures::level_settled 0.230e-6 0.277e-6 1.4 -200e-6 0.01] == 0}
}
case level_settled_garbled {
    expect_error { figures::level_settled 0.03e-6 0.077e-6 0.4 x 0.01 }
    expect_error { figures::level_settled 0.03e-6 0.077e-6 0.4 -200e-6 "" }
    expect_error { figures::level_settled 12e-9 10e-9 "" }
    expect_error { figures::level_settled x 10e-9 0.4 }
}

# AIMED LEVEL
case aimed_level_on_the_line_inside_a_bracket {
    expect_near [figures::aimed_level 1.35 4.4262e-6 1.65 -2.6952e-6] 1.53646 1e-4
}
case aimed_level_middle_at_the_knee {
    # 0.585 uA at 1.65 V and -392 uA at 1.763 V: the line lands 0.2 mV above 1.65 V.
    expect_near [figures::aimed_level 1.65 0.585e-6 1.763 -392e-6] 1.7065 1e-9
    expect_near [figures::aimed_level 1.65 392e-6 1.763 -0.585e-6] 1.7065 1e-9
}
case aimed_level_outside_a_bracket_on_the_line {
    # Both held currents negative: the line is extrapolated below the pair, as before.
    expect_near [figures::aimed_level 1.35 -2.0418e-6 1.65 -9.4791e-6] 1.26764 1e-4
}
case aimed_level_kept_within_a_span {
    # Two close levels at the limiter's knee put the line at 1.8285 V: the aim stops one span on.
    expect_near [figures::aimed_level 1.7896 0.133e-6 1.8058 0.0775e-6] 1.8220 1e-4
    # The same below the pair.
    expect_near [figures::aimed_level 0.8 -0.0775e-6 0.8162 -0.133e-6] 0.7838 1e-4
}
case aimed_level_refused {
    expect_error { figures::aimed_level 1.7896 0.0775e-6 1.8058 0.133e-6 }
    expect_error { figures::aimed_level 1.8058 0.133e-6 1.7896 0.0775e-6 }
    expect_error { figures::aimed_level 1.35 x 1.65 -2e-6 }
}
