#!/usr/bin/env tclsh
# Writes doc/datasheet.md from doc/datasheet.in and the tables of a signoff run:
#   tclsh doc/datasheet.tcl BUILD "RUN"
# BUILD holds signoff/NAME/spec/table.md and values.csv; RUN names the run that made them.

source [file join [file dirname [file normalize [info script]]] .. bench lib spice.tcl]

namespace eval datasheet {
    variable configs {junco_wake multiplier limiter}

    # What each configuration simulates, and the rows that judge something else
    variable sources {
        junco_wake "schematic, multiplier and limiter extracted"
        multiplier "extracted, multiplier alone"
        limiter "extracted, limiter alone"
    }
    variable row_sources {
        efficiency "extracted, multiplier alone"
        efficiency_stretch "extracted, multiplier alone"
        model_agreement "model against the extracted multiplier"
        model_held "model against the extracted multiplier"
        model_wake "model against the schematic"
        model_release "model against the schematic"
        model_assert "model against the schematic"
        logic_bench "model, its multiplier fitted on the extracted cell with the capacitance-free npn, with RTL and gate netlist"
        logic_reset "RTL and gate netlist"
        flow_violations "routed gate netlist"
        flow_setup "routed gate netlist"
        flow_hold "routed gate netlist"
    }
}

# CONFIGURATION ROWS
# Name and words of every [[spec]] of a configuration and of the files it includes, in order.
proc datasheet::spec_rows {path} {
    set text [spice::read_file $path]
    set rows {}
    set root [file dirname [file dirname $path]]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [spec_rows [file join $root $included]]
    }
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $current name]} {
                lappend rows $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create kind spec] : {}}]
            continue
        }
        if {$current ne {} && [regexp {^(name|about)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict exists $current name]} {
        lappend rows $current
    }
    return $rows
}

# SIGNOFF TABLES
# Rows of table.md by their words: limit, unit, least, greatest and status.
proc datasheet::read_table {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {![string match {|*} $line] || [string match {|---*} $line] || [string match {| Row |*} $line]} {
            continue
        }
        set cells [lrange [split $line |] 1 end-1]
        if {[llength $cells] != 8} {
            error "table line with [llength $cells] cells: $line"
        }
        lassign [lmap cell $cells {string trim $cell}] about limit worst unit where least greatest status
        dict set rows $about [dict create limit $limit unit $unit least $least greatest $greatest status $status]
    }
    if {[dict size $rows] == 0} {
        error "no rows in the table"
    }
    return $rows
}

# Fields of one CSV line, where a quoted field may hold commas.
proc datasheet::csv_fields {line} {
    set fields {}
    while {1} {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $line -> field separator rest]} {
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $line -> field separator rest]} {
        } else {
            error "unreadable CSV line: $line"
        }
        lappend fields $field
        if {$separator eq {}} {
            if {$rest ne {}} {
                error "unreadable CSV line: $line"
            }
            return $fields
        }
        set line $rest
    }
}

# Values of values.csv by row name, each a list of {where value}.
proc datasheet::read_values {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv without its heading"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "unreadable value line: $line"
        }
        dict lappend values [lindex $fields 0] [list [lindex $fields 1] [lindex $fields 2]]
    }
    return $values
}

# FIGURES
# Typical value: the tt corner's, or the mean of the mismatch samples.
proc datasheet::typical {pairs} {
    set samples {}
    set typical {}
    foreach pair $pairs {
        lassign $pair where value
        if {[regexp { sample [0-9]+$} $where]} {
            lappend samples $value
        } elseif {[regexp {^tt( |$)} $where]} {
            if {$typical ne {}} {
                error "two typical values: $pairs"
            }
            set typical $value
        }
    }
    if {[llength $samples] > 0} {
        return [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    }
    return $typical
}

proc datasheet::number {value} {
    if {$value eq {}} {
        return "-"
    }
    if {![string is double -strict $value]} {
        error "not a number: $value"
    }
    if {$value == 0} {
        return 0
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        error "value out of the table's range: $value"
    }
    return $text
}

proc datasheet::verdict {status} {
    foreach {pattern word} {{met*} met {missed*(stretch)*} {missed (stretch)} {missed*} missed {not measured*} {no value}} {
        if {[string match $pattern $status]} {
            return $word
        }
    }
    error "unknown status: $status"
}

# One markdown row a specification row of a configuration.
proc datasheet::lines {config rows table values} {
    variable sources
    variable row_sources
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        if {![dict exists $table $about]} {
            error "row $name of $config is not in the signoff table"
        }
        set entry [dict get $table $about]
        set pairs [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set source [expr {[dict exists $row_sources $name] ? [dict get $row_sources $name] : [dict get $sources $config]}]
        set typical [expr {$pairs eq {} ? {} : [typical $pairs]}]
        set least [expr {$pairs eq {} ? {} : [dict get $entry least]}]
        set greatest [expr {$pairs eq {} ? {} : [dict get $entry greatest]}]
        lappend lines "| $name | $about | [dict get $entry limit] | [number $least] | [number $typical] | [number $greatest] | [dict get $entry unit] | $source | [verdict [dict get $entry status]] |"
    }
    return $lines
}

proc datasheet::results {root build} {
    variable configs
    set lines [list "| Row | Condition | Limit | Min | Typ | Max | Unit | Source | Status |" "|---|---|---|---|---|---|---|---|---|"]
    foreach config $configs {
        set spec [file join $build signoff $config spec]
        set table [read_table [spice::read_file [file join $spec table.md]]]
        set values [read_values [spice::read_file [file join $spec values.csv]]]
        set rows [spec_rows [file join $root signoff $config.toml]]
        lappend lines {*}[lines $config $rows $table $values]
    }
    return [join $lines \n]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/datasheet.tcl BUILD RUN"
        exit 2
    }
    lassign $argv build run
    set root [file dirname [file dirname [file normalize [info script]]]]
    set template [spice::read_file [file join $root doc datasheet.in]]
    set text [string map [list @RESULTS@ [datasheet::results $root $build] @RUN@ $run] $template]
    set stream [open [file join $root doc datasheet.md] w]
    puts -nonewline $stream $text
    close $stream
}
