# Figures of the whole-macro benches, from the measures that the decks print

namespace eval figures {
    variable vreg_low 1.14
    variable vreg_high 1.26
    variable settle_a 20e-9
    variable level_mv 5.0
    variable held_limit_a 0.2e-6
    variable drift_mv 1.0
    variable bracket_v 0.02
    variable rail_low 1.40
    variable rail_high 1.95
}

proc figures::number {value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# Rail mean of the later half of the window less that of the earlier half, in mV.
proc figures::rail_rise_mv {early_v late_v} {
    figures::number $early_v "early rail mean"
    figures::number $late_v "late rail mean"
    return [expr {1000.0 * ($late_v - $early_v)}]
}

# Reset counts as released while rst_n stays above 80 % of vreg.
proc figures::released {rst_n_min_v vreg_min_v} {
    figures::number $rst_n_min_v "lowest rst_n"
    figures::number $vreg_min_v "lowest vreg"
    return [expr {$vreg_min_v > 0 && $rst_n_min_v >= 0.8 * $vreg_min_v ? 1 : 0}]
}

# Alive: vreg in its window, the rail not falling and reset released, all over the judged window.
proc figures::alive {vreg_min_v vreg_max_v rail_rise_mv rst_n_min_v} {
    variable vreg_low
    variable vreg_high
    foreach {value what} [list $vreg_min_v "lowest vreg" $vreg_max_v "highest vreg" $rail_rise_mv "rail rise"] {
        figures::number $value $what
    }
    if {$vreg_max_v < $vreg_min_v} {
        error "highest vreg $vreg_max_v is below the lowest $vreg_min_v"
    }
    set window [expr {$vreg_min_v >= $vreg_low && $vreg_max_v <= $vreg_high}]
    set held [expr {$rail_rise_mv >= 0}]
    set released [figures::released $rst_n_min_v $vreg_min_v]
    return [expr {$window && $held && $released ? 1 : 0}]
}

# Alive in a strong field: vreg in its window, the settled rail inside the regulation range and
# below the limiter's ceiling, and reset released, all over the judged window.
proc figures::field_alive {vreg_min_v vreg_max_v rail_min_v rail_max_v rst_n_min_v} {
    variable vreg_low
    variable vreg_high
    variable rail_low
    variable rail_high
    foreach {value what} [list $vreg_min_v "lowest vreg" $vreg_max_v "highest vreg" \
            $rail_min_v "lowest rail" $rail_max_v "highest rail"] {
        figures::number $value $what
    }
    if {$vreg_max_v < $vreg_min_v || $rail_max_v < $rail_min_v} {
        error "a highest figure lies below its lowest (vreg $vreg_min_v to $vreg_max_v V, rail $rail_min_v to $rail_max_v V)"
    }
    set window [expr {$vreg_min_v >= $vreg_low && $vreg_max_v <= $vreg_high}]
    set rail [expr {$rail_min_v >= $rail_low && $rail_max_v <= $rail_high}]
    set released [figures::released $rst_n_min_v $vreg_min_v]
    return [expr {$window && $rail && $released ? 1 : 0}]
}

proc figures::dbm {watts} {
    figures::number $watts "power"
    if {$watts <= 0} {
        error "power $watts W is not positive"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# Unsigned error from the target, in per cent.
proc figures::error_pct {value target} {
    figures::number $value "value"
    figures::number $target "target"
    if {$target == 0} {
        error "zero target"
    }
    return [expr {100.0 * abs($value - $target) / abs($target)}]
}

# Change between two window means, checked against a limit, in the unit of the values.
proc figures::drift {early late limit what} {
    figures::number $early "early $what"
    figures::number $late "late $what"
    figures::number $limit "drift limit"
    if {!($limit > 0)} {
        error "drift limit '$limit' is not positive"
    }
    set change [expr {$late - $early}]
    if {abs($change) > $limit} {
        error "$what not settled: $early then $late"
    }
    return $change
}

# RAIL BALANCE
# Windows of the carrier run: two of cycles each before the release, on the held rail, and the
# judged window of the last cycles before stop, in two halves.
proc figures::carrier_windows {period cycles release stop} {
    foreach {value what} [list $period period $cycles cycles $release release $stop stop] {
        figures::number $value $what
    }
    if {$period <= 0 || $cycles < 2} {
        error "windows need a period and at least two cycles"
    }
    set whole [expr {$cycles * $period}]
    set half [expr {$cycles / 2 * $period}]
    set windows [dict create held_start [expr {$release - 2 * $whole}] held_middle [expr {$release - $whole}] \
        window_start [expr {$stop - 2 * $half}] window_middle [expr {$stop - $half}]]
    if {[dict get $windows held_start] <= 0} {
        error "the held windows start before the carrier"
    }
    if {[dict get $windows window_start] < $release} {
        error "the judged window starts before the rail is released"
    }
    return $windows
}

# Held current in uA, positive where the multiplier gives more than the macro takes.
proc figures::microamps {amps} {
    figures::number $amps "held current"
    return [expr {1e6 * $amps}]
}

# The held rail counts as settled while its mean current moves by less than settle_a between
# the two held windows.
proc figures::settled {early_a late_a} {
    variable settle_a
    figures::number $early_a "early held current"
    figures::number $late_a "late held current"
    return [expr {abs($late_a - $early_a) < $settle_a ? 1 : 0}]
}

# SETTLED LEVEL
# Rail level where the held current crosses zero, on the line through two held levels. The current
# must fall as the rail rises.
proc figures::line_level {low_v low_a high_v high_a} {
    foreach {value what} [list $low_v "lower level" $low_a "lower held current" \
            $high_v "upper level" $high_a "upper held current"] {
        figures::number $value $what
    }
    if {!($high_v > $low_v)} {
        error "held levels $low_v and $high_v are not in rising order"
    }
    if {!($high_a < $low_a)} {
        error "the held current does not fall from $low_v V to $high_v V"
    }
    return [expr {$low_v + $low_a * ($high_v - $low_v) / ($low_a - $high_a)}]
}

# The same level, which may lie at most one interval outside the two.
proc figures::balance_level {low_v low_a high_v high_a} {
    set level [figures::line_level $low_v $low_a $high_v $high_a]
    set span [expr {$high_v - $low_v}]
    if {$level < $low_v - $span || $level > $high_v + $span} {
        error "the balance level $level V lies far outside $low_v to $high_v V"
    }
    return $level
}

# Level to aim at from the two held levels nearest zero. Inside a bracket, a line that lands within
# a tenth of the bracket from either end gives way to the bracket's middle, because at the knee
# where the limiter takes over the line keeps landing next to the held level on the gentle side.
# Outside a bracket the aim is kept within one span of the pair.
proc figures::aimed_level {low_v low_a high_v high_a} {
    if {$low_a >= 0 && $high_a <= 0} {
        set level [figures::balance_level $low_v $low_a $high_v $high_a]
        set margin [expr {0.1 * ($high_v - $low_v)}]
        if {$level < $low_v + $margin || $level > $high_v - $margin} {
            return [expr {0.5 * ($low_v + $high_v)}]
        }
        return $level
    }

    # Outside the pair the line may run far off where two close levels differ little, so the aim
    # goes at most one span beyond them.
    set level [figures::line_level $low_v $low_a $high_v $high_a]
    set span [expr {$high_v - $low_v}]
    return [expr {min($high_v + $span, max($low_v - $span, $level))}]
}

# The two neighbouring held levels, as {low_v low_a high_v high_a}, between which the held current
# changes sign, or the two next to zero where it does not and they fall with the rail, or else the
# outermost two. Points are {volts amps} in any order.
proc figures::balance_pair {points} {
    if {[llength $points] < 2} {
        error "a balance needs at least two held levels"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "held level '$point' is not a pair of volts and amps"
        }
        figures::number [lindex $point 0] "held level"
        figures::number [lindex $point 1] "held current"
    }
    set points [lsort -real -index 0 $points]
    set pair {}
    for {set k 0} {$k < [llength $points] - 1} {incr k} {
        lassign [lindex $points $k] low_v low_a
        lassign [lindex $points [expr {$k + 1}]] high_v high_a
        if {$low_a >= 0 && $high_a <= 0} {
            return [list $low_v $low_a $high_v $high_a]
        }
    }
    if {[lindex $points 0 1] < 0} {
        set pair [concat [lindex $points 0] [lindex $points 1]]
    } else {
        set pair [concat [lindex $points end-1] [lindex $points end]]
    }

    # Two levels close together can read in the wrong order near the settled level, where the
    # held current's own wander is larger than its change. The outermost two then give the line.
    if {!([lindex $pair 3] < [lindex $pair 1]) && [lindex $points end 1] < [lindex $points 0 1]} {
        set pair [concat [lindex $points 0] [lindex $points end]]
    }
    return $pair
}

# A released level counts as settled while its held current is steady, lies within level_mv of
# zero on the slope of the held levels, and is below held_limit_a itself. The last guards the knee
# where the limiter takes over: there the slope between two held levels is steep and a level far
# from the settled one still reads close.
#
# Where the limiter holds the rail, the pumps' own current still creeps by tens of nanoamps for
# microseconds, but the clamp takes it up with millivolts to spare. Inside a bracket narrower than
# bracket_v, whose slope is then the local one, the held current also counts as steady where its
# change moves the level by less than drift_mv.
proc figures::level_settled {early_a late_a offset_mv {slope {}} {bracket {}}} {
    variable level_mv
    variable held_limit_a
    variable drift_mv
    variable bracket_v
    figures::number $offset_mv "level offset"
    set steady [figures::settled $early_a $late_a]
    if {!$steady && $slope ne {}} {
        figures::number $slope "held current's slope"
        figures::number $bracket "bracket width"
        if {$slope < 0 && $bracket > 0 && $bracket < $bracket_v} {
            set steady [expr {1e3 * abs($late_a - $early_a) / abs($slope) < $drift_mv}]
        }
    }
    return [expr {$steady && abs($offset_mv) < $level_mv && abs($late_a) < $held_limit_a ? 1 : 0}]
}

# A further held level where the held current keeps its sign across the levels so far and the
# line through the nearest two puts the settled level more than one span beyond them: one span
# further on the side of zero, kept within floor and ceiling. Empty where no level is needed or
# none is left. Points are {volts amps} in any order.
proc figures::next_level {points span floor ceiling} {
    foreach {value what} [list $span "level span" $floor "lowest level" $ceiling "highest level"] {
        figures::number $value $what
    }
    if {!($span > 0) || !($ceiling > $floor)} {
        error "next level needs a positive span and a ceiling above the floor"
    }
    lassign [figures::balance_pair $points] low_v low_a high_v high_a
    if {$low_a >= 0 && $high_a <= 0} {
        return {}
    }
    if {$high_a < $low_a} {
        set level [expr {$low_v + $low_a * ($high_v - $low_v) / ($low_a - $high_a)}]
        if {$level >= $low_v - $span && $level <= $high_v + $span} {
            return {}
        }
    } elseif {($low_a < 0) != ($high_a < 0)} {
        error "the held current rises from $low_v V to $high_v V"
    }
    set next [expr {$low_a < 0 ? max($floor, $low_v - $span) : min($ceiling, $high_v + $span)}]
    foreach point $points {
        if {abs([lindex $point 0] - $next) < 1e-9} {
            return {}
        }
    }
    return $next
}

# STARVED RAIL
# 1 where every held level takes more than the multiplier gives and the lowest of them is the
# floor, so the rail cannot settle anywhere from the floor up. Points are {volts amps}.
proc figures::starved {points floor} {
    figures::number $floor "lowest level"
    if {[llength $points] == 0} {
        error "a starved rail needs at least one held level"
    }
    set lowest {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "held level '$point' is not a pair of volts and amps"
        }
        lassign $point volts amps
        figures::number $volts "held level"
        figures::number $amps "held current"
        if {$amps >= 0} {
            return 0
        }
        if {$lowest eq {} || $volts < $lowest} {
            set lowest $volts
        }
    }
    return [expr {$lowest <= $floor + 1e-9 ? 1 : 0}]
}

# Distance in mV from a held level to the settled one, from the held current there and the
# current's slope against the rail (A/V, negative).
proc figures::level_offset_mv {held_a slope} {
    figures::number $held_a "held current"
    figures::number $slope "current slope"
    if {!($slope < 0)} {
        error "current slope $slope A/V is not negative"
    }
    return [expr {-1000.0 * $held_a / $slope}]
}

# RESET EDGES
# Crossings of rst_n through level after the time from, interpolated between points: the first
# and the last release, and how often reset is asserted again after the first release. Both
# times are -1 where reset is never released.
proc figures::reset_edges {times values level from} {
    figures::number $level "reset level"
    figures::number $from "start time"
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "reset edges need two or more points with one value each"
    }
    set first -1
    set last -1
    set asserts 0
    set previous_time {}
    foreach time $times value $values {
        figures::number $time "time"
        figures::number $value "rst_n"
        if {$previous_time ne {}} {
            if {$time <= $previous_time} {
                error "time $time does not follow $previous_time"
            }
            if {$time > $from} {
                set rising [expr {$previous_value < $level && $value >= $level}]
                set falling [expr {$previous_value >= $level && $value < $level}]
                if {$rising || $falling} {
                    set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                    if {$rising && $at >= $from} {
                        if {$first < 0} {
                            set first $at
                        }
                        set last $at
                    } elseif {$falling && $first >= 0} {
                        incr asserts
                    }
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [dict create first $first last $last asserts $asserts]
}

# RESET WINDOW
# Lowest and highest vreg from the first release of rst_n through level after the time from, to
# the last point. vreg at the release is interpolated like the edge. Fails where reset is never
# released.
proc figures::release_window {times vreg rst_n level from} {
    if {[llength $vreg] != [llength $times]} {
        error "release window needs one vreg value for each time"
    }
    set first [dict get [figures::reset_edges $times $rst_n $level $from] first]
    if {$first < 0} {
        error "rst_n is never released after $from s"
    }
    set low {}
    set high {}
    set previous_time {}
    foreach time $times value $vreg {
        figures::number $value "vreg"
        if {$time >= $first} {
            if {$low eq {}} {
                set at $value
                if {$previous_time ne {} && $time > $first} {
                    set at [expr {$previous_value + ($value - $previous_value) * ($first - $previous_time) / ($time - $previous_time)}]
                }
                set low $at
                set high $at
            }
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [dict create release $first low $low high $high]
}
