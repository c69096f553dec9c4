set here [file dirname [file normalize [info script]]]
source [file join $here .. model diode.tcl]

proc fail {message} {
    puts stderr "multiplier_wells: $message"
    exit 1
}

# -no-npn leaves the npns out, for the view that LVS compares, and adds each well's whole junction.
# -copy puts in the copy of the npn without its junction capacitances, for hand runs, and also adds
# each well's whole junction.
switch -- [lindex $argv 0] {
    -no-npn {
        set diode::with_npn 0
        set argv [lrange $argv 1 end]
    }
    -copy {
        set diode::npn_kind copy
        set argv [lrange $argv 1 end]
    }
}
if {[llength $argv] ni {2 3}} {
    fail "usage: multiplier_wells.tcl \[-no-npn | -copy\] IN.spice OUT.spice \[rail\]"
}
lassign $argv netlist target rail
if {$rail eq ""} {
    set rail 1.40
}
if {![string is double -strict $rail] || $rail <= 0} {
    fail "rail '$rail' is not a positive voltage"
}
if {[catch {open $netlist} handle]} {
    fail "cannot read $netlist"
}
set text [read $handle]
close $handle

# WELLS
# Every diode finger names its body net, which is the diode's cathode, and the fingers of one
# well share it. Magic writes each finger as a device of its own, and the fingers of a well are
# joined into one device with nf fingers, as the schematic has it, which halves the devices that
# switch at the carrier and the time of an RF run. Each finger's diffusion is counted on the
# anode (its gate) or the cathode side.
set text [string map {"\n+" " "} $text]
set wells [dict create]
set kept {}
foreach line [split $text \n] {
    if {![regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8_lvt\s+(.*)$} $line -> drain gate other body params]} {
        lappend kept $line
        continue
    }
    foreach key {w l ad as pd ps} {
        if {![regexp -nocase "\\m$key=(\[0-9.eE+-\]+)" $params -> value] || ![string is double -strict $value]} {
            fail "no $key in '$line'"
        }
        set $key $value
    }
    if {$drain eq $gate && $other eq $body} {
        set anode_area $ad; set anode_edge $pd; set cathode_area $as; set cathode_edge $ps
    } elseif {$other eq $gate && $drain eq $body} {
        set anode_area $as; set anode_edge $ps; set cathode_area $ad; set cathode_edge $pd
    } else {
        fail "'$line' is not a diode with its body on the cathode"
    }
    dict update wells $body well {
        if {![info exists well]} {
            set well [dict create anode $gate width 0.0 fingers 0 length $l ad 0.0 pd 0.0 as 0.0 ps 0.0]
        }
        if {[dict get $well anode] ne $gate || [dict get $well length] != $l} {
            fail "the fingers on well $body differ in anode or length"
        }
        dict set well width [expr {[dict get $well width] + $w}]
        dict incr well fingers
        foreach {key value} [list ad $anode_area pd $anode_edge as $cathode_area ps $cathode_edge] {
            dict set well $key [expr {[dict get $well $key] + $value}]
        }
    }
}
if {[dict size $wells] == 0} {
    fail "no nfet_01v8_lvt in $netlist"
}
set text [join $kept \n]

set stages 0
dict for {net well} $wells {
    if {[regexp {^pump([0-9]+)$} $net -> k]} {
        set stages [expr {max($stages, $k)}]
    }
}
if {$stages == 0} {
    fail "no pump nets in $netlist"
}

# CAPACITORS
# Magic sees no p-well inside a deep n-well, so its extraction has no p-well to deep n-well
# junction at all. Each well's junction comes from the kit's pw2dn law at the bias between the
# well's and its deep n-well's mean voltages, with the drawn well's area and perimeter, as the
# schematic estimates it. The value is the typical one at every corner, because signoff reads
# plain values only, so the kit's corner spread of the junction (sw_pw_dnw_cj, about 30 %) is
# lost. A well whose deep n-well is tied to its own node has no junction voltage. The kit's npn
# carries its own cjc, so beside it only what the drawn well has beyond that is added.
# Magic gives a deep n-well its area to substrate only, so the kit's sidewall part (ps2dn,
# 0.81664 fF/um) is added on the node that ties it, unless the kit's npn carries its cjs there.
# A deep n-well on vss has none.
set lines {}
set sidewalls [dict create]
dict for {net well} [lsort -stride 2 -dictionary $wells] {
    if {[catch {diode::tie_net $net $stages} tie]} {
        fail $tie
    }
    set diode::length [dict get $well length]
    if {$tie ne "vss" && ![diode::npn_has_wells]} {
        lassign [diode::dnwell_cap [dict get $well width] [diode::node_volts $tie $stages $rail] [dict get $well fingers]] area edge
        dict set sidewalls $tie [expr {[expr {[dict exists $sidewalls $tie] ? [dict get $sidewalls $tie] : 0.0}] + $edge}]
    }
    if {$tie eq $net} {
        continue
    }
    if {[catch {diode::well_beyond_npn [dict get $well width] [diode::well_bias $net $stages $rail] [dict get $well fingers]} value]} {
        fail "well on $net: $value"
    }
    if {$value > 0} {
        lappend lines [format "Cwell_%s %s %s %.4e" $net $tie $net $value]
    }
}
dict for {net value} [lsort -stride 2 -dictionary $sidewalls] {
    lappend lines [format "Cdnwell_%s %s vss %.4e" $net $net $value]
}
dict for {net well} [lsort -stride 2 -dictionary $wells] {
    lappend lines [format "Xdiode_%s %s %s %s %s sky130_fd_pr__nfet_01v8_lvt w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $net [dict get $well anode] [dict get $well anode] $net $net [dict get $well width] [dict get $well length] \
        [dict get $well fingers] [dict get $well ad] [dict get $well as] [dict get $well pd] [dict get $well ps]]
}

# NPNS
# Magic extracts no device for the anode n+, p-well and deep n-well, so each well gets the kit's
# npn on its nets, scaled to the drawn anode diffusion, with its collector where the deep n-well
# is tied. It is an estimate, not an extraction. The copy has no junction capacitances, because
# the wells above and the diode's drain junction carry them.
if {$diode::with_npn} {
    dict for {net well} [lsort -stride 2 -dictionary $wells] {
        lappend lines [diode::npn_line Xnpn_$net [diode::tie_net $net $stages] $net [dict get $well anode] vss [dict get $well ad]]
    }
}

set ends [string last "\n.ends" $text]
if {$ends < 0} {
    fail "no .ends in $netlist"
}
set option [expr {!$diode::with_npn ? { -no-npn} : ($diode::npn_kind eq "copy" ? { -copy} : {})}]
set header "* Generated by layout/multiplier_wells.tcl$option from $netlist at a $rail V rail; do not edit by hand.\n"
if {$diode::with_npn && $diode::npn_kind eq "copy"} {
    append header "[diode::npn_include]\n"
}
set text "$header[string range $text 0 $ends][join $lines \n][string range $text $ends end]"
if {[catch {open $target w} handle]} {
    fail "cannot write $target"
}
puts -nonewline $handle $text
close $handle
