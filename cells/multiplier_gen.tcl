#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. model diode.tcl]

set options [dict create -stages 12 -width 9 -length 0.35 -fingers 2 -coupling 20 -holding 30 -body cathode -npn 1 -tie below -rail 1.40 -out [file join $here multiplier.sch]]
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
set rail [dict get $options -rail]
set npn [dict get $options -npn]
set tie [dict get $options -tie]
set diode::length $length
set diode::fingers $fingers
if {$body ni {cathode anode}} {
    puts stderr "-body is cathode or anode"
    exit 1
}
# -npn copy writes the drawn wells whole, for a netlist whose npns are renamed to the copy
# without junction capacitances (model/npn_copy.tcl) in a hand run.
if {$npn ni {0 1 copy}} {
    puts stderr "-npn is 1, 0 or copy"
    exit 1
}
if {$npn eq "copy"} {
    set diode::npn_kind copy
    set npn 1
}
if {$tie ni {below hold rail} || ($tie ne "rail" && $body ne "cathode")} {
    puts stderr "-tie is below, hold or rail, and the hold-node ties need the body on the cathode"
    exit 1
}
set diode::with_npn $npn
set diode::tie $tie
if {![string is integer -strict $stages] || $stages < 1 || ![string is integer -strict $fingers] || $fingers < 1
    || ![string is double -strict $width] || ![string is double -strict $length] || $width / $fingers < 0.42
    || ![string is double -strict $coupling] || ![string is double -strict $holding] || ![string is double -strict $rail]} {
    puts stderr "need integer stage and finger counts, fingers of at least 0.42 um, and numbers for the capacitors and the rail"
    exit 1
}

lassign [diode::junction $width] drain_area drain_perimeter source_area source_perimeter
lassign [diode::pwell $width] pw_area pw_perimeter
lassign [diode::dnwell $width] dn_area dn_perimeter

proc femto {farads} { return [format %.2f [expr {$farads * 1e15}]] }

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
# xschem drops the closing brace of a braced expression, so the value goes in quotes.
proc capacitor {name x y top bottom value} {
    global lines
    set value [string map {\{ ' \} '} $value]
    lappend lines "C {devices/capa.sym} $x $y 0 0 {name=$name value=$value m=1}"
    pin $x [expr {$y - 30}] $top
    pin $x [expr {$y + 30}] $bottom
}

proc fet {name x y anode cathode} {
    global lines width length fingers drain_area drain_perimeter source_area source_perimeter body npn
    lappend lines "C {sky130_fd_pr/nfet_01v8_lvt.sym} $x $y 0 0 {name=$name L=$length W=$width nf=$fingers ad=$drain_area as=$source_area pd=$drain_perimeter ps=$source_perimeter nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}"
    pin [expr {$x + 20}] [expr {$y - 30}] $anode
    pin [expr {$x - 20}] $y $anode
    pin [expr {$x + 20}] [expr {$y + 30}] $cathode
    pin [expr {$x + 20}] $y [set $body]
    if {$npn} {
        vertical_npn $name [expr {$x + 200}] $y [set $body] [expr {$body eq "cathode" ? $anode : $cathode}]
    }
}

# The npn of a diode, named npn* so that the LVS schematic leaves it out with the capacitors,
# because no drawn device stands for it.
proc vertical_npn {diode x y base emitter} {
    global lines width fingers body stages
    set scale [diode::npn_scale $width $body $fingers]
    set name [string map {xd npn} $diode]
    lappend lines "C {sky130_fd_pr/npn_05v5.sym} $x $y 0 0 {name=$name model=npn_05v5_W1p00L1p00 m=[format %.4g $scale] spiceprefix=X}"
    pin [expr {$x + 20}] [expr {$y - 30}] [diode::tie_net $base $stages]
    pin [expr {$x - 20}] $y $base
    pin [expr {$x + 20}] [expr {$y + 30}] $emitter
    pin [expr {$x + 20}] $y vss
    note [expr {$x + 40}] [expr {$y + 20}] "vertical npn of $diode, emitter [format %.4g $scale] um2 of [expr {$body eq "cathode" ? "anode" : "cathode"}] diffusion over the model's 1 um2: an estimate of the drawn structure, not an extraction. Its cjc and cjs stand for the drawn wells' junctions, and its cje doubles the drain junction"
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

# Well capacitor between the p-well at well_net and its deep n-well, at the bias between the two
# nodes' means with the rail at its design value. The kit npn's cjc carries the same junction, so
# only what the drawn well has beyond it is added.
proc well {name x y well_net} {
    global width fingers pw_area pw_perimeter stages rail
    set tie_net [diode::tie_net $well_net $stages]
    if {$tie_net eq $well_net} {
        note [expr {$x + 30}] [expr {$y - 20}] "no p-well to deep n-well capacitor: the deep n-well is tied to the p-well's own node"
        return
    }
    set bias [diode::well_bias $well_net $stages $rail]
    lassign [diode::well_cap $width $bias] area_part edge_part
    set typical [expr {$area_part + $edge_part}]
    set beyond [diode::well_beyond_npn $width $bias]
    set sense [expr {$bias < 0 ? "forward" : "reverse"}]
    set law "[format %.4g $pw_area] um2 x 0.3824 fF/um2 x (1 + [format %.3f $bias]/0.58758)^-0.33982 + [format %.4g $pw_perimeter] um x 0.3743 fF/um x (1 + [format %.3f $bias]/0.5348)^-0.23357 = [femto $area_part] + [femto $edge_part] = [femto $typical] fF at tt"
    if {[diode::npn_has_wells]} {
        set scale [diode::npn_scale $width cathode $fingers]
        append law ", against the npn's cjc of [format %.4g $scale] x 17.33 fF x (1 + [format %.3f $bias]/0.58758)^-0.33982 = [femto [diode::npn_cjc $scale $bias]] fF"
    }
    if {$beyond <= 0} {
        note [expr {$x + 30}] [expr {$y - 20}] "no p-well to deep n-well capacitor at [format %.3f [expr {abs($bias)}]] V $sense on $tie_net, because the npn carries it: $law"
        return
    }
    capacitor $name $x $y $tie_net $well_net [diode::corner_value $beyond sw_pw_dnw_cj 3.824e-4]
    note [expr {$x + 30}] [expr {$y - 20}] "p-well to deep n-well at [format %.3f [expr {abs($bias)}]] V $sense on $tie_net: $law, so [femto $beyond] fF, times sw_pw_dnw_cj/3.824e-4 at the corner"
}

# BOTTOM PLATES
lassign [diode::bottom_plate $coupling] coupling_area coupling_edge
set coupling_bottom [expr {$coupling_area + $coupling_edge}]
lassign [diode::bottom_plate $holding] holding_area holding_edge

# STAGES
for {set k 1} {$k <= $stages} {incr k} {
    set x [expr {($k - 1) * 900}]
    set pump pump$k
    set below [hold_net [expr {$k - 1}]]
    set above [hold_net $k]

    mim xcc$k $x 0 $pump rf $coupling
    note [expr {$x + 30}] -20 "${coupling}x$coupling um coupling capacitor, bottom plate on rf: a smaller one loses to the divider with the pump node, a larger one adds bottom plate at the pin"
    capacitor cbottom$k [expr {$x + 200}] 0 rf vss [format %.4gf [femto $coupling_bottom]]
    note [expr {$x + 230}] -20 "metal3 to substrate under xcc$k: ${coupling}x$coupling um2 x 12.37 aF/um2 + 4 x $coupling um x 40.99 aF/um = [femto $coupling_area] + [femto $coupling_edge] fF"

    fet xd${k}a $x 200 $below $pump
    note [expr {$x + 60}] 180 "W/L $width/$length, nf $fingers: narrow for a low pin Q, which the held network needs at ss_cold and ff_hot; anode on the inner strip to halve the reversed junction"
    if {$body eq "cathode"} {
        well cwell${k}a [expr {$x + 400}] 200 $pump
    }

    fet xd${k}b $x 400 $pump $above
    note [expr {$x + 60}] 380 "W/L $width/$length, nf $fingers: same as xd${k}a"
    if {$body eq "cathode"} {
        well cwell${k}b [expr {$x + 400}] 400 $above
    }

    mim xch$k $x 600 $above vss $holding
    note [expr {$x + 30}] 580 "${holding}x$holding um holding capacitor, the largest single unit of the kit generator, for a small stage ripple, bottom plate on vss, so its [femto [expr {$holding_area + $holding_edge}]] fF to substrate is shorted"
}

# DEEP N-WELLS
# Each net that ties deep n-wells gets their substrate capacitance as one capacitor, less what the
# npns carry as cjs. A deep n-well on vss has none.
set ties [dict create]
for {set k 1} {$k <= $stages} {incr k} {
    foreach well_net [list pump$k [hold_net $k]] {
        dict incr ties [diode::tie_net $well_net $stages]
    }
}
set y 1000
dict for {net dnwells} $ties {
    if {$net eq "vss"} {
        note -170 [expr {$y - 20}] "no deep n-well capacitor on vss: $dnwells deep n-well at the substrate's own potential"
        incr y 100
        continue
    }
    set bias [diode::node_volts $net $stages $rail]
    lassign [diode::dnwell_cap $width $bias] dn_area_part dn_edge_part
    set dn_total [expr {$dnwells * ($dn_area_part + $dn_edge_part)}]
    set dn_beyond [diode::dnwell_beyond_npn $width $bias $dnwells]
    set dn_law "$dnwells deep n-wells to substrate at [format %.3f $bias] V: $dnwells x ([format %.4g $dn_area] um2 x 0.07743 fF/um2 x (1 + [format %.3f $bias]/0.5348)^-0.49 + [format %.4g $dn_perimeter] um x 0.81664 fF/um x (1 + [format %.3f $bias]/0.5348)^-0.20024) = [femto $dn_total] fF at tt"
    if {[diode::npn_has_wells]} {
        set scale [diode::npn_scale $width cathode $fingers]
        append dn_law ", against the npns' cjs of $dnwells x [format %.4g $scale] x 30.35 fF x (1 + [format %.3f $bias]/0.5348)^-0.49 = [femto [expr {$dnwells * [diode::npn_cjs $scale $bias]}]] fF"
    }
    if {$dn_beyond > 0} {
        capacitor cdnwell_$net -200 $y $net vss [diode::corner_value $dn_beyond sw_dnw_sub_cj 7.743e-5]
        note -170 [expr {$y - 20}] "$dn_law, so [femto $dn_beyond] fF, times sw_dnw_sub_cj/7.743e-5 at the corner"
    } else {
        note -170 [expr {$y - 20}] "no deep n-well capacitor on $net, because the npns carry it: $dn_law"
    }
    incr y 100
}

# PORTS
foreach {symbol net} {ipin rf opin vrect iopin vss} {
    incr label
    lappend lines "C {devices/$symbol.sym} -200 $y 0 0 {name=p$label lab=$net}"
    incr y 40
}

set handle [open [dict get $options -out] w]
puts $handle "v {xschem version=3.4.5 file_version=1.2
* Generated by cells/multiplier_gen.tcl -stages $stages -width $width -length $length -fingers $fingers -coupling $coupling -holding $holding -body $body -npn [dict get $options -npn] -tie $tie -rail $rail; do not edit by hand.
}
G {}
K {}
V {}
S {}
E {}"
puts $handle [join $lines \n]
close $handle
