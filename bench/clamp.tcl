# Rail at 0 dBm, macro powered down and unloaded: the level that the multiplier and the limiter settle to

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib figures.tcl]

set dir $env(SIGNOFF_DIR)
set prf_dbm [expr {[info exists env(SIGNOFF_PRF_DBM)] ? $env(SIGNOFF_PRF_DBM) : 0}]
set period $macro::period
set step [expr {$period / 40.0}]
set cycles 100
set window [expr {$cycles * $period}]

# Held levels below the limiter's onset, where the clamp is off and a held rail leaves the
# limiter's loop at rest. Above the onset a held rail would drive the clamp gate to the rail.
set levels {1.40 1.65}
set first_time 1.0e-6
set next_time 0.8e-6
set attempts 2

set stages [macro::stages [spice::netlist]]
set circuit [join [list [spice::header] [spice::netlist] [macro::includes] \
    "xdut rf 0 vrect vreg rst_n pd trim0 trim1 trim2 trim3 junco_wake" \
    [macro::trim_straps 8] "rpd pd vrect 1k"] \n]

# SETTLED START
# Powered down with the carrier off, the reference and the limiter settle on the held rail.
set settle_deck "* clamp bench, settling with the rail held\n$circuit\n[macro::carrier $prf_dbm 1]\n"
append settle_deck "vforce force 0 pwl(0 0 1u [lindex $levels 0])\nrforce force vrect 10\n"
set state [macro::settle $dir settle $settle_deck 150e-6]

# One carrier run with the rail held, returning the held current's means named in windows.
proc held_run {name rail_text rail_start stop windows extra_measures} {
    global dir circuit prf_dbm state stages step
    set deck "* clamp bench, $name\n$circuit\n[macro::carrier $prf_dbm]\n"
    append deck [macro::initial_conditions $state {vrect vreg rst_n} xdut.xmult.*] \n
    append deck [macro::even_split $stages $rail_start] \n
    append deck $rail_text \n
    append deck ".options reltol=1e-4\n.save v(vrect) i(vhold) v(pin_w)\n.control\n"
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
# The rail is held at each level in turn. The held current is positive where the multiplier gives
# more than the macro takes. The levels only aim the judged run, which shows on its own whether
# the rail has settled.
set points {}
set windows {}
set rail_text "vhold held 0 pwl(0 [lindex $levels 0]"
set time 0.0
foreach level $levels {
    if {$time > 0} {
        append rail_text " [expr {$time + 10e-9}] $level"
    }
    set time [expr {$time + ($time > 0 ? $next_time : $first_time)}]
    append rail_text " $time $level"
    set name [string map {. _} $level]
    lappend windows early_$name [expr {$time - 2 * $window}] [expr {$time - $window}] \
        late_$name [expr {$time - $window}] $time
}
append rail_text ")\nrhold held vrect 10"
set held [held_run balance $rail_text [lindex $levels 0] $time $windows {}]
foreach level $levels {
    set name [string map {. _} $level]
    puts "balance_${name}_ua = [figures::microamps [dict get $held late_$name]]"
    puts "balance_${name}_early_ua = [figures::microamps [dict get $held early_$name]]"
    lappend points [list $level [dict get $held late_$name]]
}

# JUDGED RUN
# From the even split of the balance level, held with the carrier on, then released. The held
# current there shows how far the level is from the settled one. A level that misses is moved
# once, on the line through its own held current and the nearer held level across zero.
set release 1.0e-6
set stop 1.6e-6
set judged_start [expr {$stop - $window}]
set early_stop [expr {$stop - 0.4e-6}]
set early_start [expr {$early_stop - $window}]
set windows [list \
    start_early [expr {$release - 2 * $window}] [expr {$release - $window}] \
    start_late [expr {$release - $window}] $release]
set extra [list \
    rail_max_v "max v(vrect) from=$judged_start to=$stop" \
    rail_min_v "min v(vrect) from=$judged_start to=$stop" \
    rail_late_v "avg v(vrect) from=$judged_start to=$stop" \
    rail_early_v "avg v(vrect) from=$early_start to=$early_stop" \
    pin_w "avg v(pin_w) from=$judged_start to=$stop"]
for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
    set pair [figures::balance_pair $points]
    set rail_start [figures::balance_level {*}$pair]
    lassign $pair low_v low_a high_v high_a
    set slope [expr {($high_a - $low_a) / ($high_v - $low_v)}]
    set rail_text "vhold held 0 dc $rail_start\nshold held vrect release 0 hold_switch\n"
    append rail_text "vrelease release 0 pwl(0 1 $release 1 [expr {$release + 100e-12}] 0)\n"
    append rail_text ".model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12"
    set judged [held_run judged$attempt $rail_text $rail_start $stop $windows $extra]
    dict with judged {}
    set offset_mv [figures::level_offset_mv $start_late $slope]
    set settled [expr {[figures::settled $start_early $start_late] && abs($offset_mv) < $figures::level_mv}]
    puts "rail_start_v = $rail_start"
    puts "rail_balance_ua = [figures::microamps $start_late]"
    puts "rail_balance_early_ua = [figures::microamps $start_early]"
    puts "rail_offset_mv = $offset_mv"
    if {$settled} {
        break
    }
    lappend points [list $rail_start $start_late]
}

# FIGURES
puts "attempts = [expr {min($attempt, $attempts)}]"
puts "rail_trend_mv_per_us = [expr {1000.0 * ($rail_late_v - $rail_early_v) / (1e6 * ($stop - $early_stop))}]"
puts "rail_v = $rail_late_v"
puts "rail_min_v = $rail_min_v"
puts "pin_dbm = [figures::dbm $pin_w]"
puts "settled = $settled"
if {$settled} {
    puts "rail_max_v = $rail_max_v"
} else {
    puts "error: the judged rail is not settled (held current [figures::microamps $start_late] uA, $offset_mv mV from its level)"
}
