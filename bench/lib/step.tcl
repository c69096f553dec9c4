# Figures of a segmented transient from its ASCII raw files

namespace eval step {}

# Every point of an ASCII raw file: the variable names, with v() taken off, and one list of
# values a point.
proc step::read_raw {path} {
    set text [spice::read_file $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count]} {
        error "no variable count in $path"
    }
    set start [string first "Variables:\n" $text]
    set values_at [string first "Values:" $text]
    if {$start < 0 || $values_at < 0} {
        error "no variables or values in $path"
    }
    set names {}
    foreach line [lrange [split [string range $text $start $values_at] \n] 1 $count] {
        if {[llength $line] < 3} {
            error "garbled variable line '$line' in $path"
        }
        lappend names [regsub {^v\((.*)\)$} [string tolower [lindex $line 1]] {\1}]
    }
    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values_at + 7}] end]]
    set block [expr {$count + 1}]
    if {[llength $numbers] < $block || [llength $numbers] % $block != 0} {
        error "garbled values in $path"
    }
    set points {}
    for {set at 0} {$at < [llength $numbers]} {incr at $block} {
        set point [lrange $numbers [expr {$at + 1}] [expr {$at + $count}]]
        foreach value $point {
            if {![string is double -strict $value]} {
                error "value '$value' in $path is not a number"
            }
        }
        lappend points $point
    }
    return [list $names $points]
}

proc step::columns {names probes} {
    set columns [dict create]
    foreach probe $probes {
        set index [lsearch -exact $names $probe]
        if {$index < 0} {
            error "no $probe among the saved variables"
        }
        dict set columns $probe $index
    }
    return $columns
}

# Running figures over one segment's points, whose times start at offset: the rail's highest
# value and its time, the first time ref_ok is above half the rail, and the first time the
# clamp's hold is below 0.3 V. Both events count only on a rail above 0.8 V.
proc step::scan {figures names points offset} {
    set columns [step::columns $names {time vrect xdut.ref_ok xdut.xlim.hold}]
    foreach key {time vrect xdut.ref_ok xdut.xlim.hold} {
        set column($key) [dict get $columns $key]
    }
    foreach {key value} {rail_peak -1e9 rail_peak_time -1 ref_ok_time -1 release_time -1 release_rail -1} {
        if {![dict exists $figures $key]} {
            dict set figures $key $value
        }
    }
    set rail_min 1e9
    set rail_max -1e9
    foreach point $points {
        set time [expr {$offset + [lindex $point $column(time)]}]
        set rail [lindex $point $column(vrect)]
        set rail_min [expr {min($rail_min, $rail)}]
        set rail_max [expr {max($rail_max, $rail)}]
        if {$rail > [dict get $figures rail_peak]} {
            dict set figures rail_peak $rail
            dict set figures rail_peak_time $time
        }
        if {[dict get $figures ref_ok_time] < 0 && $rail > 0.8 \
            && [lindex $point $column(xdut.ref_ok)] > 0.5 * $rail} {
            dict set figures ref_ok_time $time
        }
        if {[dict get $figures release_time] < 0 && $rail > 0.8 \
            && [lindex $point $column(xdut.xlim.hold)] < 0.3} {
            dict set figures release_time $time
            dict set figures release_rail $rail
        }
    }
    dict set figures rail_min $rail_min
    dict set figures rail_max $rail_max
    return $figures
}

# SEGMENT HAND-OVER
# The network's coil current is carried across segments, so its text is read and given an ic.
proc step::network {coil_amps} {
    set text [spice::read_file [file join [pwd] bench lnet.inc]]
    if {![regsub -line {^(lseries\s+\S+\s+\S+\s+\S+)\s*$} $text "\\1 ic=$coil_amps" text]} {
        error "no coil line in bench/lnet.inc"
    }
    return $text
}

# Node voltages and the coil current at a segment's last point.
proc step::end_state {names points} {
    set state [dict create]
    set coil ""
    foreach variable $names value [lindex $points end] {
        if {[string match *lseries* $variable]} {
            set coil $value
        } elseif {![string match *#branch $variable] && ![string match i(* $variable] && $variable ne "time"} {
            dict set state $variable $value
        }
    }
    if {$coil eq ""} {
        error "a segment saved no coil current"
    }
    return [list $state $coil]
}
