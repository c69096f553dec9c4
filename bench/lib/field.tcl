# Figures of the segmented field runs, from the points of their raw files

namespace eval field {}

# TRACES
# A trace is a dict of time and one list a probe, joined over segments. A segment's times start
# at offset, and a first point that repeats the last one is dropped.
proc field::append {trace names points offset probes} {
    set columns [step::columns $names [concat time $probes]]
    if {![dict exists $trace time]} {
        dict set trace time {}
        foreach probe $probes {
            dict set trace $probe {}
        }
    }
    set last [lindex [dict get $trace time] end]
    foreach point $points {
        set time [expr {$offset + [lindex $point [dict get $columns time]]}]
        if {$last ne {} && $time <= $last + 1e-15} {
            continue
        }
        dict lappend trace time $time
        foreach probe $probes {
            if {![dict exists $trace $probe]} {
                error "probe $probe is not in the earlier segments"
            }
            dict lappend trace $probe [lindex $point [dict get $columns $probe]]
        }
        set last $time
    }
    return $trace
}

proc field::values {trace probe} {
    if {![dict exists $trace $probe]} {
        error "no $probe in the trace"
    }
    return [dict get $trace $probe]
}

# Value at a time, linear between points.
proc field::at {trace probe time} {
    set times [dict get $trace time]
    set values [field::values $trace $probe]
    if {[llength $times] < 2 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the trace"
    }
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$k - 1}]]
            set v0 [lindex $values [expr {$k - 1}]]
            set v1 [lindex $values $k]
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
}

# Lowest and highest value over the points from start to stop, and the times of the first of each.
proc field::range {trace probe start stop} {
    if {!($stop > $start)} {
        error "empty window $start to $stop"
    }
    set low {}
    set high {}
    set lowest_time {}
    set highest_time {}
    foreach time [dict get $trace time] value [field::values $trace $probe] {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$low eq {} || $value < $low} {
            set low $value
            set lowest_time $time
        }
        if {$high eq {} || $value > $high} {
            set high $value
            set highest_time $time
        }
    }
    if {$low eq {}} {
        error "no point of $probe from $start to $stop"
    }
    return [list $low $high $lowest_time $highest_time]
}

# Mean over a window from a running integral of the quantity, which the deck keeps at the
# simulator's own step, so a coarse output grid loses nothing of the carrier ripple.
proc field::mean {trace integral start stop} {
    if {!($stop > $start)} {
        error "empty window $start to $stop"
    }
    return [expr {([field::at $trace $integral $stop] - [field::at $trace $integral $start]) / ($stop - $start)}]
}

# First rising crossing of level at or after start, linear between points, or -1.
proc field::rise {trace probe level start} {
    set previous_time {}
    set previous {}
    foreach time [dict get $trace time] value [field::values $trace $probe] {
        if {$previous ne {} && $time >= $start && $previous < $level && $value >= $level} {
            set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            return [expr {max($crossing, $start)}]
        }
        set previous_time $time
        set previous $value
    }
    return -1
}

# SOURCES
# A source's value from points in absolute time, as one segment starting at start sees it.
proc field::pwl {points start} {
    if {[llength $points] < 2 || [llength $points] % 2 != 0} {
        error "points must be time and value pairs, got '$points'"
    }
    set level [lindex $points 1]
    set local {}
    set previous_time {}
    set previous {}
    foreach {time value} $points {
        if {![string is double -strict $time] || ![string is double -strict $value]
            || ($previous_time ne {} && $time < $previous_time)} {
            error "points '$points' are not times in order with values"
        }
        if {$time <= $start} {
            set level $value
        } else {
            if {$local eq {} && $previous_time ne {} && $previous_time < $start} {
                set level [expr {$previous + ($value - $previous) * ($start - $previous_time) / ($time - $previous_time)}]
            }
            lappend local [format %.6g [expr {$time - $start}]] $value
        }
        set previous_time $time
        set previous $value
    }
    if {$local eq {}} {
        return "dc $level"
    }
    return "pwl(0 $level $local)"
}
