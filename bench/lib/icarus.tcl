# Icarus runs of the logic bench

namespace eval icarus {
    variable complete "logic bench complete"
    variable figures {checks failures unknown_outputs}
}

proc icarus::compile {output sources {options {}}} {
    foreach source $sources {
        if {![file readable $source]} {
            error "cannot read $source"
        }
    }
    if {[catch {exec iverilog -g2012 {*}$options -o $output {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {![file exists $output]} {
        error "iverilog wrote no $output"
    }
}

# Runs a compiled bench and returns what it printed. A run that stops early or fails fatally is an
# error, so a crash never reads as a clean bench.
proc icarus::run {compiled log arguments} {
    set status [catch {exec vvp -n $compiled {*}$arguments >& $log} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "vvp failed on $compiled: [join [lrange [split [string trim $output] \n] end-5 end] \n]"
    }
    return $output
}

# Counts printed by one run. Each must be there exactly once as a whole number, the run must have
# reached its end, and no fatal or error message may appear.
proc icarus::tally {output} {
    variable complete
    variable figures
    if {[regexp -nocase -line {^.*(fatal|error).*$} $output line]} {
        error "run reported '$line'"
    }
    set lines [split $output \n]
    if {[lsearch -exact $lines $complete] < 0} {
        error "run did not reach its end"
    }
    set counts [dict create]
    foreach name $figures {
        set matches [regexp -all -line -inline "^$name = (.*)\$" $output]
        if {[llength $matches] != 2} {
            error "run printed $name [expr {[llength $matches] / 2}] times"
        }
        set value [string trim [lindex $matches 1]]
        if {![string is integer -strict $value] || $value < 0} {
            error "$name is '$value'"
        }
        dict set counts $name $value
    }
    if {[dict get $counts checks] == 0} {
        error "run made no checks"
    }
    if {[dict get $counts failures] > [dict get $counts checks]} {
        error "more failures than checks"
    }
    return $counts
}
