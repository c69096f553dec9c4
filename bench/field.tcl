# Whole macro in the field, in segments: a carrier gap, a wake on the carrier, a step to 0 dBm

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib step.tcl]
source [file join $root bench lib field.tcl]
source [file join $root bench lib figures.tcl]
source [file join $root bench trim.tcl]

set scenario [lindex $argv 0]
if {$scenario ni {gap wake step}} {
    error "scenario '$scenario' is not gap, wake or step"
}
set dir $env(SIGNOFF_DIR)
set default_dbm [expr {$scenario eq "step" ? 0 : -10}]
set prf_dbm [expr {[info exists env(SIGNOFF_PRF_DBM)] ? $env(SIGNOFF_PRF_DBM) : $default_dbm}]
set rail_start [expr {[info exists env(SIGNOFF_RAIL_V)] ? $env(SIGNOFF_RAIL_V) : 1.40}]
set release 2.5e-6
set pd_fall 3e-6
set edge 10e-9
set gap 13e-6
# Window means are taken over 183 cycles, exactly 200 ns and 20 steps of the output grid, so the
# carrier ripple drops out of them and no point between grid steps is interpolated.
set window_cycles 183
set period $macro::period
set step [expr {$period / 40.0}]
set quiet_step 2e-9
set grid 10e-9
set probes {vrect vreg rst_n pd xdut.boost xdut.ref_ok xdut.por_ok int_rail}

# SEGMENT PLANS
# Each segment is a name, a length and the carrier in dBm or off. Carrier segments last whole
# microseconds, which are whole carrier cycles at 915 MHz and whole steps of the output grid,
# so each starts at a zero crossing and its last output point is its true end. The first
# carrier segment holds the rail as the rf bench does, so the gap and the wake start from the
# state that the rf bench judges.
switch $scenario {
    gap {
        set plan [list carrier 4e-6 $prf_dbm gap $gap off return 4e-6 $prf_dbm]
        set pd_points {0 0}
        set held 1
    }
    wake {
        set plan [list carrier 4e-6 $prf_dbm wake1 3e-6 $prf_dbm wake2 3e-6 $prf_dbm]
        set pd_points [list 0 1.40 $pd_fall 1.40 [expr {$pd_fall + $edge}] 0]
        set held 1
    }
    step {
        set total [expr {[info exists env(SIGNOFF_STOP_US)] ? $env(SIGNOFF_STOP_US) * 1e-6 : 12e-6}]
        set plan {}
        for {set k 0} {$k * 3e-6 < $total - 1e-9} {incr k} {
            lappend plan step$k 3e-6 $prf_dbm
        }
        set pd_points {0 0}
        set held 0
    }
}

# Only the macro, its pins, the network and the rail integral are handed on.
proc handed_on {state skip} {
    set lines {}
    dict for {node value} $state {
        if {$skip ne {} && [string match $skip $node]} {
            continue
        }
        if {[regexp {^(xdut|xload|xnet)\.} $node]
            || $node in {vrect vreg rst_n pd rf src trim0 trim1 trim2 trim3 int_rail}} {
            lappend lines ".ic v($node)=$value"
        }
    }
    if {[llength $lines] == 0} {
        error "the state holds no node of the macro"
    }
    return [join $lines \n]
}

# TRIM CODE AND SETTLED START
# As in the rf bench, the rail is held (at 1.40 V unless rail_v says otherwise) with the
# carrier off while the regulator, reference and reset settle. The wake starts in power-down.
# Both are skipped where every segment is taken from the raw files of an earlier run.
proc prepare {} {
    global dir circuit state pd_points rail_start
    set code [trim::search [file join $dir trim]]
    puts "trim_code = $code"
    set circuit [join [list [spice::header] [spice::netlist] [macro::includes] [macro::instance] \
        [macro::trim_straps $code] "rpd pd_drive pd 1k" "rsource gen src 50" "xnet src rf 0 lnet"] \n]
    set deck "* field bench, settling with the rail held\n$circuit\n[step::network 0]\n"
    append deck "vcarrier gen 0 dc 0\nvpd pd_drive 0 dc [lindex $pd_points 1]\n"
    append deck "vforce force 0 pwl(0 0 1u $rail_start)\nrforce force vrect 10\n"
    set state [macro::settle $dir settle $deck 150e-6]
    foreach node {vreg vrect rst_n} {
        if {![dict exists $state $node]} {
            error "settled state has no $node"
        }
    }
    puts "settled_vreg_v = [dict get $state vreg]"
    puts "settled_rst_n_v = [dict get $state rst_n]"
    dict set state int_rail 0
}

# RESUMING
# SIGNOFF_RESUME lists the raw files of finished segments in order. Their figures are taken
# again, and the run goes on from the last one's end.
set resumed [expr {[info exists env(SIGNOFF_RESUME)] ? $env(SIGNOFF_RESUME) : {}}]
if {[llength $resumed] > [llength $plan] / 3} {
    error "SIGNOFF_RESUME lists more raw files than the plan has segments"
}
set state {}
set coil 0
set stages [macro::stages [spice::netlist]]

# SEGMENTS
# One segment from the state where the last one stopped; returns its raw file.
proc run_segment {name length carrier first} {
    global scenario circuit coil state step quiet_step grid pd_points offset held release rail_start dir stages
    set deck "* field bench, $scenario, segment $name\n$circuit\n[step::network $coil]\n"
    if {$carrier eq "off"} {
        append deck "vcarrier gen 0 dc 0\n"
        set tmax $quiet_step
    } else {
        set watts [expr {1e-3 * pow(10.0, $carrier / 10.0)}]
        append deck "vcarrier gen 0 dc 0 sin(0 [expr {sqrt(8.0 * 50.0 * $watts)}] 915meg)\n"
        set tmax $step
    }
    append deck "vpd pd_drive 0 [field::pwl $pd_points $offset]\n"
    # The rail's running integral is kept at the simulator's own step, in V us, for window means
    # that the 10 ns output grid could not give. The held current has one of its own, in uA us.
    append deck "bint_rail 0 int_rail i=v(vrect)\ncint_rail int_rail 0 1u\n"
    if {$first && $held} {
        append deck [handed_on $state xdut.xmult.*] \n
        append deck [macro::even_split $stages $rail_start] \n
        append deck "vhold held 0 dc $rail_start\nshold held vrect release 0 hold_switch\n"
        append deck "vrelease release 0 pwl(0 1 $release 1 [expr {$release + 100e-12}] 0)\n"
        append deck ".model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12\n"
        append deck "bint_hold 0 int_hold i=1e6*i(vhold)\ncint_hold int_hold 0 1u\n.ic v(int_hold)=0\n"
    } else {
        append deck [handed_on $state {}] \n
    }
    append deck ".options reltol=1e-4 interp\n.control\nset filetype=ascii\n"
    append deck "tran $grid $length 0 $tmax uic\nwrite $name.raw\n.endc\n.end\n"
    spice::run $dir $name $deck
    return [file join $dir $name.raw]
}

set offset 0
set trace {}
set first 1
set index 0
foreach {name length carrier} $plan {
    if {$index < [llength $resumed]} {
        set raw [lindex $resumed $index]
    } else {
        if {$state eq {}} {
            prepare
        }
        set raw [run_segment $name $length $carrier $first]
    }
    lassign [step::read_raw $raw] names points
    set end_time [lindex $points end [lsearch -exact $names time]]
    if {abs($end_time - $length) > 1e-12} {
        error "segment $name ends at $end_time s, not at $length s"
    }
    if {$first && $held} {
        set hold_trace [field::append {} $names $points 0 int_hold]
    }
    lassign [step::end_state $names $points] state coil
    set segment_trace [field::append {} $names $points $offset $probes]
    set trace [field::append $trace $names $points $offset $probes]
    set stop [expr {$offset + $length}]
    lassign [field::range $segment_trace vrect $offset $stop] rail_low rail_high
    lassign [field::range $segment_trace vreg $offset $stop] vreg_low vreg_high
    lassign [field::range $segment_trace rst_n $offset $stop] rst_n_low
    puts [format "%s to %.2f us: rail %.4f to %.4f V, end %.4f V; vreg %.4f to %.4f V; rst_n lowest %.3f V" \
        $name [expr {$stop * 1e6}] $rail_low $rail_high [field::at $segment_trace vrect $stop] \
        $vreg_low $vreg_high $rst_n_low]
    set offset $stop
    set first 0
    incr index
}

# TRACE FOR PLOTS
set handle [open [file join $dir trace.csv] w]
puts $handle [join [concat time $probes] ,]
set times [dict get $trace time]
for {set index 0} {$index < [llength $times]} {incr index} {
    set row [list [lindex $times $index]]
    foreach probe $probes {
        lappend row [lindex [dict get $trace $probe] $index]
    }
    puts $handle [join $row ,]
}
close $handle

# FIGURES
set stop $offset
if {$held} {
    set windows [figures::carrier_windows $period $window_cycles $release 4e-6]
    set held_early_a [expr {1e-12 * [field::mean $hold_trace int_hold [dict get $windows held_start] [dict get $windows held_middle]]}]
    set held_late_a [expr {1e-12 * [field::mean $hold_trace int_hold [dict get $windows held_middle] $release]}]
    puts "rail_balance_early_ua = [figures::microamps $held_early_a]"
    puts "rail_balance_ua = [figures::microamps $held_late_a]"
    puts "settled = [figures::settled $held_early_a $held_late_a]"
}

# Judged window of the last 366 cycles of a carrier segment, in two halves.
proc judged {trace stop} {
    global period window_cycles
    set start [expr {$stop - 2 * $window_cycles * $period}]
    set middle [expr {$stop - $window_cycles * $period}]
    set early [expr {1e-6 * [field::mean $trace int_rail $start $middle]}]
    set late [expr {1e-6 * [field::mean $trace int_rail $middle $stop]}]
    set rise [figures::rail_rise_mv $early $late]
    lassign [field::range $trace vreg $start $stop] vreg_low vreg_high
    lassign [field::range $trace rst_n $start $stop] rst_n_low
    set alive [figures::alive $vreg_low $vreg_high $rise $rst_n_low]
    return [dict create rail_v $late rail_rise_mv $rise vreg_min_v $vreg_low vreg_max_v $vreg_high \
        rst_n_min_v $rst_n_low alive $alive]
}

switch $scenario {
    gap {
        set gap_start 4e-6
        set gap_stop [expr {$gap_start + $gap}]
        dict for {key value} [judged $trace $gap_start] {
            puts "before_$key = $value"
        }
        set rail_gap_start [field::at $trace vrect $gap_start]
        lassign [field::range $trace vrect $gap_start $stop] rail_low rail_high rail_low_time
        lassign [field::range $trace vreg $gap_start $stop] vreg_low vreg_high
        lassign [field::range $trace rst_n $gap_start $stop] rst_n_low
        puts "rail_gap_start_v = $rail_gap_start"
        puts "rail_gap_end_v = [field::at $trace vrect $gap_stop]"
        puts "rail_lowest_v = $rail_low"
        puts "rail_lowest_us = [expr {$rail_low_time * 1e6}]"
        puts "rail_drop_mv = [expr {1000.0 * ($rail_gap_start - $rail_low)}]"
        puts "vreg_min_v = $vreg_low"
        puts "vreg_max_v = $vreg_high"
        puts "rst_n_min_v = $rst_n_low"
        puts "released = [figures::released $rst_n_low $vreg_low]"
        puts "vreg_held = [expr {$vreg_low >= $figures::vreg_low && $vreg_high <= $figures::vreg_high ? 1 : 0}]"
        dict for {key value} [judged $trace $stop] {
            puts "after_$key = $value"
        }
        puts "rail_end_v = [field::at $trace vrect $stop]"
    }
    wake {
        set fall [expr {$pd_fall + $edge}]
        set rail_at_fall [field::at $trace vrect $fall]
        lassign [field::range $trace vrect $fall $stop] rail_low rail_high rail_low_time
        set release_time [field::rise $trace rst_n [expr {0.5 * 1.2}] $fall]
        lassign [field::range $trace vreg $fall $stop] vreg_low vreg_high
        puts "rail_at_pd_fall_v = $rail_at_fall"
        puts "rail_dip_v = $rail_low"
        puts "rail_dip_mv = [expr {1000.0 * ($rail_at_fall - $rail_low)}]"
        puts "rail_dip_us = [expr {($rail_low_time - $fall) * 1e6}]"
        # A reset that was never released prints -1.
        puts "wake_us = [expr {$release_time < 0 ? -1 : ($release_time - $fall) * 1e6}]"
        puts "vreg_lowest_v = $vreg_low"
        puts "vreg_peak_v = $vreg_high"
        puts "vreg_end_v = [field::at $trace vreg $stop]"
        puts "rst_n_end_v = [field::at $trace rst_n $stop]"
        dict for {key value} [judged $trace $stop] {
            puts "end_$key = $value"
        }
    }
    step {
        lassign [field::range $trace vrect 0 $stop] rail_low rail_high rail_low_time peak_time
        lassign [field::range $trace vreg 0 $stop] vreg_low vreg_high
        lassign [field::range $trace rst_n 0 $stop] rst_n_low
        puts "rail_peak_v = $rail_high"
        puts "rail_peak_us = [expr {$peak_time * 1e6}]"
        puts "rail_end_v = [field::at $trace vrect $stop]"
        puts "vreg_min_v = $vreg_low"
        puts "vreg_max_v = $vreg_high"
        puts "rst_n_min_v = $rst_n_low"
        dict for {key value} [judged $trace $stop] {
            puts "end_$key = $value"
        }
    }
}
