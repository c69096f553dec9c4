source [file join [file dirname [info script]] .. bench lib spice.tcl]

namespace eval limiter_loop {}

# The phase-margin block of the bench, exactly as the bench runs it.
proc limiter_loop::block {} {
    set text [spice::read_file [file join [file dirname [info script]] .. bench limiter_loop.sp]]
    if {![regexp {\n(\* PHASE MARGIN\n.*\n\* END PHASE MARGIN)\n} $text -> block]} {
        error "no phase margin block in the bench"
    }
    return $block
}
set limiter_loop::code [limiter_loop::block]
set limiter_loop::network [spice::read_file [case_file limiter_loop_network.sp]]

proc limiter_loop::run {name params {network ""}} {
    if {$network eq ""} {
        set network $limiter_loop::network
    }
    set text "limiter loop test $name\n$network\n"
    foreach {key value} $params {
        append text ".param $key=$value\n"
    }
    append text ".control\nac dec 40 0.01 1g\n$limiter_loop::code\n.endc\n.end\n"
    set dir [file join [file dirname [info script]] .. build tests limiter_loop]
    return [spice::run $dir $name $text]
}

# Margin of gain/((1+s/p1)(1+s/p2)) at its unity crossing, by bisection.
proc limiter_loop::expected {gain pole1 pole2} {
    set low $pole1
    set high [expr {$gain * $pole1 * 10.0}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle/$pole1)**2) * (1 + ($middle/$pole2)**2))}]
        if {$magnitude > 1} { set low $middle } else { set high $middle }
    }
    set pi [expr {acos(-1)}]
    return [expr {180 - (atan($low/$pole1) + atan($low/$pole2)) * 180 / $pi}]
}

# KNOWN LOOPS
set limiter_loop::cases {
    middle {100e3 10e3 30e3}
    first  {10e3 30e3 100e3}
    last   {100e3 30e3 10e3}
}
foreach {name poles} $limiter_loop::cases {
    case "limiter_loop_worst_$name" {
        set params {}
        set margins {}
        foreach k {1 2 3} pole $poles {
            lappend params pole2_$k $pole
            lappend margins [limiter_loop::expected 1000 10 $pole]
        }
        set figures [limiter_loop::run $name $params]
        foreach k {1 2 3} margin $margins {
            expect_near [spice::get $figures pm_case${k}_deg] $margin 0.5 "case $k"
        }
        expect_near [spice::get $figures pm_deg] [tcl::mathfunc::min {*}$margins] 0.5 "worst"
    }
}

case "limiter_loop_known_margins" {
    expect_near [limiter_loop::expected 1000 10 10e3] 51.8 0.2 "10 kHz second pole"
    expect_near [limiter_loop::expected 1000 10 100e3] 84.3 0.2 "100 kHz second pole"
}

case "limiter_loop_unity_frequency" {
    set figures [limiter_loop::run unity {pole2_1 1e9 pole2_2 1e9 pole2_3 1e9}]
    expect_near [spice::get $figures ugf_case2_khz] 10.0 0.1 "single pole at 10 Hz, gain 1000"
}

# BROKEN LOOPS
case "limiter_loop_no_crossing_fails" {
    expect_error { limiter_loop::run below {gain2 0.5} }
}

case "limiter_loop_positive_feedback_fails" {
    expect_error { limiter_loop::run positive {gain3 -1000} }
}

case "limiter_loop_missing_case_fails" {
    set network [regsub -line {^xcase3 .*$} $limiter_loop::network ""]
    expect_error { limiter_loop::run missing {} $network }
}

case "limiter_loop_empty_block_gives_no_margin" {
    set saved $limiter_loop::code
    set limiter_loop::code "* PHASE MARGIN\n* END PHASE MARGIN"
    set status [catch { limiter_loop::run empty {} } figures]
    set limiter_loop::code $saved
    expect {$status == 0} "from a run with nothing to measure"
    expect_error { spice::get $figures pm_deg }
}
