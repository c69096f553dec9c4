set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

set finish [orfs::read_file [case_file flow_finish.rpt]]
set route [orfs::read_file [case_file flow_route.log]]
set drc [orfs::read_file [case_file flow_drc.lyrdb]]

# SLACK
case flow_slacks_known {
    set slacks [orfs::slacks $::finish]
    expect_near [dict get $slacks setup] 9.13 1e-9 "setup slack"
    expect_near [dict get $slacks hold] 0.33 1e-9 "hold slack"
    expect {[dict get $slacks setup_corner] eq "slow"}
    expect {[dict get $slacks hold_corner] eq "fast"}
}

case flow_slacks_violated_keep_sign {
    set text [string map {"9.13   slack (MET)" "-1.27   slack (VIOLATED)" "worst slack max 9.13" "worst slack max -1.27"} $::finish]
    expect_near [dict get [orfs::slacks $text] setup] -1.27 1e-9 "setup slack"
    set text [string map {"0.33   slack (MET)" "-0.04   slack (VIOLATED)"} $::finish]
    expect_near [dict get [orfs::slacks $text] hold] -0.04 1e-9 "hold slack"
}

case flow_slacks_reject_unjudged_paths {
    # Each edit leaves a report whose slack cannot be trusted.
    foreach edit {
        {"0.33   slack (MET)" "INF   slack (MET)"}
        {"9.13   slack (MET)" "inf   slack (MET)"}
        {"0.33   slack (MET)" "-0.33   slack (MET)"}
        {"9.13   slack (MET)" "9.13   slack (VIOLATED)"}
        {"worst slack max 9.13" "worst slack max 7.13"}
        {"worst slack max 9.13" "worst slack max INF"}
        {"Startpoint: vreg_hi (input port clocked by virtual)" "Startpoint: vreg_hi (input port)"}
        {"Endpoint: boost (output port clocked by virtual)" "Endpoint: boost (output port)"}
        {"Path Type: min" "Path Type: max"}
        {"Corner: slow" ""}
        {"finish report_checks -path_delay max" "finish report_checks"}
    } {
        expect_error {orfs::slacks [string map $edit $::finish]}
    }
    expect_error {orfs::path_slack "No paths found.\n" min}
    expect_error {orfs::slacks ""}
    expect_error {orfs::slacks "garbled\n"}
    expect_error {orfs::read_file [case_file flow_missing.rpt]}
}

case flow_corners_loaded {
    set log "read_liberty -corner slow /pdk/ss.lib\nread_liberty -corner fast /pdk/ff.lib\n"
    orfs::check_corners $log {slow fast}
    expect_error {orfs::check_corners "read_liberty -corner slow /pdk/ss.lib\n" {slow fast}}
    expect_error {orfs::check_corners "read_liberty /pdk/tt.lib\n" {slow fast}}
}

# VIOLATIONS
case flow_violations_known {
    set counts [orfs::violations $::route $::finish 1 $::drc]
    expect {[dict get $counts route] == 0} "the router's last iteration"
    expect {[dict get $counts antenna_nets] == 0 && [dict get $counts antenna_pins] == 0} "antenna check after repair"
    expect {[dict get $counts slew] == 0 && [dict get $counts fanout] == 0 && [dict get $counts capacitance] == 0}
    expect {[dict get $counts drc] == 1}
}

case flow_violations_last_count_wins {
    set reversed [string map {"= 14." "= 0." "= 0." "= 14." "Found 2 net" "Found 0 net" "Found 0 net" "Found 2 net"} $::route]
    set counts [orfs::violations $reversed $::finish 1 $::drc]
    expect {[dict get $counts route] == 14}
    expect {[dict get $counts antenna_nets] == 2}
    set counts [orfs::violations $::route [string map {"max cap violation count 0" "max cap violation count 5"} $::finish] 1 $::drc]
    expect {[dict get $counts capacitance] == 5}
}

case flow_violations_reject_garbled {
    expect_error {orfs::violations "" $::finish 1 $::drc}
    expect_error {orfs::violations [string map {"Number of violations = 0." "Number of violations = many."} $::route] $::finish 1 $::drc}
    expect_error {orfs::violations [string map {"ANT-0001" "ANT-9999"} $::route] $::finish 1 $::drc}
    expect_error {orfs::violations $::route [string map {"max slew violation count 0" "max slew violation count"} $::finish] 1 $::drc}
    expect_error {orfs::violations $::route "" 1 $::drc}
    expect_error {orfs::violations $::route $::finish 0 $::drc}
    expect_error {orfs::violations $::route $::finish "" $::drc}
    expect_error {orfs::violations $::route $::finish -1 $::drc}
    expect_error {orfs::violations $::route $::finish 1 ""}
    expect_error {orfs::violations $::route $::finish 1 [string map {<category> <group>} $::drc]}
}

# LVS
case flow_lvs_verdict {
    set report [orfs::read_file [case_file flow_lvs.out]]
    expect {[orfs::lvs_match $report] == 1} "unique match"
    expect {[orfs::lvs_match [string map {"Circuits match uniquely." "Netlists do not match."} $report]] == 0}
    expect {[orfs::lvs_match [string map {"Circuits match uniquely." "Top level cell failed pin matching."} $report]] == 0}
    expect {[orfs::lvs_match "$report\nProperty errors were found.\n"] == 0}
    expect {[orfs::lvs_match [string map {"Final result: " "Final result:\n"} $report]] == 1} "verdict on the next line"
}

case flow_lvs_rejects_garbled {
    set report [orfs::read_file [case_file flow_lvs.out]]
    expect_error {orfs::lvs_match ""}
    expect_error {orfs::lvs_match [string map {"Final result" "Result"} $report]}
    expect_error {orfs::lvs_match "$report\n$report"}
    expect_error {orfs::lvs_match "Final result:\n"}
}
