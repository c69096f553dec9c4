set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib macro.tcl]

namespace eval eff {
    variable frequency 915e6
    variable vout 1.5
    variable rload 150e3
    variable chold 200e-12
}

# WAVEFORM TABLE
# An ngspice wrdata file with wr_singlescale and wr_vecnames: a header line, then rows of numbers.
proc eff::read_table {path columns} {
    set text [spice::read_file $path]
    set lines [split [string trim $text] \n]
    if {[llength [lindex $lines 0]] != $columns + 1} {
        error "table $path does not have a time column and $columns values"
    }
    set table {}
    set previous {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $columns + 1} {
            error "table $path has a garbled line: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "table $path has a value that is not a number: $value"
            }
        }
        if {$previous ne {} && [lindex $line 0] < $previous} {
            error "table $path goes back in time at [lindex $line 0]"
        }
        set previous [lindex $line 0]
        lappend table $line
    }
    if {[llength $table] < 4} {
        error "table $path has too few rows"
    }
    return $table
}

# The last whole cycles before stop.
proc eff::window {stop period cycles} {
    if {$period <= 0 || $cycles < 1} {
        error "window needs a period and at least one cycle"
    }
    return [list [expr {$stop - $cycles * $period}] $stop]
}

# Value of one column at time t, linear between rows.
proc eff::value_at {table column t} {
    set previous {}
    foreach row $table {
        set time [lindex $row 0]
        if {$time >= $t} {
            if {$previous eq {} || $time == [lindex $previous 0]} {
                return [lindex $row $column]
            }
            set t0 [lindex $previous 0]
            set v0 [lindex $previous $column]
            return [expr {$v0 + ([lindex $row $column] - $v0) * ($t - $t0) / ($time - $t0)}]
        }
        set previous $row
    }
    error "table ends before $t"
}

# Trapezoidal integral of column * weight(t) over [t1, t2]; the table must span the window.
proc eff::integral {table column t1 t2 {weight {}}} {
    if {$t2 <= $t1} {
        error "empty window from $t1 to $t2"
    }
    if {[lindex $table 0 0] > $t1 || [lindex $table end 0] < $t2} {
        error "table spans [lindex $table 0 0] to [lindex $table end 0], not $t1 to $t2"
    }
    set points [list [list $t1 [eff::value_at $table $column $t1]]]
    foreach row $table {
        set time [lindex $row 0]
        if {$time > $t1 && $time < $t2} {
            lappend points [list $time [lindex $row $column]]
        }
    }
    lappend points [list $t2 [eff::value_at $table $column $t2]]
    set sum 0.0
    set previous {}
    foreach point $points {
        lassign $point time value
        if {$weight ne {}} {
            set value [expr {$value * [apply $weight $time]}]
        }
        if {$previous ne {}} {
            lassign $previous t0 v0
            set sum [expr {$sum + 0.5 * ($value + $v0) * ($time - $t0)}]
        }
        set previous [list $time $value]
    }
    return $sum
}

proc eff::mean {table column t1 t2} {
    return [expr {[eff::integral $table $column $t1 $t2] / ($t2 - $t1)}]
}

# Mean power of the product of two columns.
proc eff::mean_product {table first second t1 t2} {
    set product {}
    foreach row $table {
        lappend product [list [lindex $row 0] [expr {[lindex $row $first] * [lindex $row $second]}]]
    }
    return [eff::mean $product 1 $t1 $t2]
}

# Drift as the difference of the means of the window's two halves over half its length,
# which is exact for a ramp and ignores the ripple of whole cycles in each half.
proc eff::slope {table column t1 t2} {
    set middle [expr {0.5 * ($t1 + $t2)}]
    set early [eff::mean $table $column $t1 $middle]
    set late [eff::mean $table $column $middle $t2]
    return [expr {($late - $early) / ($middle - $t1)}]
}

# Fundamental of a column as a phasor {real imaginary}, x(t) = real*cos(wt) - imaginary*sin(wt).
proc eff::phasor {table column t1 t2 frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set span [expr {$t2 - $t1}]
    set cosine [eff::integral $table $column $t1 $t2 [list t "expr {cos($w * \$t)}"]]
    set sine [eff::integral $table $column $t1 $t2 [list t "expr {sin($w * \$t)}"]]
    return [list [expr {2 * $cosine / $span}] [expr {-2 * $sine / $span}]]
}

proc eff::efficiency {pout pin} {
    if {![string is double -strict $pin] || $pin <= 0} {
        error "input power $pin W is not positive"
    }
    return [expr {100.0 * $pout / $pin}]
}

proc eff::dbm {watts} {
    if {$watts <= 0} {
        error "power $watts W has no dBm"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# One step of the power search: the output rises above the holding point, so lower the power.
proc eff::bisect {low high drift middle} {
    if {$drift > 0} {
        return [list $low $middle]
    }
    return [list $middle $high]
}

# The output current peaks and falls again at high power, so the search walks up from start until
# the output rises, then bisects count times between that power and the one below. measure takes
# a source power and returns a dict with the drift. Returns every run as a dict with its source.
proc eff::search {measure start step stop count} {
    if {$step <= 0 || $stop < $start} {
        error "power walk needs a positive step and stop at or above start"
    }
    set runs {}
    set low {}
    set high {}
    for {set power $start} {$power <= $stop + 1e-9} {set power [expr {$power + $step}]} {
        set result [dict replace [{*}$measure $power] source $power]
        if {![string is double -strict [dict get $result drift]]} {
            error "drift '[dict get $result drift]' at $power dBm is not a number"
        }
        lappend runs $result
        if {[dict get $result drift] > 0} {
            set high $power
            break
        }
        set low $power
    }
    if {$high eq {}} {
        error "the output falls at every power from $start to $stop dBm"
    }
    if {$low eq {}} {
        error "the output already rises at $start dBm, below the search"
    }
    for {set k 0} {$k < $count} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        set result [dict replace [{*}$measure $middle] source $middle]
        lappend runs $result
        lassign [eff::bisect $low $high [dict get $result drift] $middle] low high
    }
    return $runs
}

# The run whose output drifts least, among those of the last bracket.
proc eff::settled_run {runs} {
    set best {}
    foreach run $runs {
        if {$best eq {} || abs([dict get $run drift]) < abs([dict get $best drift])} {
            set best $run
        }
    }
    if {$best eq {}} {
        error "no runs to choose from"
    }
    return $best
}

# DECKS
# 50 ohm source behind the L-network of bench/lnet.inc, or behind the lnet subcircuit given as text.
proc eff::carrier {source_dbm {network {}}} {
    set watts [expr {1e-3 * pow(10.0, $source_dbm / 10.0)}]
    set peak [expr {sqrt(8.0 * 50.0 * $watts)}]
    if {$network eq {}} {
        set network ".include [file join [file dirname $::here] bench lnet.inc]"
    }
    return [join [list \
        $network \
        "vcarrier gen 0 dc 0 sin(0 $peak $eff::frequency)" \
        "rsource gen src 50" \
        "xnet src rfin 0 lnet" \
        "vprobe rfin rf dc 0" \
        "xm rf vrect 0 multiplier"] \n]
}

# Run a transient that saves vectors from two steps before t1, and return them as a table.
proc eff::transient {dir name text step stop t1 vectors} {
    append text ".control\nsave $vectors\ntran $step $stop [expr {$t1 - 2 * $step}] $step\n"
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
    append text "wrdata $name.txt $vectors\n.endc\n.end\n"
    file delete -force [file join $dir $name.txt]
    spice::run $dir $name $text
    return [eff::read_table [file join $dir $name.txt] [llength $vectors]]
}

# One run a power: the output is held at 1.5 V through 10 ohm until release, so that the stage
# nodes settle with the carrier on, then left on 150 kohm and the holding capacitor. A single
# run keeps the coupling capacitors' charge in phase with the carrier, which a restart from a
# saved state does not.
proc eff::run {dir header netlist source_dbm release stop cycles} {
    set stages [macro::stages $netlist]
    set period [expr {1.0 / $eff::frequency}]
    set step [expr {$period / 40.0}]
    lassign [eff::window $stop $period $cycles] t1 t2
    if {$t1 < $release} {
        error "the window starts before the output is released"
    }
    set text "* junco-wake multiplier efficiency\n$header\n$netlist\n[eff::carrier $source_dbm]\n"
    append text "rload vrect 0 $eff::rload\nchold vrect 0 $eff::chold\n"
    append text "vhold held 0 dc $eff::vout\nshold held vrect release 0 hold_switch\n"
    append text "vrelease release 0 pwl(0 1 $release 1 [expr {$release + 100e-12}] 0)\n"
    append text ".model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12\n"
    append text ".ic v(vrect)=$eff::vout\n[macro::even_split $stages $eff::vout xm]\n.option reltol=1e-4 method=gear\n"
    set table [eff::transient $dir free $text $step $stop $t1 "v(vrect) v(rf) i(vprobe)"]
    set vmean [eff::mean $table 1 $t1 $t2]
    set drift [eff::slope $table 1 $t1 $t2]
    set pin [eff::mean_product $table 2 3 $t1 $t2]
    set pout [expr {$vmean * $vmean / $eff::rload + $eff::chold * $vmean * $drift}]
    return [dict create vmean $vmean drift $drift pin $pin pout $pout]
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname $here]
    set dir [file join $root build eff [pid]]
    file mkdir $dir
    set release 600e-9
    set stop 1000e-9
    set cycles 100

    proc measure {power} {
        global dir header netlist release stop cycles
        set result [eff::run $dir $header $netlist $power $release $stop $cycles]
        puts "source [format %.3f $power] dBm, vrect [format %.4f [dict get $result vmean]] V, drift [format %.4g [dict get $result drift]] V/s"
        return $result
    }

    if {[catch {
        set header [spice::header]
        set netlist [spice::netlist]
        set runs [eff::search measure -14.0 2.0 4.0 5]
        set best [eff::settled_run [lrange $runs end-4 end]]
        if {abs([dict get $best vmean] - $eff::vout) > 0.02} {
            error "the output sat at [dict get $best vmean] V, not at $eff::vout V"
        }
    } message]} {
        puts stderr "eff failed: $message"
        exit 1
    }
    puts "eff_pct = [eff::efficiency [dict get $best pout] [dict get $best pin]]"
    puts "pin_dbm = [eff::dbm [dict get $best pin]]"
    puts "source_dbm = [dict get $best source]"
    puts "vout_v = [dict get $best vmean]"
}
