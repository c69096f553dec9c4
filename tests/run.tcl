#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]

set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts stderr "no test files in $here"
    exit 1
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        incr harness::failed
        puts "FAIL  [file tail $file] did not load: $message"
    }
}

puts ""
foreach miss $harness::misses { puts "listed miss: $miss" }
puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
