source [file join [file dirname [info script]] .. bench lib spice.tcl]
source [file join [file dirname [info script]] .. bench lib step.tcl]
source [file join [file dirname [info script]] .. bench lib field.tcl]

# Two segments of 1 us on a 0.25 us grid: the rail falls from 1.40 V at 20 mV/us, then climbs
# at 50 mV/us; rst_n rises through 0.6 V at 1.5 us. Each segment's times start at zero.
proc two_segments {} {
    set names {time vrect rst_n}
    set first {}
    set second {}
    foreach local {0 0.25e-6 0.5e-6 0.75e-6 1e-6} {
        lappend first [list $local [expr {1.40 - 0.02e6 * $local}] 0.0]
        set time [expr {1e-6 + $local}]
        lappend second [list $local [expr {1.38 + 0.05e6 * $local}] [expr {$time >= 1.5e-6 ? 1.2 : 0.0}]]
    }
    set trace [field::append {} $names $first 0 {vrect rst_n}]
    return [field::append $trace $names $second 1e-6 {vrect rst_n}]
}

case "field trace: segments join at their offsets, the repeated point dropped" {
    set trace [two_segments]
    expect {[llength [dict get $trace time]] == 9}
    expect_near [lindex [dict get $trace time] end] 2e-6 1e-15 "end"
    expect_near [field::at $trace vrect 0.6e-6] 1.388 1e-9 "rail at 0.6 us"
    expect_near [field::at $trace vrect 1.5e-6] 1.405 1e-9 "rail at 1.5 us"
}

case "field range: lowest and highest with their times, falling then rising" {
    lassign [field::range [two_segments] vrect 0 2e-6] low high low_time high_time
    expect_near $low 1.38 1e-9 "lowest"
    expect_near $low_time 1e-6 1e-15 "time of the lowest"
    expect_near $high 1.43 1e-9 "highest"
    expect_near $high_time 2e-6 1e-15 "time of the highest"
    lassign [field::range [two_segments] vrect 0 0.9e-6] low high low_time high_time
    expect_near $high 1.40 1e-9 "highest of the first segment"
    expect_near $high_time 0 1e-15 "at its start"
    expect_near $low 1.385 1e-9 "lowest of the first segment"
}

case "field mean: from a running integral, in the integral's own units" {
    # 1.30 V for 1 us, then 1.50 V: the integral in V us climbs at 1.3 per us, then 1.5.
    set points {}
    foreach time {0 0.5e-6 1e-6 1.5e-6 2e-6} {
        set integral [expr {$time <= 1e-6 ? 1.3e6 * $time : 1.3 + 1.5e6 * ($time - 1e-6)}]
        lappend points [list $time $integral]
    }
    set trace [field::append {} {time int_rail} $points 0 int_rail]
    expect_near [expr {1e-6 * [field::mean $trace int_rail 0 1e-6]}] 1.30 1e-9 "first half"
    expect_near [expr {1e-6 * [field::mean $trace int_rail 1e-6 2e-6]}] 1.50 1e-9 "second half"
    expect_near [expr {1e-6 * [field::mean $trace int_rail 0.5e-6 1.5e-6]}] 1.40 1e-9 "across the change"
}

case "field rise: the first rising edge after the start, never a falling one" {
    set trace [two_segments]
    expect_near [field::rise $trace rst_n 0.6 0] 1.375e-6 1e-15 "rst_n release"
    expect {[field::rise $trace rst_n 0.6 1.6e-6] == -1}
    # The rail only falls through 1.39 V, at 0.5 us, and rises through it again at 1.2 us.
    expect_near [field::rise $trace vrect 1.39 0] 1.2e-6 1e-15 "rail back through 1.39 V"
}

case "field trace: a missing probe, an empty window or a time outside fails" {
    set trace [two_segments]
    expect_error {field::append {} {time vrect} {{0 1.4}} 0 {vrect rst_n}}
    expect_error {field::values $trace vreg}
    expect_error {field::range $trace vrect 1e-6 1e-6}
    expect_error {field::range $trace vrect 3e-6 4e-6}
    expect_error {field::at $trace vrect 2.5e-6}
    expect_error {field::mean $trace vrect 1e-6 0.5e-6}
}

case "field pwl: a fall seen from each segment" {
    set points {0 1.4 3e-6 1.4 3.01e-6 0}
    expect {[field::pwl $points 0] eq "pwl(0 1.4 3e-06 1.4 3.01e-06 0)"}
    expect {[field::pwl $points 4e-6] eq "dc 0"}
    expect {[field::pwl $points 2e-6] eq "pwl(0 1.4 1e-06 1.4 1.01e-06 0)"}
    set within [field::pwl $points 3.005e-6]
    expect {[regexp {^pwl\(0 (\S+) 5e-09 0\)$} $within -> level]} "got $within"
    expect_near $level 0.7 1e-9 "level halfway down the edge"
    expect_error {field::pwl {0 1.4 3e-6} 0}
    expect_error {field::pwl {3e-6 1.4 1e-6 0} 0}
    expect_error {field::pwl {0 high} 0}
}

case "step end state: node voltages and the coil current of the last point" {
    lassign [step::read_raw [case_file field_segment.txt]] names points
    lassign [step::end_state $names $points] state coil
    expect_near $coil 3.5e-4 1e-15 "coil current"
    expect_near [dict get $state vrect] 1.36 1e-12 "rail"
    expect_near [dict get $state xdut.xmult.pump1] 0.07 1e-12 "pump node"
    expect_near [dict get $state int_rail] 2.76 1e-12 "rail integral"
    expect {![dict exists $state time] && [dict size $state] == 3}
}

case "step end state: a segment without the coil current fails" {
    lassign [step::read_raw [case_file field_no_coil.txt]] names points
    expect_error {step::end_state $names $points}
}
