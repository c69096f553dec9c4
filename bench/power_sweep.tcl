#!/usr/bin/env tclsh
# Settled rail and vreg of the awake, loaded macro against source power, from the strong bench

set here [file dirname [file normalize [info script]]]
source [file join $here sensitivity.tcl]

namespace eval sweep {
    variable figures {alive settled rail_v vreg_min_v vreg_max_v pin_dbm}
}

# FIGURES OF ONE RUN
# Returns the figures of the strong bench's line as a dict, or a dict with the key error and the
# last error line of the run where the bench printed no line of figures.
proc sweep::read_run {output} {
    variable figures
    if {![regexp -line {^strong \S+ prf_dbm=\S+: .*\malive=} $output]} {
        set reason "no line of figures"
        foreach line [split $output \n] {
            if {[regexp -nocase {error} $line]} {
                set reason [string trim $line]
            }
        }
        return [dict create error $reason]
    }
    if {[regexp -line {^strong \S+ prf_dbm=\S+: .*\mstarved=1\M} $output]} {
        set floor [sensitivity::figure $output starved_below_v strong]
        return [dict create starved 1 starved_below_v $floor alive 0]
    }
    set result [dict create]
    foreach name $figures {
        dict set result $name [sensitivity::figure $output $name strong]
    }
    if {[dict get $result alive] ni {0 1 0.0 1.0}} {
        error "alive is '[dict get $result alive]', not 0 or 1"
    }
    return $result
}

proc sweep::row {corner power result run} {
    if {[dict exists $result error]} {
        return "| $corner | $power | bench failed: [string map {| /} [dict get $result error]] | | | | | $run |"
    }
    if {[dict exists $result starved]} {
        return [format "| %s | %s | 0 | starved below %.2f | | | | %s |" $corner $power \
            [dict get $result starved_below_v] $run]
    }
    dict with result {
        set live [format %.0f $alive]
        if {$settled == 0} {
            set live "0, not settled"
        }
        return [format "| %s | %s | %s | %.3f | %.4f | %.4f | %.2f | %s |" $corner $power $live $rail_v \
            $vreg_min_v $vreg_max_v $pin_dbm $run]
    }
}

# RECORD
# Rows of an earlier record by corner and power, in their order. A record without the table gives none.
proc sweep::earlier_rows {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {![string match "| *" $line] || [string match "| Corner |*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "garbled row in the earlier record: $line"
        }
        lassign $cells corner power
        if {![string is double -strict $power]} {
            error "source power '$power' in the earlier record is not a number"
        }
        dict set rows [list $corner $power] $line
    }
    return $rows
}

# The table's rows, corners in their first order and powers rising, the new rows replacing
# earlier ones of the same corner and power.
proc sweep::merged_rows {earlier new} {
    set rows [dict merge $earlier $new]
    set corners {}
    foreach key [dict keys $rows] {
        if {[lindex $key 0] ni $corners} {
            lappend corners [lindex $key 0]
        }
    }
    set lines {}
    foreach corner $corners {
        set keys {}
        foreach key [dict keys $rows] {
            if {[lindex $key 0] eq $corner} {
                lappend keys $key
            }
        }
        foreach key [lsort -real -index 1 $keys] {
            lappend lines [dict get $rows $key]
        }
    }
    return $lines
}

# MAIN
# Arguments: corners, source powers in dBm, parallel runs, the run folder and the record to write.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv corners powers jobs folder record
    if {[llength $argv] != 5 || ![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "usage: power_sweep.tcl CORNERS POWERS JOBS FOLDER RECORD"
        exit 2
    }
    # The run is named before the first job starts, so that a tree without git fails at once rather
    # than after every run.
    set run "[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] [exec git describe --always --dirty]"
    file mkdir $folder
    set queue {}
    foreach corner $corners {
        foreach power $powers {
            lappend queue [list $corner $power]
        }
    }
    set running 0
    set results [dict create]

    # signoff sim exits non-zero where a row is missed, so a run counts as failed only where its
    # line of figures is missing.
    proc start_next {} {
        global queue running folder outputs
        if {[llength $queue] == 0} {
            return
        }
        set queue [lassign $queue job]
        lassign $job corner power
        set command [list signoff sim signoff/junco_wake.toml strong -j 1 --corner $corner \
            --at prf_dbm=$power --out [file join $folder $corner$power]]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        set outputs($channel) ""
        fileevent $channel readable [list collect $channel $corner $power]
        incr running
    }

    proc collect {channel corner power} {
        global running results outputs folder
        append outputs($channel) [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        catch {close $channel}
        set handle [open [file join $folder $corner$power.log] w]
        puts -nonewline $handle $outputs($channel)
        close $handle
        dict set results $corner $power [sweep::read_run $outputs($channel)]
        puts "$corner $power dBm: [dict get $results $corner $power]"
        unset outputs($channel)
        incr running -1
        start_next
        if {$running == 0} {
            set ::done 1
        }
    }

    for {set k 0} {$k < $jobs} {incr k} {
        start_next
    }
    vwait ::done

    set new [dict create]
    foreach corner $corners {
        foreach power $powers {
            dict set new [list $corner $power] [sweep::row $corner $power [dict get $results $corner $power] $run]
        }
    }
    set earlier [dict create]
    if {[file exists $record]} {
        set handle [open $record]
        set earlier [sweep::earlier_rows [read $handle]]
        close $handle
    }
    set lines [list "# Field range" ""]
    lappend lines "Generated by \`make power-sweep\` (\`tclsh bench/power_sweep.tcl\`) from the configuration's netlists (the multiplier and limiter extracted); do not edit by hand. Each row names its run, the UTC time and the commit of the sources, and a later run replaces the rows of its own corners and powers." ""
    lappend lines "Each run is \`signoff sim signoff/junco_wake.toml strong --corner CORNER --at prf_dbm=P\`, the whole macro awake with the 2 uA load, through the held L-network at 915 MHz, on the rail level that it settles to. Alive means vreg inside 1.14 to 1.26 V, the rail inside 1.40 to 1.95 V and reset released over the last 100 cycles of a settled run. A run whose bench found no settled level prints its error, a rail that the multiplier cannot feed even at the bench's lowest held level is marked starved below it, and a run that did not settle within the bench's attempts is not alive and gives its last rail." ""
    lappend lines "| Corner | Source power (dBm) | Alive | Rail (V) | Lowest vreg (V) | Highest vreg (V) | Pin power (dBm) | Run |" "|---|---|---|---|---|---|---|---|"
    lappend lines {*}[sweep::merged_rows $earlier $new]
    set handle [open $record w]
    puts $handle [join $lines \n]
    close $handle
}
