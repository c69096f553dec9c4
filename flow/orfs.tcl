#!/usr/bin/env tclsh
# usage: orfs.tcl [WORK_DIR]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) orfs]
} else {
    set work [file join $root build flow]
}
foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists env($variable)]} {
        puts stderr "$variable is not set"
        exit 1
    }
}

# FLOW
# Every run starts from an empty folder, so nothing from an earlier run is read.
file delete -force $work
file mkdir $work
set env(TMPDIR) /tmp
set corners {slow fast}
set make [list timeout 600 make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    PROJECT_ROOT=$root WORK_HOME=$work]
foreach target {finish drc} {
    set log [file join $work make-$target.log]
    if {[catch {exec {*}$make $target >& $log}]} {
        puts stderr "flow target $target failed, see $log"
        puts stderr [exec tail -n 20 $log]
        exit 1
    }
}

# REPORTS
set reports [file join $work reports sky130hd wake_ctrl base]
set logs [file join $work logs sky130hd wake_ctrl base]
if {[catch {
    set finish [orfs::read_file [file join $reports 6_finish.rpt]]
    orfs::check_corners [orfs::read_file [file join $logs 6_report.log]] $corners
    set slacks [orfs::slacks $finish]
    set counts [orfs::violations [orfs::read_file [file join $logs 5_2_route.log]] $finish \
        [orfs::read_file [file join $reports 6_drc_count.rpt]] [orfs::read_file [file join $reports 6_drc.lyrdb]]]
} message]} {
    puts stderr "flow reports: $message"
    exit 1
}

# FIGURES
set total 0
dict for {kind count} $counts {
    puts "${kind}_violations = $count"
    incr total $count
}
puts "violations = $total"
puts "setup_slack_ns = [dict get $slacks setup]"
puts "hold_slack_ns = [dict get $slacks hold]"
puts "setup_corner: [dict get $slacks setup_corner], hold_corner: [dict get $slacks hold_corner]"
