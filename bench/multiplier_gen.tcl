#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here diode.tcl]

set options [dict create -stages 12 -width 14 -length 0.35 -fingers 2 -coupling 32 -holding 32 -body cathode -wells omitted -out [file join $here .. cells multiplier.sch]]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "unknown option $key"
        exit 1
    }
    dict set options $key $value
}
set stages [dict get $options -stages]
set width [dict get $options -width]
set coupling [dict get $options -coupling]
set holding [dict get $options -holding]
set body [dict get $options -body]
set length [dict get $options -length]
set fingers [dict get $options -fingers]
set diode::length $length
set diode::fingers $fingers
set wells [dict get $options -wells]
if {$wells ni {kit omitted}} {
    puts stderr "-wells is kit or omitted"
    exit 1
}
if {$body ni {cathode anode}} {
    puts stderr "-body is cathode or anode"
    exit 1
}
if {![string is integer -strict $stages] || $stages < 1 || ![string is integer -strict $fingers] || $fingers < 1
    || ![string is double -strict $width] || ![string is double -strict $length] || $width / $fingers < 0.42} {
    puts stderr "need integer stage and finger counts, and fingers of at least 0.42 um"
    exit 1
}

lassign [diode::junction $width] drain_area drain_perimeter source_area source_perimeter
lassign [diode::pwell $width] pw_area pw_perimeter
lassign [diode::dnwell $width] dn_area dn_perimeter
set pw_area [format %.4g $pw_area]
set pw_perimeter [format %.4g $pw_perimeter]
set dn_area [format %.4g $dn_area]
set dn_perimeter [format %.4g $dn_perimeter]

# SCHEMATIC TEXT
set lines {}
set label 0
proc pin {x y net} {
    global lines label
    incr label
    lappend lines "C {devices/lab_pin.sym} $x $y 0 0 {name=l$label lab=$net}"
}
proc note {x y text} {
    global lines
    lappend lines "T {$text} $x $y 0 0 0.2 0.2 {}"
}

proc fet {name x y anode cathode} {
    global lines width length fingers drain_area drain_perimeter source_area source_perimeter body
    lappend lines "C {sky130_fd_pr/nfet_01v8_lvt.sym} $x $y 0 0 {name=$name L=$length W=$width nf=$fingers ad=$drain_area as=$source_area pd=$drain_perimeter ps=$source_perimeter nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}"
    pin [expr {$x + 20}] [expr {$y - 30}] $anode
    pin [expr {$x - 20}] $y $anode
    pin [expr {$x + 20}] [expr {$y + 30}] $cathode
    pin [expr {$x + 20}] $y [set $body]
}

# The kit's well diodes carry a series resistance of about 1e-11 ohm, whose rounding noise puts
# microamps into every node they touch, so they are written only on request.
proc wells {name x y cathode} {
    global lines pw_area pw_perimeter dn_area dn_perimeter wells
    if {$wells eq "omitted"} {
        note $x [expr {$y - 20}] "well diodes of $name left out: kit pw2dn and ps2dn add rounding noise of microamps"
        return
    }
    lappend lines "C {sky130_fd_pr/diode.sym} $x $y 0 0 {name=${name}pw model=model__parasitic__diode_pw2dn area=$pw_area perim=$pw_perimeter spiceprefix=X}"
    pin $x [expr {$y + 30}] $cathode
    pin $x [expr {$y - 30}] vrect
    lappend lines "C {sky130_fd_pr/diode.sym} [expr {$x + 80}] $y 0 0 {name=${name}dn model=model__parasitic__diode_ps2dn area=$dn_area perim=$dn_perimeter spiceprefix=X}"
    pin [expr {$x + 80}] [expr {$y + 30}] vss
    pin [expr {$x + 80}] [expr {$y - 30}] vrect
}

proc mim {name x y top bottom side} {
    global lines
    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$side L=$side MF=1 spiceprefix=X}"
    pin $x [expr {$y - 30}] $top
    pin $x [expr {$y + 30}] $bottom
}

proc hold_net {k} {
    global stages
    if {$k == 0} { return vss }
    if {$k == $stages} { return vrect }
    return hold$k
}

# STAGES
for {set k 1} {$k <= $stages} {incr k} {
    set x [expr {($k - 1) * 700}]
    set pump pump$k
    set below [hold_net [expr {$k - 1}]]
    set above [hold_net $k]

    mim xcc$k $x 0 $pump rf $coupling
    note [expr {$x + 30}] -20 "${coupling}x$coupling um: tens of times the pump node capacitance, bottom plate on rf"
    lappend lines "C {devices/capa.sym} [expr {$x + 200}] 0 0 0 {name=cw_bottom$k value=5f m=1}"
    pin [expr {$x + 200}] -30 rf
    pin [expr {$x + 200}] 30 vss
    note [expr {$x + 230}] -20 "routing estimate: bottom plate of xcc$k to substrate, which the kit omits"

    fet xd${k}a $x 200 $below $pump
    note [expr {$x + 60}] 180 "W/L $width/$length, nf $fingers: least source power at -10 dBm with the coil loss, anode on inner strips to halve the reversed junction"
    wells xd${k}a [expr {$x + 300}] 200 [expr {$body eq "cathode" ? $pump : $below}]

    fet xd${k}b $x 400 $pump $above
    note [expr {$x + 60}] 380 "W/L $width/$length, nf $fingers: same as xd${k}a"
    wells xd${k}b [expr {$x + 300}] 400 [expr {$body eq "cathode" ? $above : $pump}]

    mim xch$k $x 600 $above vss $holding
    note [expr {$x + 30}] 580 "${holding}x$holding um: holds the stage step, bottom plate on vss"
}

# PORTS
set y 800
foreach {symbol net} {ipin rf opin vrect iopin vss} {
    incr label
    lappend lines "C {devices/$symbol.sym} -200 $y 0 0 {name=p$label lab=$net}"
    incr y 40
}

set handle [open [dict get $options -out] w]
puts $handle "v {xschem version=3.4.5 file_version=1.2
* Generated by bench/multiplier_gen.tcl -stages $stages -width $width -length $length -fingers $fingers -coupling $coupling -holding $holding -body $body -wells $wells; do not edit by hand.
}
G {}
K {}
V {}
S {}
E {}"
puts $handle [join $lines \n]
close $handle
