#!/usr/bin/env tclsh

set model [file dirname [file normalize [info script]]]
set root [file dirname $model]
set here [file join $root bench]
source [file join $model blocks.tcl]

set dir [file join $root build stages]
file mkdir $dir
set counts {6 7 8 9 10 11 12 13 14 15 16}
set corners {ss_cold tt ff_hot}

# OPERATING POINTS
# The efficiency row's 1.5 V into 150 kOhm, and the rail at 1.40 V with the 2 uA load and the
# quiescent current at -10 dBm. N is chosen at the second.
set points {efficiency sensitivity}
set point_vout [dict create efficiency 1.5 sensitivity 1.40]
set point_iload [dict create efficiency [expr {1.5 / 150e3}] sensitivity 3.0e-6]

# Macro draw at 1.40 V by corner: the 2 uA load and the first cut's quiescent current on a 1.40 V
# rail (0.93, 0.97 and 1.13 uA), and the same with 0.5 uA of quiescent current.
set draw [dict create ss_cold 2.93e-6 tt 2.97e-6 ff_hot 3.13e-6]
set draw_low [dict create ss_cold 2.5e-6 tt 2.5e-6 ff_hot 2.5e-6]
set held_powers {-11.0 -10.0 -9.0}

# CELL AS GENERATED
# Width, length, fingers and capacitors come from the generator's defaults, read off the checked-in schematic.
set handle [open [file join $root cells multiplier.sch]]
set schematic [read $handle]
close $handle
if {![regexp {multiplier_gen.tcl (-stages \d+ .*); do not edit} $schematic -> options]} {
    puts stderr "cells/multiplier.sch does not name its generator options"
    exit 1
}
set cell_stages [dict get $options -stages]
set width [dict get $options -width]
set diode::length [dict get $options -length]
set diode::fingers [dict get $options -fingers]
set body [dict get $options -body]
set coupling [expr {2.04e-15 * [dict get $options -coupling] ** 2}]
lassign [diode::bottom_plate [dict get $options -coupling]] bottom_area bottom_edge
set bottom_cap [expr {$bottom_area + $bottom_edge}]

# SOLVER FOR EACH CORNER, POINT AND COUNT
# The fit window follows the peak currents of a conduction angle near 60 degrees at each point's load.
set solver [file join $dir solver.vvp]
exec iverilog -g2012 -o $solver [file join $root model multiplier.sv] [file join $root model solver.sv]
set model [dict create]
set source [dict create]
set fits [dict create]
foreach corner $corners {
    set corner_dir [file join $dir $corner]
    if {[catch {
        set data [diode::characterise $corner_dir [lnet::header $corner] $width 1.0 1e-15 $body]
        lassign [dict get $data sweep] volts currents collectors anode_currents
        foreach point $points {
            set iload [dict get $point_iload $point]
            dict set fits $corner $point [diode::fit $volts $currents [expr {3 * $iload}] [expr {15 * $iload}]]
        }
        foreach count $counts {
            diode::write_reverse [file join $corner_dir reverse$count.txt] $volts \
                [diode::chain_currents $anode_currents $collectors $count]
        }
    } message]} {
        puts stderr "diode fit at $corner failed: $message"
        exit 1
    }
    # The corner scales the well capacitance as it scales the cell's own well capacitors, which a
    # 1 fF capacitor of the same law reads off.
    set device_cap [expr {[dict get $data anode_cap] + [dict get $data cathode_cap]}]
    set well_scale [expr {$body eq "cathode" ? [dict get $data well_cap] / 1e-15 : 0.0}]
    foreach point $points {
        lassign [dict get $fits $corner $point] von rd
        foreach count $counts {
            set well [expr {$well_scale * [diode::mean_pump_well $width $count [dict get $point_vout $point]]}]
            set keys [dict create stages $count von_v $von rd_ohm $rd coupling_f $coupling \
                node_cap_f [expr {$device_cap + $well}] bottom_cap_f $bottom_cap frequency_hz 915e6]
            set keys [dict merge $keys [blocks::reverse_keys [file join $corner_dir reverse$count.txt]]]
            set params [blocks::write_params [file join $corner_dir $point$count.txt] $keys]
            set output [exec vvp -n $solver +params=$params \
                +vout=[dict get $point_vout $point] +iload=[dict get $point_iload $point]]
            if {[regexp -line {^error: no amplitude.*$} $output]} {
                dict set model $point $corner $count none
                dict set source $point $corner $count none
            } elseif {[regexp -line {^error: .*$} $output line]} {
                puts stderr "solver at $corner, $point, N = $count: $line"
                exit 1
            } else {
                set figures [spice::figures $output]
                dict set model $point $corner $count [spice::get $figures pin_dbm]
                dict set source $point $corner $count [lnet::parallel_source_dbm [spice::get $figures pin_dbm] \
                    [spice::get $figures rin_ohm] [spice::get $figures cin_f]]
            }
            puts "$point $corner N=$count: [dict get $model $point $corner $count] at the pin"
        }
    }
}

# CHOICE OF N
# The count that needs the least source power at the sensitivity point at ss_cold.
set chosen [lnet::least_count [dict get $source sensitivity ss_cold] 0.0]
if {$chosen eq {}} {
    puts stderr "the solver finds no count that holds the sensitivity point at ss_cold"
    exit 1
}
puts "chosen N = $chosen"

# TRANSISTOR RUNS
proc pin_at {dir header netlist state vout amplitude} {
    return [lnet::pin_run $dir $header $netlist $state $amplitude 600e-9 100 $vout]
}

# The cell is regenerated at N and N +/- 1 into build/stages and netlisted by xschem. At each point
# the rail is held through 10 Ohm and the pin amplitude at tt is walked up and bisected until it
# takes the load. The L-network is then designed from the tt pin at the design point of
# bench/lnet.tcl and held, and the multiplier alone is driven through it at -10 dBm at every
# corner with the rail held at 1.40 V.
set spice_pin [dict create]
set spice_source [dict create]
set held [dict create]
set header [lnet::header tt]
set runs {}
foreach center [list $chosen $cell_stages] {
    foreach count [list [expr {$center - 1}] $center [expr {$center + 1}]] {
        if {$count ni $runs} { lappend runs $count }
    }
}
foreach count [lsort -integer $runs] {
    set cell_dir [file join $dir cell$count]
    file mkdir $cell_dir
    file copy -force [file join $root cells multiplier.sym] $cell_dir
    set arguments [dict replace $options -stages $count -out [file join $cell_dir multiplier.sch]]
    if {[catch {
        exec tclsh [file join $root cells multiplier_gen.tcl] {*}$arguments
        exec xschem -n -s -q -x --rcfile [lnet::pdk_root]/sky130A/libs.tech/xschem/xschemrc \
            --tcl {set top_is_subckt 1; set undo_type memory} -o $cell_dir [file join $cell_dir multiplier.sch] >& /dev/null
        set netlist [spice::read_file [file join $cell_dir multiplier.spice]]
        foreach point $points {
            set vout [dict get $point_vout $point]
            set iload [dict get $point_iload $point]
            set state [macro::even_split $count $vout xm]
            set measure [list pin_at $cell_dir $header $netlist $state $vout]
            set found [lnet::walk_search $measure 0.45 0.05 1.3 5 $iload]
            if {$found eq {}} {
                dict set spice_pin $point $count none
                dict set spice_source $point $count none
            } else {
                lassign [lindex $found 1] current impedance power
                dict set spice_pin $point $count [eff::dbm $power]
                dict set spice_source $point $count [lnet::source_dbm [eff::dbm $power] {*}$impedance]
            }
            puts "tt transistors $point N=$count: [dict get $spice_pin $point $count]"
        }
        set state [macro::even_split $count $lnet::vrect xm]
        set design [lnet::walk_search [list pin_at $cell_dir $header $netlist $state $lnet::vrect] 0.45 0.05 1.3 6 $lnet::iload]
        if {$design eq {} || [catch {lnet::design {*}[lindex $design 1 1]} network]} {
            foreach corner $corners { dict set held $count $corner none }
        } else {
            foreach corner $corners {
                set currents {}
                foreach power $held_powers {
                    set lnet::source_dbm $power
                    lassign [lnet::check [file join $cell_dir $corner] [lnet::header $corner] $netlist $state $network 2e-6 100] current
                    lappend currents $current
                    puts "held network N=$count $corner: [format %.3g $current] A at $power dBm"
                }
                dict set held $count $corner $currents
            }
            set lnet::source_dbm -10.0
        }
    } message]} {
        puts stderr "transistor run at N = $count failed: $message"
        exit 1
    }
}

# REPORT
proc cell {value} {
    if {$value eq "none"} { return "no solution" }
    if {![string is double -strict $value]} { return $value }
    return [format %.2f $value]
}
proc microamps {value} {
    if {![string is double -strict $value]} { return "no match" }
    return [format %.2f [expr {$value * 1e6}]]
}
set lines {}
lappend lines "# Multiplier stage count" ""
lappend lines "Generated by \`tclsh model/stages.tcl\` (\`make stages\`) on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1] from the schematic; do not edit by hand." ""
lappend lines "The class-C solver gives the input power at the pins (dBm) with the diode fit of each corner (W/L $width/$diode::length, $diode::fingers fingers, body on the $body). Each pump node carries the device capacitances of an AC run, the p-well to deep n-well capacitance of its well at the node's bias, and each stage puts the bottom plate of its coupling capacitor ([format %.1f [expr {$bottom_cap * 1e15}]] fF) on the pin. The sensitivity point is the rail at 1.40 V taking 3 uA, the 2 uA load and the quiescent current. The efficiency point is 1.5 V into 150 kOhm. The fit window is 3 to 15 times each point's load current." ""
# Counts within 0.2 dB of the best on transistors count as equal, and the largest of them is taken,
# because each extra stage lowers the forward bias of the reversed drain junctions.
set confirmed [lnet::least_count [dict get $spice_source sensitivity] 0.2]
lappend lines "The count that needs the least source power at the sensitivity point at ss_cold is N = $chosen. On transistors at tt the runs cover N = [join [lsort -integer [dict keys [dict get $spice_source sensitivity]]] {, }]. Counts within 0.2 dB of the least source power there count as equal, and the largest of them, N = [expr {$confirmed eq {} ? {none} : $confirmed}], is the pick at tt, because each extra stage lowers the forward bias of the reversed drain junctions. The held network below then decides between the counts at the outer corners, and the cell is checked in at N = $cell_stages." ""
lappend lines "| Corner | Von, sensitivity (V) | Rd, sensitivity (Ohm) | Von, efficiency (V) | Rd, efficiency (Ohm) |" "|---|---|---|---|---|"
foreach corner $corners {
    lassign [dict get $fits $corner sensitivity] von_s rd_s
    lassign [dict get $fits $corner efficiency] von_e rd_e
    lappend lines "| $corner | [format %.3f $von_s] | [format %.0f $rd_s] | [format %.3f $von_e] | [format %.0f $rd_e] |"
}
foreach point $points heading {"Efficiency point, 1.5 V into 150 kOhm" "Sensitivity point, 3 uA at 1.40 V"} {
    lappend lines "" "## $heading" "" "| N | ss_cold | tt | ff_hot | tt, transistors |" "|---|---|---|---|---|"
    foreach count $counts {
        set row "| $count |"
        foreach corner $corners { append row " [cell [dict get $model $point $corner $count]] |" }
        append row " [expr {[dict exists $spice_pin $point $count] ? [cell [dict get $spice_pin $point $count]] : {not run}}] |"
        lappend lines $row
    }
}
lappend lines "" "## Source power at the sensitivity point" "" "Available power (dBm) that the pin power needs through the L-network designed for the pin impedance at that count and corner, with the coil's Q of 30." "" "| N | ss_cold | tt | ff_hot | tt, transistors |" "|---|---|---|---|---|"
foreach count $counts {
    set row "| $count |"
    foreach corner $corners {
        append row " [cell [dict get $source sensitivity $corner $count]] |"
    }
    append row " [expr {[dict exists $spice_source sensitivity $count] ? [cell [dict get $spice_source sensitivity $count]] : {not run}}] |"
    lappend lines $row
}
lappend lines "" "The transistor column holds the rail through 10 Ohm and bisects the pin amplitude, driven from 1 Ohm, until the rail takes the load over the last 100 cycles of 600 ns. The pin power excludes the L-network. Solver and transistors disagree where the piecewise-linear fit misses the exponential forward current below its window, and where the drain junction's reverse current outgrows the fitted forward current."
proc margin {powers currents draw} {
    if {$currents eq "none"} { return "no match" }
    if {[catch {lnet::crossing_dbm $powers $currents $draw} crossing]} { return "beyond the runs" }
    return [format %+.2f [expr {-10.0 - $crossing}]]
}
lappend lines "" "## Held network at -10 dBm" "" "For each count the L-network is designed from the tt pin at [format %.2f $lnet::vrect] V and [format %.2f [expr {$lnet::iload * 1e6}]] uA and held. The multiplier alone is then driven through it at -11, -10 and -9 dBm available, with the rail held at 1.40 V through 10 Ohm, and its mean current into the rail is taken over the last 100 cycles of 2 us. The table gives that current at -10 dBm and the margin in dB against the macro's draw, from the source power at which the current meets it. The macro draws 2 uA and its quiescent current, [microamps [dict get $draw ss_cold]], [microamps [dict get $draw tt]] and [microamps [dict get $draw ff_hot]] uA at ss_cold, tt and ff_hot, and the last columns assume 0.5 uA of quiescent current (2.50 uA)." "" "| N | Corner | Rail current at -10 dBm (uA) | Margin (dB) | Margin at 0.5 uA quiescent (dB) |" "|---|---|---|---|---|"
foreach count [lsort -integer [dict keys $held]] {
    foreach corner $corners {
        set currents [dict get $held $count $corner]
        set at_ten [expr {$currents eq "none" ? "none" : [lindex $currents [lsearch -real $held_powers -10.0]]}]
        lappend lines "| $count | $corner | [microamps $at_ten] | [margin $held_powers $currents [dict get $draw $corner]] | [margin $held_powers $currents [dict get $draw_low $corner]] |"
    }
}
set handle [open [file join $root doc stages.md] w]
puts $handle [join $lines \n]
close $handle
