source [file join [file dirname [info script]] .. model blocks.tcl]

proc case_text {name} {
    return [spice::read_file [case_file $name]]
}

# NETLIST VALUES
case value_reads_scales_and_corner_products {
    expect_near [expr [blocks::value 8.23f]] 8.23e-15 1e-20 "femto"
    expect_near [expr [blocks::value 2.5p]] 2.5e-12 1e-18 "pico"
    expect_near [expr [blocks::value 1.1061e-14]] 1.1061e-14 1e-20 "plain"
    expect {[blocks::value '1.1e-14*sw_pw_dnw_cj/0.0003824'] eq "1.1e-14*sw_pw_dnw_cj/0.0003824"} "corner product"
    expect_error {blocks::value 8.23q}
    expect_error {blocks::value {1.0e-14+x}}
}

# MULTIPLIER CELL
# The schematic's two stages: the diode into pump1 has its body on the cathode, and each pump
# node carries its own well estimate; the bottom plates are the pin's.
case cell_reads_the_schematic {
    set cell [blocks::multiplier_cell [case_text model_schematic.spice]]
    expect {[dict get $cell stages] == 2} "stages"
    expect {[dict get $cell width] == 9 && [dict get $cell length] == 0.35 && [dict get $cell fingers] == 2} "device"
    expect {[dict get $cell body] eq "cathode"} "body"
    expect {[dict get $cell coupling_device] eq "sky130_fd_pr__cap_mim_m3_1 W=20 L=20"} "coupling"
    expect {[llength [dict get $cell node]] == 2} "two wells on pump nodes, none from the hold nodes"
    expect {[llength [dict get $cell bottom]] == 2} "two bottom plates"
    expect {[llength [dict get $cell coupling_extra]] == 0} "no extra coupling"
    expect_near [expr [join [dict get $cell bottom] +]] 16.46e-15 1e-20 "bottom plates"
}

# The extraction's order of pins and capacitors: pump-to-pin capacitors add to the coupling,
# pump-to-pump ones carry nothing, and the hold node's pin capacitor is the pin's.
case cell_reads_the_extraction {
    set cell [blocks::multiplier_cell [case_text model_extracted.spice]]
    expect {[dict get $cell stages] == 2} "stages"
    expect {[dict get $cell body] eq "anode"} "body on the anode"
    expect {[dict get $cell coupling_device] eq "sky130_fd_pr__cap_mim_m3_1 W=20 L=20"} "coupling"
    expect_near [expr [join [dict get $cell coupling_extra] +]] 7.2e-14 1e-20 "coupling extras"
    expect_near [expr [join [dict get $cell node] +]] 3.8e-14 1e-20 "node capacitors"
    expect_near [expr [join [dict get $cell bottom] +]] 1.0405e-13 1e-20 "pin capacitors"
    expect {[blocks::added_well $cell 1.4] == 0.0} "wells already in the netlist"
}

case cell_rejects_a_garbled_multiplier {
    expect_error {blocks::multiplier_cell [case_text model_body_elsewhere.spice]}
    expect_error {blocks::multiplier_cell [case_text multiplier_garbled.spice]}
    expect_error {blocks::multiplier_cell "* nothing here\n"}
    set text [string map {"X1 rf pump1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20" ""} [case_text model_extracted.spice]]
    expect_error {blocks::multiplier_cell $text}
}

# PARAMETER FILES
case params_round_trip {
    set path [file join /tmp junco-wake-tests [pid] blocks params.txt]
    file mkdir [file dirname $path]
    blocks::write_params $path [dict create stages 12 von_v 0.54 rd_ohm 1948.2]
    set keys [blocks::read_params $path]
    expect {[dict get $keys stages] == 12 && [dict get $keys von_v] == 0.54 && [dict get $keys rd_ohm] == 1948.2} "values"
    expect_error {blocks::write_params $path [dict create rd_ohm 1.9k]}
    expect_error {blocks::read_params [case_file model_params_garbled.txt]}
    expect_error {blocks::read_params [case_file missing.txt]}
}

case reverse_keys_number_the_table {
    set path [file join /tmp junco-wake-tests [pid] blocks reverse.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "0.005 0.0\n0.010 1e-12\n0.015 3e-12"
    close $handle
    set keys [blocks::reverse_keys $path]
    expect {[dict get $keys reverse_count] == 3} "count"
    expect {[dict get $keys reverse_v_2] == 0.015 && [dict get $keys reverse_a_1] == 1e-12} "entries"
    set handle [open $path w]
    puts $handle "0.005 0.0\n0.010"
    close $handle
    expect_error {blocks::reverse_keys $path}
}

# TOP-LEVEL STORAGE
case storage_keeps_the_nets_that_the_deck_has {
    set lines [blocks::storage [case_text model_top.spice] {vrect vreg vref}]
    expect {[string match "*xcstore_top 0 vrect 0 0 sky130_fd_pr__nfet_01v8 w=20*m=161*" $lines]} "storage device on ground"
    expect {[string match "*cw_vref_top vref 0 20f*" $lines]} "wire load"
    expect {![string match "*cw_rf*" $lines] && ![string match "*xmult*" $lines]} "pin load and block left out"
    expect_error {blocks::storage [case_text model_top.spice] {vreg}}
    expect_error {blocks::storage "* no top\n" {vrect}}
}

case load_reads_the_tag_load {
    set keys [blocks::load]
    expect_near [dict get $keys load_a] 2e-6 1e-12 "current"
    expect_near [dict get $keys load_per_v] 25 1e-9 "scale"
}

# AGREEMENT FIGURES
case errors_of_model_against_transistors {
    expect_near [blocks::error_pct 4.5 5.0] 10.0 1e-9 "model below"
    expect_near [blocks::error_pct 5.5 5.0] 10.0 1e-9 "model above"
    expect_near [blocks::error_pct 5.0 4.5] [expr {100.0 / 9}] 1e-9 "the transistors' figure is the base"
    expect_near [blocks::error_mv 1.085 1.103] 18.0 1e-6 "mV below"
    expect_near [blocks::error_mv 1.103 1.085] 18.0 1e-6 "mV above"
    expect_error {blocks::error_pct 4.5 0}
    expect_error {blocks::error_pct none 5.0}
    expect_error {blocks::error_mv 1.1 {}}
}

# LDO APPROACH
# Gaps of a known pair: 0.15 V closing with 0.6 us and 0.16 V with 20 us.
proc gap {t} {
    return [expr {0.15 * exp(-$t / 0.6e-6) + 0.16 * exp(-$t / 20e-6)}]
}

case approach_fit_recovers_two_exponentials {
    lassign [blocks::approach_fit [gap 0] [gap 0.5e-6] [gap 10e-6] [gap 20e-6]] fraction fast slow
    expect_near $slow 20e-6 0.1e-6 "slow time constant"
    expect_near $fraction [expr {0.15 / 0.31}] 0.005 "fast fraction"
    expect_near $fast 0.6e-6 0.02e-6 "fast time constant"
}

# Settled by 20 us: one exponential of 1 us through the 0.5 us point.
case approach_fit_takes_one_exponential_when_settled {
    set delta 0.2
    lassign [blocks::approach_fit $delta [expr {$delta * exp(-0.5)}] [expr {$delta * exp(-10)}] [expr {$delta * exp(-20)}]] fraction fast slow
    expect_near $fraction 1.0 1e-9 "all fast"
    expect_near $fast 1e-6 1e-9 "time constant"
    expect_near $slow 1e-6 1e-9 "the same"
}

# Boost that ended above the settled level, or a gap closed within 0.5 us: nothing to fit.
case approach_fit_passes_over_a_closed_gap {
    expect {[blocks::approach_fit -0.1 -0.05 -0.01 -0.001] eq {1.0 0.5e-6 0.5e-6}} "overshoot"
    expect {[blocks::approach_fit 0.2 0.0 0.0 0.0] eq {1.0 0.5e-6 0.5e-6}} "closed at once"
    expect {[blocks::approach_fit 0.2 0.25 0.1 0.05] eq {1.0 0.5e-6 0.5e-6}} "opening first"
}

# The held approach after boost, read at 0.1, 0.3 and 0.6 us: 0.05 V closing with 60 ns and
# 0.08 V with 0.35 us.
proc held_gap {t} {
    return [expr {0.05 * exp(-$t / 60e-9) + 0.08 * exp(-$t / 0.35e-6)}]
}

case approach_fit_at_given_times {
    lassign [blocks::approach_fit [held_gap 0] [held_gap 0.1e-6] [held_gap 0.3e-6] [held_gap 0.6e-6] \
        0.1e-6 0.3e-6 0.6e-6] fraction fast slow
    expect_near $slow 0.35e-6 0.01e-6 "slow time constant"
    expect_near $fraction [expr {0.05 / 0.13}] 0.02 "fast fraction"
    expect_near $fast 60e-9 10e-9 "fast time constant"
    expect {[blocks::approach_fit -0.1 -0.05 -0.01 -0.001 0.1e-6 0.3e-6 0.6e-6] eq {1.0 0.1e-6 0.1e-6}} "closed gap"
}

# A held approach that passes the settled level: 0.3 V to close, a jump of 60 mV and then 30 mV/us,
# so the gaps are 0.222 V at 0.6 us, 0.06 V at 6 us and -0.05 V at 12 us.
case held_fit_reads_the_slew_after_an_overshoot {
    lassign [blocks::held_fit 0.3 0.222 0.06 -0.05] fraction fast slow slew
    expect_near $slew 30e3 1 "slew"
    expect_near $fraction 0.2 1e-6 "jump"
    expect_near $fast 0.2e-6 1e-12 "jump time constant"
    expect_near $slow [expr {0.6e-6 / log(0.3 / 0.222)}] 1e-12 "tail time constant"
}

# Without an overshoot the two exponentials stand and nothing limits the slew.
case held_fit_keeps_the_exponentials_otherwise {
    lassign [blocks::held_fit [held_gap 0] [held_gap 0.6e-6] [held_gap 6e-6] [held_gap 12e-6]] fraction fast slow slew
    expect {[list $fraction $fast $slow] eq [blocks::approach_fit [held_gap 0] [held_gap 0.6e-6] [held_gap 6e-6] [held_gap 12e-6] 0.6e-6 6e-6 12e-6]} "same fit"
    expect {$slew >= 1e9} "no slew limit"
    expect_near [lindex [blocks::held_fit 0.3 0.06 0.222 -0.05] 3] 1e9 1 "opening gap, no slew"
}

case held_fit_rejects_garbled_gaps {
    expect_error {blocks::held_fit 0.3 {} 0.06 -0.05}
    expect_error {blocks::held_fit 0.3 0.222 0.06 -0.05x}
}

case approach_fit_rejects_garbled_times {
    expect_error {blocks::approach_fit 0.13 0.08 0.03 0.01 0.3e-6 0.1e-6 0.6e-6}
    expect_error {blocks::approach_fit 0.13 0.08 0.03 0.01 0.1e-6 0.3e-6 0.3e-6}
    expect_error {blocks::approach_fit 0.13 0.08 0.03 0.01 0 0.3e-6 0.6e-6}
    expect_error {blocks::approach_fit 0.13 0.08 0.03 0.01 0.1u 0.3e-6 0.6e-6}
}

case approach_fit_rejects_garbled_gaps {
    expect_error {blocks::approach_fit 0.2 {} 0.01 0.001}
    expect_error {blocks::approach_fit 0.2 0.1 0.0l 0.001}
}

# POWER-GOOD FIT
# A level of 1.15 V and a charge of 0.3 V us decide in 10 us at 1.18 V and in 6 us at 1.20 V.
case good_fit_recovers_level_and_charge {
    set keys [blocks::good_fit 1.18 10e-6 1.20 6e-6]
    expect_near [dict get $keys por_good_v] 1.15 1e-9 "level"
    expect_near [dict get $keys por_good_vs] 0.3e-6 1e-15 "charge"
}

case good_fit_rejects_garbled_decisions {
    expect_error {blocks::good_fit 1.20 6e-6 1.18 10e-6}
    expect_error {blocks::good_fit 1.18 6e-6 1.20 10e-6}
    expect_error {blocks::good_fit 1.18 10e-6 1.20 0}
    expect_error {blocks::good_fit 1.18 10u 1.20 6e-6}
    expect_error {blocks::good_fit 1.18 {} 1.20 6e-6}
}

# LEAD AND DIP FITS
# A tap with gain 1.1 and 10 us behind a rise of 1.3 V in 5 us leads by 0.1 * 0.26 V/us * 10 us *
# (1 - exp(-0.5)) = 0.1023 V at the end, and halves 6.93 us later.
case lead_fit_recovers_gain_and_time {
    lassign [blocks::lead_fit 0.10230 [expr {325e-6 + 10e-6 * log(2.0)}]] gain tau
    expect_near $tau 10e-6 1e-9 "time constant"
    expect_near $gain 1.1 1e-3 "gain"
}

case lead_fit_rejects_garbled_leads {
    expect_error {blocks::lead_fit -0.01 330e-6}
    expect_error {blocks::lead_fit 0.1 324e-6}
    expect_error {blocks::lead_fit 0.1 {}}
}

# A dip of 50 mV recovering with 3 us is 42.3 mV deep after 0.5 us and 11.9 mV after 5 us.
case dip_fit_recovers_depth_and_time {
    set first [expr {0.05 * exp(-0.5 / 3.0)}]
    set second [expr {0.05 * exp(-5.0 / 3.0)}]
    set dip [blocks::dip_fit $first $second 0.5e-6 5e-6]
    expect_near [dict get $dip ref_dip_v] 0.05 1e-6 "depth"
    expect_near [dict get $dip ref_dip_tau_s] 3e-6 1e-9 "time constant"
    set dip [blocks::dip_fit 0.0002 0.0001 0.5e-6 5e-6]
    expect {[dict get $dip ref_dip_v] == 0.0} "no dip"
}

case dip_fit_rejects_garbled_dips {
    expect_error {blocks::dip_fit 0.01 0.02 0.5e-6 5e-6}
    expect_error {blocks::dip_fit 0.02 0.01 5e-6 0.5e-6}
    expect_error {blocks::dip_fit 0.02 x 0.5e-6 5e-6}
}

# A tap with gain 1.1 and 4 us behind a rise of 1.0 V in 2 us leads by 0.1 * 0.5 V/us * 4 us *
# (1 - exp(-0.5)) = 0.07869 V at the end, 0.06128 V 1 us later and 0.01752 V 6 us later.
case late_lead_fit_recovers_gain_and_time {
    set end [expr {0.1 * 0.5e6 * 4e-6 * (1.0 - exp(-0.5))}]
    lassign [blocks::late_lead_fit [expr {$end * exp(-0.25)}] [expr {$end * exp(-1.5)}] 1e-6 6e-6 1.0 2e-6] gain tau
    expect_near $tau 4e-6 1e-9 "time constant"
    expect_near $gain 1.1 1e-6 "gain"
}

case late_lead_fit_without_a_lead {
    expect {[blocks::late_lead_fit 0.01 0.02 1e-6 6e-6 1.0 2e-6] eq {1.0 1e-6}} "rising lead"
    expect {[blocks::late_lead_fit 0.02 -0.01 1e-6 6e-6 1.0 2e-6] eq {1.0 1e-6}} "lag"
}

case late_lead_fit_rejects_garbled_leads {
    expect_error {blocks::late_lead_fit 0.02 0.01 1e-6 6e-6 1.0 0}
    expect_error {blocks::late_lead_fit 0.02 0.01 6e-6 1e-6 1.0 2e-6}
    expect_error {blocks::late_lead_fit 0.02 x 1e-6 6e-6 1.0 2e-6}
}
