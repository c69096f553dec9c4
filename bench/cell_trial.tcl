#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here lnet.tcl]
source [file join $here .. model diode.tcl]
set diode::npn_kind copy

# A cell from the generator with the npn copy, its own network designed at tt for the macro's
# draw, and the held rail at -10 dBm at every corner, on the schematic.
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh bench/cell_trial.tcl STAGES WIDTH \[GENERATOR OPTIONS\]"
    exit 1
}
set options [lassign $argv stages width]
set root [file dirname $here]
set name n${stages}_w$width[string map {" " "" - _} $options]
set dir [file join $root build trials $name]
file mkdir $dir

if {[catch {
    # SCHEMATIC WITH THE COPY
    exec tclsh [file join $root cells multiplier_gen.tcl] -stages $stages -width $width -npn copy {*}$options \
        -out [file join $dir multiplier.sch]
    file copy -force [file join $root cells multiplier.sym] [file join $dir multiplier.sym]
    file mkdir [file join $::env(HOME) .xschem]
    exec xschem -n -s -q -x --rcfile [lnet::pdk_root]/sky130A/libs.tech/xschem/xschemrc \
        --tcl {set top_is_subckt 1; set undo_type memory} -o $dir [file join $dir multiplier.sch] 2>@1
    set netlist [spice::read_file [file join $dir multiplier.spice]]
    set netlist "[diode::npn_include]\n[string map [list sky130_fd_pr__npn_05v5_W1p00L1p00 junco_npn_dc] $netlist]"

    # NETWORK AND HELD RAIL
    set state [macro::even_split $stages $lnet::vrect xm]
    set header [lnet::header tt]
    proc measure {dir header netlist state amplitude} {
        return [lnet::pin_run $dir $header $netlist $state $amplitude 600e-9 100]
    }
    set design [lnet::walk_search [list measure $dir $header $netlist $state] 0.45 0.05 1.3 6 $lnet::iload]
    if {$design eq {}} {
        error "no amplitude up to 1.3 V delivers $lnet::iload A"
    }
    lassign [lindex $design 1 1] r x
    set network [lnet::design $r $x]
    set figures {}
    foreach corner {tt ss_cold ff_hot} {
        lassign [lnet::check $dir [lnet::header $corner] $netlist $state $network 2e-6 100] current power
        lappend figures "$corner [format %.3f [expr {$current * 1e6}]] uA"
    }
} message]} {
    puts stderr "$name: $message"
    exit 1
}
puts "$name: pin [format %.2f $r] [format %+.1f $x]j ohm, [join $figures {, }]"
