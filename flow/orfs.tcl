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
# Every run starts from an empty folder, so nothing from an earlier run is read. TMPDIR is kept
# short because Yosys's abc hangs under a long one.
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

set reports [file join $work reports sky130hd wake_ctrl base]
set logs [file join $work logs sky130hd wake_ctrl base]
set results [file join $work results sky130hd wake_ctrl base]

# LVS
# The stock flow's own LVS fails as installed, so Magic extracts the final GDS and Netgen compares
# it with the final netlist, written as SPICE on the flow's supply nets VDD and VSS.
set lvs [file join $work lvs]
file mkdir $lvs
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set env(LVS_GDS) [file join $results 6_final.gds]
set env(LVS_DIR) $lvs
if {[catch {
    exec timeout 300 magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $root flow extract.tcl] >& [file join $lvs extract.log]
    exec tclsh [file join $root flow verilog_to_spice.tcl] [file join $results 6_final.v] $cells \
        [file join $lvs final.spice] VDD VSS
    set handle [open [file join $lvs reference.spice] w]
    puts $handle "* final netlist of the flow on the kit's cells\n.include $cells\n.include [file join $lvs final.spice]"
    close $handle
    if {![file exists [file join $lvs wake_ctrl.ext.spice]]} {
        error "Magic wrote no extraction, see [file join $lvs extract.log]"
    }
    exec timeout 300 netgen -batch lvs "[file join $lvs wake_ctrl.ext.spice] wake_ctrl" "[file join $lvs reference.spice] wake_ctrl" \
        [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl] [file join $lvs lvs.out] >& [file join $lvs netgen.log]
} message]} {
    puts stderr "LVS did not run: $message"
    exit 1
}

# REPORTS
if {[catch {
    set finish [orfs::read_file [file join $reports 6_finish.rpt]]
    orfs::check_corners [orfs::read_file [file join $logs 6_report.log]] $corners
    set slacks [orfs::slacks $finish]
    set counts [orfs::violations [orfs::read_file [file join $logs 5_2_route.log]] $finish \
        [orfs::read_file [file join $reports 6_drc_count.rpt]] [orfs::read_file [file join $reports 6_drc.lyrdb]]]
    dict set counts lvs [expr {![orfs::lvs_match [orfs::read_file [file join $lvs lvs.out]]]}]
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
