#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here lnet.tcl]
source [file join $here .. model diode.tcl]

# The multiplier alone behind the held network at a source power, its rail held through 10 ohm,
# and the largest forward bias of every p-well against its deep n-well over the last 100 cycles.
# A positive figure is forward.
lassign $argv corner dbm rail view
if {$rail eq {}} {
    puts stderr "usage: tclsh bench/well_bias.tcl CORNER DBM RAIL \[VIEW\]"
    exit 1
}
if {$view eq {}} { set view $lnet::view }
set root [file dirname $here]
if {[catch {
    set netlist [spice::read_file [file join $root $view]]
    set stages [macro::stages $netlist]
    set network [lnet::read [file join $root bench lnet.inc]]
    set dir [file join $root build lnet well-$corner-$dbm]
    file mkdir $dir

    # WELLS
    # Each well is named by its p-well node, with the net of its deep n-well.
    set wells {}
    for {set k 1} {$k <= $stages} {incr k} {
        set hold [expr {$k == $stages ? "vrect" : "hold$k"}]
        lappend wells pump$k [diode::tie_net pump$k $stages] $hold [diode::tie_net $hold $stages]
    }
    set nodes [lsort -unique [concat {*}[dict keys $wells] {*}[dict values $wells]]]
    set nodes [lsearch -all -inline -not -exact $nodes vss]
    set vectors [lmap node $nodes {expr {$node eq "vrect" ? "v(vrect)" : "v(xm.$node)"}}]

    set period [expr {1.0 / $lnet::frequency}]
    set stop 2e-6
    lassign [eff::window $stop $period 100] t1 t2
    set text "* junco-wake well bias\n[lnet::header $corner]\n$netlist\n"
    append text "[eff::carrier $dbm [lnet::subckt $network]]\n"
    append text "vhold held 0 dc $rail\nrhold held vrect 10\n"
    append text "[macro::even_split $stages $rail xm]\n.option reltol=1e-4 method=gear\n"
    set table [eff::transient $dir wells $text [expr {$period / 40.0}] $stop $t1 $vectors]
} message]} {
    puts stderr "well bias failed: $message"
    exit 1
}

# PEAKS
set column [dict create vss {}]
foreach node $nodes vector $vectors {
    dict set column $node [expr {[lsearch -exact $nodes $node] + 1}]
}
proc volts {row column node} {
    if {$node eq "vss"} { return 0.0 }
    return [lindex $row [dict get $column $node]]
}
dict for {well dnwell} $wells {
    set peak -1e9
    foreach row $table {
        if {[lindex $row 0] < $t1} { continue }
        set peak [expr {max($peak, [volts $row $column $well] - [volts $row $column $dnwell])}]
    }
    puts [format "%s %s on %s: %.3f V" $corner $well $dnwell $peak]
}
