# Rail at 0 dBm, macro powered down and unloaded: the level that the multiplier and the limiter settle to.
# With the argument awake, the macro runs with pd low, its trim code and the 2 uA load instead.

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib figures.tcl]
source [file join $root bench trim.tcl]

set mode [expr {[llength $argv] ? [lindex $argv 0] : "powered_down"}]
if {$mode ni {powered_down awake}} {
    error "clamp bench mode '$mode' is neither powered_down nor awake"
}

set dir $env(SIGNOFF_DIR)
set prf_dbm [expr {[info exists env(SIGNOFF_PRF_DBM)] ? $env(SIGNOFF_PRF_DBM) : 0}]
set period $macro::period
set step [expr {$period / 40.0}]
set cycles 100
set window [expr {$cycles * $period}]

# Held levels below the limiter's onset, where the clamp is off and a held rail leaves the
# limiter's loop at rest. Above the onset a held rail would drive the clamp gate to the rail.
# The lower level sits just below the rail at ff_hot (1.36 V), so the line to zero is not
# extrapolated there.
set levels {1.35 1.65}
set level_floor 0.8
set level_ceiling 1.95
set extra_levels 2
set balance_cycles 300
set held_cycles 600
set held_cycles_limit 2400
set free_cycles 500
set trend_time 0.4e-6
set attempts 6

# MACRO
set stages [macro::stages [spice::netlist]]
if {$mode eq "awake"} {
    set code [trim::search [file join $dir trim]]
    puts "trim_code = $code"
    set straps [list [macro::instance] [macro::trim_straps $code] "rpd pd 0 1k"]
} else {
    set straps [list "xdut rf 0 vrect vreg rst_n pd trim0 trim1 trim2 trim3 junco_wake" \
        [macro::trim_straps 8] "rpd pd vrect 1k"]
}
set circuit [join [list [spice::header] [spice::netlist] [macro::includes] {*}$straps] \n]

# SETTLED START
# Powered down with the carrier off, the reference and the limiter settle on the rail held at the
# run's own level. They would still be charging from a rail that steps from another level, which
# reads as a held current that drifts for tens of microseconds.
proc settled_state {name level} {
    global dir circuit prf_dbm
    set deck "* clamp bench, settling at $level V\n$circuit\n[macro::carrier $prf_dbm 1]\n"
    append deck "vforce force 0 pwl(0 0 1u $level)\nrforce force vrect 10\n"
    return [macro::settle $dir $name $deck 150e-6]
}

# One carrier run from the settled state and the even split at level, returning the held current's
# means named in windows and the extra measures.
proc held_run {name level rail_text stop windows extra_measures saved} {
    global dir circuit prf_dbm stages step
    set state [settled_state settle_$name $level]
    set deck "* clamp bench, $name\n$circuit\n[macro::carrier $prf_dbm]\n"
    append deck [macro::initial_conditions $state {vrect vreg rst_n} xdut.xmult.*] \n
    append deck [macro::even_split $stages $level] \n
    append deck $rail_text \n
    append deck ".options reltol=1e-4\n.save $saved\n.control\n"
    append deck "tran $step $stop 0 $step uic\n"
    set names {}
    foreach {measure from to} $windows {
        append deck "meas tran $measure avg i(vhold) from=$from to=$to\n"
        lappend names $measure
    }
    foreach {measure text} $extra_measures {
        append deck "meas tran $measure $text\n"
        lappend names $measure
    }
    foreach measure $names {
        append deck "print $measure\n"
    }
    append deck ".endc\n.end\n"
    set values [spice::run $dir $name $deck]
    set result [dict create]
    foreach measure $names {
        dict set result $measure [spice::get $values $measure]
    }
    return $result
}

# BALANCE AT TWO LEVELS
# The rail is held at each level in its own run. The held current is positive where the multiplier
# gives more than the macro takes. The levels only aim the judged run, which shows on its own
# whether the rail has settled. Far from 0 dBm, where the two levels do not reach the settled one,
# up to two more levels are held a span further on.
set points {}
set stop [expr {$balance_cycles * $period}]
set windows [list early [expr {$stop - 2 * $window}] [expr {$stop - $window}] late [expr {$stop - $window}] $stop]
set span [expr {[lindex $levels 1] - [lindex $levels 0]}]
while {[llength $levels]} {
    set levels [lassign $levels level]
    set name [string map {. _} $level]
    set held [held_run balance_$name $level "vhold held 0 dc $level\nrhold held vrect 10" $stop $windows {} i(vhold)]
    puts "balance_${name}_ua = [figures::microamps [dict get $held late]]"
    puts "balance_${name}_early_ua = [figures::microamps [dict get $held early]]"
    lappend points [list $level [dict get $held late]]
    if {[llength $levels] == 0 && $extra_levels > 0} {
        set next [figures::next_level $points $span $level_floor $level_ceiling]
        if {$next ne {}} {
            lappend levels [format %.4g $next]
            incr extra_levels -1
        }
    }
}

# STARVED RAIL
# Where even the floor takes more current than the multiplier gives, no level from the floor up
# settles, and the macro is not alive at this power.
if {[figures::starved $points $level_floor]} {
    puts "starved = 1"
    puts "starved_below_v = $level_floor"
    if {$mode ne "awake"} {
        error "the rail is starved below $level_floor V with the macro powered down"
    }
    puts "alive = 0"
    exit 0
}

# Windows of a judged run that holds the rail for its first held cycles.
proc judged_windows {held free} {
    global period window trend_time release stop early_stop windows extra
    set release [expr {$held * $period}]
    set stop [expr {($held + $free) * $period}]
    set judged_start [expr {$stop - $window}]
    set early_stop [expr {$stop - $trend_time}]
    set early_start [expr {$early_stop - $window}]
    if {$early_start < $release} {
        error "the early rail window starts before the release"
    }
    set windows [list \
        start_early [expr {$release - 2 * $window}] [expr {$release - $window}] \
        start_late [expr {$release - $window}] $release]
    set extra [list \
        rail_max_v "max v(vrect) from=$judged_start to=$stop" \
        rail_min_v "min v(vrect) from=$judged_start to=$stop" \
        rail_late_v "avg v(vrect) from=$judged_start to=$stop" \
        rail_early_v "avg v(vrect) from=$early_start to=$early_stop" \
        pin_w "avg v(pin_w) from=$judged_start to=$stop" \
        vreg_min_v "min v(vreg) from=$judged_start to=$stop" \
        vreg_max_v "max v(vreg) from=$judged_start to=$stop" \
        rst_n_min_v "min v(rst_n) from=$judged_start to=$stop"]
}

# JUDGED RUN
# The aimed level is held with the carrier on and then released. The held current there shows
# how far the level is from the settled one. A level that misses is moved, on the line through
# the two held levels nearest zero on either side, which every miss narrows.
set aim_again 0
for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
    judged_windows $held_cycles $free_cycles
    set pair [figures::balance_pair $points]
    if {!$aim_again} {
        set rail_start [figures::aimed_level {*}$pair]
    }
    lassign $pair low_v low_a high_v high_a
    set slope [expr {($high_a - $low_a) / ($high_v - $low_v)}]
    set rail_text "vhold held 0 dc $rail_start\nshold held vrect release 0 hold_switch\n"
    append rail_text "vrelease release 0 pwl(0 1 $release 1 [expr {$release + 100e-12}] 0)\n"
    append rail_text ".model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12"
    set judged [held_run judged$attempt $rail_start $rail_text $stop $windows $extra "v(vrect) i(vhold) v(pin_w) v(vreg) v(rst_n)"]
    dict with judged {}
    set offset_mv [figures::level_offset_mv $start_late $slope]
    set bracket [expr {$low_a >= 0 && $high_a <= 0 ? $high_v - $low_v : 0}]
    set settled [figures::level_settled $start_early $start_late $offset_mv $slope $bracket]
    puts "rail_start_v = $rail_start"
    puts "rail_balance_ua = [figures::microamps $start_late]"
    puts "rail_balance_early_ua = [figures::microamps $start_early]"
    puts "rail_offset_mv = $offset_mv"
    if {$settled} {
        break
    }

    # A level that lands but whose held current still wanders is held again for twice as long,
    # because the pumps' own charge settles over microseconds at the higher powers.
    set aim_again [expr {abs($offset_mv) < $figures::level_mv && abs($start_late) < $figures::held_limit_a && $held_cycles < $held_cycles_limit}]
    if {$aim_again} {
        set held_cycles [expr {2 * $held_cycles}]
        puts "held_cycles = $held_cycles"
    } else {
        lappend points [list $rail_start $start_late]
    }
}

# FIGURES
puts "attempts = [expr {min($attempt, $attempts)}]"
puts "rail_trend_mv_per_us = [expr {1000.0 * ($rail_late_v - $rail_early_v) / (1e6 * ($stop - $early_stop))}]"
puts "rail_v = $rail_late_v"
puts "rail_min_v = $rail_min_v"
puts "pin_dbm = [figures::dbm $pin_w]"
puts "settled = $settled"
if {$mode eq "awake"} {
    puts "vreg_min_v = $vreg_min_v"
    puts "vreg_max_v = $vreg_max_v"
    puts "rst_n_min_v = $rst_n_min_v"
    puts "rail_max_v = $rail_max_v"
    puts "alive = [expr {$settled ? [figures::field_alive $vreg_min_v $vreg_max_v $rail_min_v $rail_max_v $rst_n_min_v] : 0}]"
} elseif {$settled} {
    puts "rail_max_v = $rail_max_v"
} else {
    puts "error: the judged rail is not settled (held current [figures::microamps $start_late] uA, $offset_mv mV from its level)"
}
