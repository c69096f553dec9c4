# Minimal case runner for the measurement tests; sourced by tests/run.tcl.

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
    variable listed {}
}

# A case passes when its body returns without error.
proc case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        if {$name in $harness::listed} {
            lappend harness::misses "$name: $message"
            puts "MISS  $name (listed): $message"
            return
        }
        incr harness::failed
        puts "FAIL  $name: $message"
    } else {
        incr harness::passed
        puts "ok    $name"
    }
}

# A known failing case stays in and is reported, without failing the run.
proc listed_miss {name} {
    lappend harness::listed $name
}

proc expect {condition {what ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        error "expected $condition $what"
    }
}

proc expect_near {value target tolerance {what ""}} {
    if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
        error "$what: got $value, expected $target within $tolerance"
    }
}

# The body must raise an error.
proc expect_error {body} {
    if {![catch {uplevel 1 $body}]} {
        error "expected an error from: [string trim $body]"
    }
}

proc case_file {name} {
    file join [file dirname [info script]] cases $name
}
