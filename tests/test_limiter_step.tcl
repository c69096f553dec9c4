source [file join [file dirname [info script]] .. bench lib spice.tcl]
source [file join [file dirname [info script]] .. bench lib step.tcl]

case "step raw: names without v() and every point" {
    lassign [step::read_raw [case_file step_segment.txt]] names points
    expect {$names eq {time vrect xdut.ref_ok xdut.xlim.hold}}
    expect {[llength $points] == 6}
    expect_near [lindex $points 3 1] 1.70 1e-12 "rail at 3 us"
}

case "step scan: peak, ref_ok and release with the segment's offset" {
    lassign [step::read_raw [case_file step_segment.txt]] names points
    set figures [step::scan {} $names $points 10e-6]
    expect_near [dict get $figures rail_peak] 1.70 1e-12 "peak"
    expect_near [dict get $figures rail_peak_time] 13e-6 1e-12 "peak time"
    expect_near [dict get $figures rail_min] 0.50 1e-12 "lowest"
    # ref_ok passes half the rail at 3 us; the point at 0 us has a rail below 0.8 V
    expect_near [dict get $figures ref_ok_time] 13e-6 1e-12 "ref_ok"
    expect_near [dict get $figures release_time] 12e-6 1e-12 "release"
    expect_near [dict get $figures release_rail] 1.30 1e-12 "rail at release"
}

case "step scan: a later segment keeps the earlier peak and events" {
    lassign [step::read_raw [case_file step_segment.txt]] names points
    set first [step::scan {} $names $points 0]
    set lower [lmap point $points {lreplace $point 1 1 [expr {[lindex $point 1] - 0.1}]}]
    set second [step::scan $first $names $lower 5e-6]
    expect_near [dict get $second rail_peak] 1.70 1e-12 "peak"
    expect_near [dict get $second rail_peak_time] 3e-6 1e-12 "peak time"
    expect_near [dict get $second ref_ok_time] 3e-6 1e-12 "ref_ok"
    expect_near [dict get $second rail_max] 1.60 1e-12 "segment's own highest"
}

case "step scan: a higher later segment takes the peak" {
    lassign [step::read_raw [case_file step_segment.txt]] names points
    set higher [lmap point $points {lreplace $point 1 1 [expr {[lindex $point 1] + 0.1}]}]
    set first [step::scan {} $names $points 0]
    set second [step::scan $first $names $higher 5e-6]
    expect_near [dict get $second rail_peak] 1.80 1e-12 "peak"
    expect_near [dict get $second rail_peak_time] 8e-6 1e-12 "peak time"
}

case "step scan: events that never come stay at -1" {
    lassign [step::read_raw [case_file step_segment.txt]] names points
    set held [lmap point $points {lreplace $point 2 3 0 1.5}]
    set figures [step::scan {} $names $held 0]
    expect {[dict get $figures ref_ok_time] == -1}
    expect {[dict get $figures release_time] == -1}
}

case "step raw: a garbled value fails" {
    expect_error {step::read_raw [case_file step_garbled.txt]}
}

case "step raw: a cut-off file fails" {
    expect_error {step::read_raw [case_file step_truncated.txt]}
}

case "step raw: a missing file fails" {
    expect_error {step::read_raw [case_file no_such.txt]}
}

case "step scan: a missing probe fails" {
    lassign [step::read_raw [case_file step_segment.txt]] names points
    expect_error {step::scan {} [lreplace $names 2 2 other] $points 0}
}
