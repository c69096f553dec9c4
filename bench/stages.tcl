#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here diode.tcl]
source [file join $here lnet.tcl]

set root [file dirname $here]
set dir [file join $root build stages]
file mkdir $dir
set vout 1.5
set iload [expr {$vout / 150e3}]
set counts {2 3 4 5 6 7 8 9 10 11 12 13}
set corners {ss_cold tt ff_hot}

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
set diode::wells [dict get $options -wells]
set body [dict get $options -body]
set coupling [expr {2.04e-15 * [dict get $options -coupling] ** 2}]

# CORNER HEADERS
proc pdk_root {} {
    if {[info exists ::env(PDK_ROOT)]} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

proc header {corner} {
    set kit [pdk_root]/sky130A/libs.tech/combined
    switch $corner {
        tt { lassign {tt nom nom typical typical 27} fet res cap rescap_r rescap_c temp }
        ss_cold { lassign {ss high high high high 0} fet res cap rescap_r rescap_c temp }
        ff_hot { lassign {ff low low low low 70} fet res cap rescap_r rescap_c temp }
        default { error "unknown corner $corner" }
    }
    set text "* $corner\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list parameters_fet_$fet parameters_res_$res parameters_cap_$cap models_global \
        models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include $kit/continuous/$file.spice\n"
    }
    append text ".include $kit/corners/$fet.spice\n.include $kit/corners/$fet/specialized_cells.spice\n"
    append text ".include $kit/rescap/res_${rescap_r}__cap_$rescap_c.spice\n"
    append text ".include $kit/rescap/res_${rescap_r}__cap_${rescap_c}__lin.spice\n"
    append text ".option seed=1\n.temp $temp\n"
    return $text
}

# SOLVER FOR EACH CORNER AND COUNT
set solver [file join $dir solver.vvp]
exec iverilog -g2012 -o $solver [file join $root model multiplier.sv]
set model [dict create]
set fits [dict create]
foreach corner $corners {
    set corner_dir [file join $dir $corner]
    if {[catch {
        set data [diode::characterise $corner_dir [header $corner] $width 1.95 1.0 $body]
        lassign [dict get $data sweep] volts currents
        lassign [diode::fit $volts $currents [expr {3 * $iload}] [expr {15 * $iload}]] von rd
        set handle [open [file join $corner_dir reverse.txt] w]
        foreach v [lreverse $volts] i [lreverse $currents] {
            if {$v < 0} { puts $handle "[expr {-$v}] [expr {max(-$i, 0.0)}]" }
        }
        close $handle
    } message]} {
        puts stderr "diode fit at $corner failed: $message"
        exit 1
    }
    dict set fits $corner [list $von $rd]
    set node_cap [expr {[dict get $data anode_cap] + [dict get $data cathode_cap]}]
    foreach count $counts {
        set output [exec vvp -n $solver +von=$von +rd=$rd +leak_file=[file join $corner_dir reverse.txt] \
            +coupling=$coupling +node_cap=$node_cap +bottom_cap=5e-15 \
            +stages=$count +vout=$vout +iload=$iload +freq=915e6]
        if {[regexp -line {^error: no amplitude.*$} $output]} {
            dict set model $corner $count none
        } elseif {[regexp -line {^error: .*$} $output line]} {
            puts stderr "solver at $corner, N = $count: $line"
            exit 1
        } else {
            dict set model $corner $count [spice::get [spice::figures $output] pin_dbm]
        }
        puts "$corner N=$count: [dict get $model $corner $count]"
    }
}

# TRANSISTOR RUNS AT TT
# The cell is regenerated at N and N +/- 1 into build/stages and netlisted by xschem. The rail is
# held at 1.5 V and the pin amplitude bisected until it takes the load.
set spice_pin [dict create]
set header [header tt]
foreach count [list [expr {$cell_stages - 1}] $cell_stages [expr {$cell_stages + 1}]] {
    set cell_dir [file join $dir cell$count]
    file mkdir $cell_dir
    file copy -force [file join $root cells multiplier.sym] $cell_dir
    set arguments [dict replace $options -stages $count -out [file join $cell_dir multiplier.sch]]
    if {[catch {
        exec tclsh [file join $here multiplier_gen.tcl] {*}$arguments
        exec xschem -n -s -q -x --rcfile [pdk_root]/sky130A/libs.tech/xschem/xschemrc \
            --tcl {set top_is_subckt 1; set undo_type memory} -o $cell_dir [file join $cell_dir multiplier.sch] >& /dev/null
        set netlist [spice::read_file [file join $cell_dir multiplier.spice]]
        set state [eff::even_split $count $vout]
        set low 0.4
        set high 0.9
        set found {}
        for {set k 0} {$k < 7} {incr k} {
            set middle [expr {0.5 * ($low + $high)}]
            lassign [lnet::pin_run $cell_dir $header $netlist $state $middle 600e-9 100 $vout] current impedance power
            if {$current < $iload} { set low $middle } else { set high $middle; set found $power }
        }
    } message]} {
        puts stderr "transistor run at N = $count failed: $message"
        exit 1
    }
    dict set spice_pin $count [expr {$found eq {} ? "none" : [eff::dbm $found]}]
    puts "tt transistors N=$count: [dict get $spice_pin $count]"
}

# REPORT
proc cell {value} {
    if {$value eq "none"} { return "no solution" }
    return [format %.2f $value]
}
set lines {}
lappend lines "# Multiplier stage count" ""
lappend lines "Generated by \`tclsh bench/stages.tcl\` (\`make stages\`) on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]; do not edit by hand." ""
lappend lines "The class-C solver gives the input power at the pins (dBm) for 1.5 V into 150 kOhm, with the diode fit of each corner (W/L $width/$diode::length, $diode::fingers fingers, body on the $body, well diodes $diode::wells). The cell is checked in at N = $cell_stages." ""
lappend lines "| Corner | Von (V) | Rd (Ohm) |" "|---|---|---|"
foreach corner $corners {
    lassign [dict get $fits $corner] von rd
    lappend lines "| $corner | [format %.3f $von] | [format %.0f $rd] |"
}
lappend lines "" "| N | ss_cold | tt | ff_hot | tt, transistors |" "|---|---|---|---|---|"
foreach count $counts {
    set row "| $count |"
    foreach corner $corners { append row " [cell [dict get $model $corner $count]] |" }
    append row " [expr {[dict exists $spice_pin $count] ? [cell [dict get $spice_pin $count]] : {not run}}] |"
    lappend lines $row
}
lappend lines "" "The transistor column holds the rail at 1.5 V through 10 Ohm and bisects the pin amplitude, driven from 1 Ohm, until the rail takes 10 uA over the last 100 cycles of 600 ns. Solver and transistors disagree on the trend because the piecewise-linear fit misses the exponential forward current below its window."
set handle [open [file join $root doc stages.md] w]
puts $handle [join $lines \n]
close $handle
