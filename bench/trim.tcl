# Trim code search on the whole macro, nominal models at 27 C

namespace eval trim {
    variable target 1.2
    variable rail 1.5
    variable stop 300e-6
}

# CODE PICKING
# values is a list of code and vreg pairs. The code whose vreg is nearest the target wins,
# and on a tie the lower code wins.
proc trim::pick {values target} {
    if {![string is double -strict $target]} {
        error "trim target '$target' is not a number"
    }
    if {[llength $values] == 0 || [llength $values] % 2 != 0} {
        error "trim values must be code and vreg pairs, got '$values'"
    }
    set best {}
    set best_error {}
    set seen {}
    foreach {code vreg} $values {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "trim code '$code' is not 0 to 15"
        }
        if {![string is double -strict $vreg]} {
            error "vreg '$vreg' of code $code is not a number"
        }
        if {$code in $seen} {
            error "trim code $code given twice"
        }
        lappend seen $code
        set error [expr {abs($vreg - $target)}]
        if {$best eq "" || $error < $best_error || ($error == $best_error && $code < $best)} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

# Codes in order must give rising vreg, or the search cannot be trusted.
proc trim::check_monotonic {values} {
    set sorted [lsort -integer -index 0 [lmap {code vreg} $values {list $code $vreg}]]
    set previous {}
    foreach pair $sorted {
        lassign $pair code vreg
        if {$previous ne "" && $vreg <= [lindex $previous 1]} {
            error "vreg falls from code [lindex $previous 0] ([lindex $previous 1] V) to code $code ($vreg V)"
        }
        set previous $pair
    }
}

# SETTLED VREG AT ONE CODE
proc trim::deck {code} {
    variable rail
    variable stop
    set tail [expr {$stop - 10e-6}]
    set deck "* trim search, code $code\n[spice::nominal_header]\n[spice::netlist]\n[macro::includes]\n[macro::instance]\n"
    append deck "[macro::trim_straps $code]\n"
    append deck "vrail supply 0 pwl(0 0 1u $rail)\nrrail supply vrect 10\n"
    append deck "vpd pd_drive 0 dc 0\nrpd pd_drive pd 1k\n"
    append deck "vrf rf 0 dc 0\n"
    append deck ".save v(vreg)\n"
    append deck ".control\ntran 200n $stop\n"
    append deck "meas tran vreg_v avg v(vreg) from=$tail to=$stop\n"
    append deck "meas tran vreg_early_v avg v(vreg) from=[expr {$tail - 10e-6}] to=$tail\n"
    append deck "print vreg_v\nprint vreg_early_v\n.endc\n.end\n"
    return $deck
}

proc trim::vreg_at {dir code} {
    set values [spice::run $dir code$code [trim::deck $code]]
    set vreg [spice::get $values vreg_v]
    set early [spice::get $values vreg_early_v]

    # A vreg still moving by more than a tenth of a step means the run was too short.
    if {abs($vreg - $early) > 1.2e-3} {
        error "vreg at code $code not settled: $early V then $vreg V"
    }
    return $vreg
}

# SEARCH
# Binary search for the lowest code at or above the target, then a look at its lower neighbour.
proc trim::search {dir {goal ""}} {
    variable target
    if {$goal eq ""} {
        set goal $target
    }
    set measured [dict create]
    set low 0
    set high 15
    set runs 0
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        dict set measured $middle [trim::vreg_at $dir $middle]
        incr runs
        if {[dict get $measured $middle] < $goal} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    foreach code [list [expr {$low - 1}] $low] {
        if {$code >= 0 && ![dict exists $measured $code]} {
            dict set measured $code [trim::vreg_at $dir $code]
            incr runs
        }
    }
    if {$runs > 6} {
        error "trim search took $runs runs"
    }
    trim::check_monotonic $measured
    set code [trim::pick $measured $goal]
    puts "trim_vreg_v = [dict get $measured $code]"
    return $code
}
