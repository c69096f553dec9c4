# Figures from the reports and logs of the OpenROAD flow

namespace eval orfs {}

proc orfs::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Each section of a metrics report, keyed by the line between its rules.
proc orfs::sections {text} {
    set sections [dict create]
    set lines [split $text \n]
    set title ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string match ====* $line] && [string match ----* [lindex $lines [expr {$index + 2}]]]} {
            set title [string trim [lindex $lines [expr {$index + 1}]]]
            if {[dict exists $sections $title]} {
                error "section '$title' appears twice"
            }
            dict set sections $title ""
            incr index 2
            continue
        }
        if {$title ne ""} {
            dict append sections $title $line\n
        }
    }
    return $sections
}

proc orfs::section {sections title} {
    if {![dict exists $sections $title]} {
        error "report has no section '$title'"
    }
    return [dict get $sections $title]
}

proc orfs::finite {value what} {
    if {![string is double -strict $value] || abs($value) >= 1e29} {
        error "$what is '$value', not a finite number"
    }
    return $value
}

# The slack of the one path that report_checks printed. The path must run between two points that
# the virtual clock constrains, because an empty or unconstrained path set has no slack to judge.
proc orfs::path_slack {text type} {
    if {[regexp -line {^No paths found} $text]} {
        error "no $type path was timed"
    }
    if {![regexp -line {^Path Type: (\S+)\s*$} $text -> found] || $found ne $type} {
        error "report holds no path of type $type"
    }
    foreach point {Startpoint Endpoint} {
        if {![regexp -line "^$point: \\S+ \\(.*clocked by \\S+\\)\\s*$" $text]} {
            error "$type path has no $point clocked by a constraint"
        }
    }
    if {![regexp -line {^Corner: (\S+)\s*$} $text -> corner]} {
        error "$type path names no corner"
    }
    set verdicts [regexp -all -line -inline {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $text]
    if {[llength $verdicts] != 3} {
        error "$type report holds [expr {[llength $verdicts] / 3}] slack lines, not one"
    }
    lassign $verdicts -> slack verdict
    orfs::finite $slack "$type slack"
    if {($verdict eq "MET") != ($slack >= 0)} {
        error "$type slack $slack is marked $verdict"
    }
    return [list $slack $corner]
}

# Worst setup and hold slack in ns, over every corner of the session, from the finish report.
proc orfs::slacks {report} {
    set sections [orfs::sections $report]
    lassign [orfs::path_slack [orfs::section $sections "finish report_checks -path_delay max"] max] setup setup_corner
    lassign [orfs::path_slack [orfs::section $sections "finish report_checks -path_delay min"] min] hold hold_corner

    set worst [orfs::section $sections "finish report_worst_slack"]
    if {![regexp -line {^worst slack max (\S+)\s*$} $worst -> rounded]} {
        error "report_worst_slack gave no setup slack"
    }
    orfs::finite $rounded "worst setup slack"
    if {abs($rounded - $setup) > 0.006} {
        error "worst setup slack $rounded differs from the reported path's $setup"
    }
    return [dict create setup $setup hold $hold setup_corner $setup_corner hold_corner $hold_corner]
}

# Every corner of CORNERS must have had its Liberty read in the reporting session.
proc orfs::check_corners {log corners} {
    foreach corner $corners {
        if {![regexp -line "^read_liberty -corner $corner \\S+\\.lib\\s*$" $log]} {
            error "corner $corner was not loaded for the reports"
        }
    }
}

# The last count that a tool printed. Lines are caught loosely, so a garbled last line fails
# rather than leaving an earlier count in force.
proc orfs::count {text pattern what} {
    set matches [regexp -all -line -inline $pattern $text]
    if {[llength $matches] == 0} {
        error "no count of $what"
    }
    set count [string trimright [string trim [lindex $matches end]] .]
    if {![string is integer -strict $count] || $count < 0} {
        error "count of $what is '$count'"
    }
    return $count
}

# Violations by kind: the router's last count, the antenna check after repair, the electrical
# rules at the finish and the KLayout DRC of the final GDS.
proc orfs::violations {route_log finish_report drc_count drc_database} {
    set counts [dict create]
    dict set counts route [orfs::count $route_log {^\[INFO DRT-0199\]\s+Number of violations =(.*)$} "router violations"]
    dict set counts antenna_nets [orfs::count $route_log {^\[INFO ANT-0002\] Found(.*)net violations\.?\s*$} "antenna nets"]
    dict set counts antenna_pins [orfs::count $route_log {^\[INFO ANT-0001\] Found(.*)pin violations\.?\s*$} "antenna pins"]

    set sections [orfs::sections $finish_report]
    foreach {kind title} {slew max_slew_violation_count fanout max_fanout_violation_count capacitance max_cap_violation_count} {
        set phrase [string map {_ " "} $title]
        dict set counts $kind [orfs::count [orfs::section $sections "finish $title"] "^${phrase}(.*)$" "$kind violations"]
    }

    if {![regexp {<top-cell>\w+</top-cell>} $drc_database] || ![regexp {<category>} $drc_database]} {
        error "the DRC database names no top cell or no rule"
    }
    set drc [string trim $drc_count]
    if {![string is integer -strict $drc] || $drc < 0} {
        error "DRC count is '$drc'"
    }
    if {$drc != [regexp -all {<value>} $drc_database]} {
        error "DRC count $drc differs from the database"
    }
    dict set counts drc $drc
    return $counts
}

# Netgen's verdict: 1 where the circuits match uniquely with no property error, 0 otherwise.
proc orfs::lvs_match {report} {
    set verdicts [regexp -all -line -inline {^Final result:\s*(.*)$} $report]
    if {[llength $verdicts] != 2} {
        error "LVS report holds [expr {[llength $verdicts] / 2}] final results, not one"
    }
    set verdict [string trim [lindex $verdicts 1]]
    if {$verdict eq ""} {
        error "LVS report gives no verdict"
    }
    if {[regexp {Property errors were found} $report]} {
        return 0
    }
    return [expr {$verdict eq "Circuits match uniquely."}]
}
