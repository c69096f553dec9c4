#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here eff.tcl]

namespace eval lnet {
    variable frequency 915e6
    variable source_ohm 50.0
    variable inductor_q 30.0
    variable vrect 1.40
    variable iload 2.5e-6       ;# design point, the macro's draw at 1.40 V with its own 0.49 uA
    variable source_dbm -10.0
    variable view build/layout/multiplier/multiplier_dc.spice   ;# the extracted multiplier with the npn copy
}

# MATCH
# Shunt capacitor across the 50 ohm side, series inductor (with its loss) to the pin. The pin's
# series resistance must be below 50 ohm, which a capacitive rectifier input always is.
proc lnet::design {r x} {
    set w [expr {2 * acos(-1) * $lnet::frequency}]
    set rs $lnet::source_ohm
    if {![string is double -strict $r] || ![string is double -strict $x] || $r <= 0} {
        error "load $r + j$x ohm has no positive resistance"
    }
    set loss 0.0
    for {set k 0} {$k < 50} {incr k} {
        set total [expr {$r + $loss}]
        if {$total >= $rs} {
            error "load resistance $total ohm is not below $rs ohm"
        }
        set reactance [expr {sqrt($rs * $total - $total * $total)}]
        set series [expr {$reactance - $x}]
        if {$series <= 0} {
            error "the pin is inductive enough that no series inductor fits"
        }
        set loss [expr {$series / $lnet::inductor_q}]
    }
    set total [expr {$r + $loss}]
    set reactance [expr {sqrt($rs * $total - $total * $total)}]
    set capacitance [expr {$reactance / (($total * $total + $reactance * $reactance) * $w)}]
    return [dict create inductance [expr {($reactance - $x) / $w}] resistance $loss capacitance $capacitance]
}

# Available power that a pin power needs through the network designed for the pin r + jx. A pin that
# the network cannot match gives "no match".
proc lnet::source_dbm {pin_dbm r x} {
    foreach value [list $pin_dbm $r $x] {
        if {![string is double -strict $value]} {
            error "source power needs numbers, not '$value'"
        }
    }
    if {$r <= 0} {
        error "load $r + j$x ohm has no positive resistance"
    }
    if {[catch {lnet::design $r $x} network]} {
        return "no match"
    }
    return [expr {$pin_dbm - 10 * log10($r / ($r + [dict get $network resistance]))}]
}

# The same for a pin given as a parallel resistance and capacitance.
proc lnet::parallel_source_dbm {pin_dbm rin cin} {
    foreach value [list $rin $cin] {
        if {![string is double -strict $value] || $value <= 0} {
            error "parallel pin needs a positive resistance and capacitance, not '$value'"
        }
    }
    set q [expr {2 * acos(-1) * $lnet::frequency * $rin * $cin}]
    return [lnet::source_dbm $pin_dbm [expr {$rin / (1 + $q * $q)}] [expr {-$rin * $q / (1 + $q * $q)}]]
}

# Largest count whose source power lies within margin dB of the least, from a dict of count and
# source power. Values that are not numbers ("no match", "none") are passed over.
proc lnet::least_count {powers margin} {
    set best {}
    dict for {count value} $powers {
        if {![string is integer -strict $count]} {
            error "count '$count' is not a whole number"
        }
        if {[string is double -strict $value] && ($best eq {} || $value < $best)} {
            set best $value
        }
    }
    set chosen {}
    dict for {count value} $powers {
        if {$best ne {} && [string is double -strict $value] && $value <= $best + $margin
            && ($chosen eq {} || $count > $chosen)} {
            set chosen $count
        }
    }
    return $chosen
}

# Smallest amplitude whose first measured value reaches target. The value can fall again at large
# amplitudes, so the bracket comes from a walk up from start, then count bisections narrow it.
# measure is a command prefix that takes the amplitude and returns a list led by the value.
# Returns the amplitude and the measure's list there, or an empty list if nothing up to stop reaches it.
proc lnet::walk_search {measure start step stop count target} {
    if {$step <= 0 || $stop < $start} {
        error "walk needs a positive step and stop at or above start"
    }
    set low {}
    set found {}
    for {set amplitude $start} {$amplitude <= $stop + 1e-9} {set amplitude [expr {$amplitude + $step}]} {
        set result [{*}$measure $amplitude]
        if {![string is double -strict [lindex $result 0]]} {
            error "measure gave '[lindex $result 0]' at $amplitude"
        }
        if {[lindex $result 0] >= $target} {
            set found [list $amplitude $result]
            break
        }
        set low $amplitude
    }
    if {$found eq {} || $low eq {}} {
        return $found
    }
    set high [lindex $found 0]
    for {set k 0} {$k < $count} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        set result [{*}$measure $middle]
        if {![string is double -strict [lindex $result 0]]} {
            error "measure gave '[lindex $result 0]' at $middle"
        }
        if {[lindex $result 0] < $target} {
            set low $middle
        } else {
            set high $middle
            set found [list $middle $result]
        }
    }
    return $found
}

# Source power at which the held rail takes draw, linear in dB between runs at rising powers, and
# on the end segments up to one step beyond them. Powers and currents are lists of equal length.
proc lnet::crossing_dbm {powers currents draw} {
    if {[llength $powers] != [llength $currents] || [llength $powers] < 2} {
        error "crossing needs two or more powers with their currents"
    }
    foreach value [concat $powers $currents [list $draw]] {
        if {![string is double -strict $value]} {
            error "crossing needs numbers, not '$value'"
        }
    }
    set order [lsort -real -indices $powers]
    set powers [lmap k $order {lindex $powers $k}]
    set currents [lmap k $order {lindex $currents $k}]
    set last [expr {[llength $powers] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set p0 [lindex $powers $k]
        set p1 [lindex $powers $k+1]
        set i0 [lindex $currents $k]
        set i1 [lindex $currents $k+1]
        if {$p1 == $p0} {
            error "power $p0 dBm given twice"
        }
        set first [expr {$k == 0}]
        set final [expr {$k == $last - 1}]
        if {($i0 - $draw) * ($i1 - $draw) <= 0 || ($first && $draw < $i0) || ($final && $draw > $i1)} {
            if {$i1 <= $i0} {
                error "the rail current does not rise from $p0 to $p1 dBm"
            }
            set crossing [expr {$p0 + ($draw - $i0) * ($p1 - $p0) / ($i1 - $i0)}]
            if {$crossing < $p0 - ($p1 - $p0) || $crossing > $p1 + ($p1 - $p0)} {
                error "the draw lies more than a step outside the runs"
            }
            return $crossing
        }
    }
    error "the rail current does not cross the draw"
}

# Impedance into src with the network and the load r + jx.
proc lnet::input {network r x} {
    set w [expr {2 * acos(-1) * $lnet::frequency}]
    set zr [expr {$r + [dict get $network resistance]}]
    set zx [expr {$x + $w * [dict get $network inductance]}]
    set magnitude [expr {$zr * $zr + $zx * $zx}]
    set gr [expr {$zr / $magnitude}]
    set gx [expr {-$zx / $magnitude + $w * [dict get $network capacitance]}]
    set magnitude [expr {$gr * $gr + $gx * $gx}]
    return [list [expr {$gr / $magnitude}] [expr {-$gx / $magnitude}]]
}

# Impedance of the pin from the phasors of its voltage and of the current into it.
proc lnet::impedance {voltage current} {
    lassign $voltage vr vi
    lassign $current ir ii
    set magnitude [expr {$ir * $ir + $ii * $ii}]
    if {$magnitude == 0} {
        error "no current at the fundamental"
    }
    return [list [expr {($vr * $ir + $vi * $ii) / $magnitude}] [expr {($vi * $ir - $vr * $ii) / $magnitude}]]
}

# The network as the subcircuit lnet, as bench/lnet.inc holds it.
proc lnet::subckt {network} {
    set lines [list ".subckt lnet src rf vss"]
    lappend lines "* The coil loss is its Q of [format %g $lnet::inductor_q] at [format %g [expr {$lnet::frequency / 1e6}]] MHz."
    lappend lines "cshunt src vss [format %.6g [dict get $network capacitance]]"
    lappend lines "lseries src coil [format %.6g [dict get $network inductance]]"
    lappend lines "rcoil coil rf [format %.6g [dict get $network resistance]]"
    lappend lines ".ends lnet"
    return [join $lines \n]
}

# The network back from the subcircuit text that lnet::subckt writes.
proc lnet::read {path} {
    set text [spice::read_file $path]
    if {![regexp -line {^cshunt src vss (\S+)$} $text -> capacitance]
        || ![regexp -line {^lseries src coil (\S+)$} $text -> inductance]
        || ![regexp -line {^rcoil coil rf (\S+)$} $text -> resistance]} {
        error "$path does not hold the lnet subcircuit"
    }
    foreach value [list $capacitance $inductance $resistance] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$path has a value that is not a positive number: $value"
        }
    }
    return [dict create inductance $inductance resistance $resistance capacitance $capacitance]
}

proc lnet::write {path network r x command} {
    set handle [open $path w]
    puts $handle "* Generated by $command; do not edit by hand."
    puts $handle "* Designed at tt for the pin impedance [format %.4g $r] [expr {$x < 0 ? "-" : "+"}] j[format %.4g [expr {abs($x)}]] ohm, [format %.3f $lnet::vrect] V at [format %.3g $lnet::iload] A."
    puts $handle [lnet::subckt $network]
    close $handle
}

# PIN IMPEDANCE ON TRANSISTORS
# The rail is held (1.40 V unless given) through 10 ohm while the amplitude at the pin is bisected
# until the rail takes the load. Every run starts from the even split of the rail.
proc lnet::pin_run {dir header netlist state amplitude stop cycles {rail {}}} {
    if {$rail eq {}} { set rail $lnet::vrect }
    set period [expr {1.0 / $lnet::frequency}]
    set step [expr {$period / 40.0}]
    lassign [eff::window $stop $period $cycles] t1 t2
    set text "* junco-wake multiplier pin impedance\n$header\n$netlist\n"
    append text "vrf src 0 dc 0 sin(0 $amplitude $lnet::frequency)\nrsrc src rf 1\nxm rf vrect 0 multiplier\n"
    append text "vhold held 0 dc $rail\nrhold held vrect 10\n"
    append text "$state\n.option reltol=1e-4 method=gear\n"
    set table [eff::transient $dir pin $text $step $stop $t1 "v(rf) i(vrf) i(vhold)"]
    set current [eff::mean $table 3 $t1 $t2]
    set into {}
    foreach row $table {
        lappend into [list [lindex $row 0] [lindex $row 1] [expr {-[lindex $row 2]}]]
    }
    set voltage [eff::phasor $into 1 $t1 $t2 $lnet::frequency]
    set pin_current [eff::phasor $into 2 $t1 $t2 $lnet::frequency]
    return [list $current [lnet::impedance $voltage $pin_current] [eff::mean_product $into 1 2 $t1 $t2]]
}

# SENSITIVITY CHECK
# The multiplier alone behind the network, at the available power, with the rail held. Returns the
# mean current that it pushes into the rail and the power into its pin over the last cycles.
proc lnet::check {dir header netlist state network stop cycles} {
    set period [expr {1.0 / $lnet::frequency}]
    set step [expr {$period / 40.0}]
    lassign [eff::window $stop $period $cycles] t1 t2
    set text "* junco-wake multiplier behind the L-network\n$header\n$netlist\n"
    append text "[eff::carrier $lnet::source_dbm [lnet::subckt $network]]\n"
    append text "vhold held 0 dc $lnet::vrect\nrhold held vrect 10\n"
    append text "$state\n.option reltol=1e-4 method=gear\n"
    set table [eff::transient $dir check $text $step $stop $t1 "v(rf) i(vprobe) i(vhold)"]
    return [list [eff::mean $table 3 $t1 $t2] [eff::mean_product $table 1 2 $t1 $t2]]
}

# CORNER HEADERS
# The kit's corners from its combined library, for hand runs outside signoff.
proc lnet::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)]} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

proc lnet::header {corner} {
    set kit [lnet::pdk_root]/sky130A/libs.tech/combined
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

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname $here]
    set dir [file join $root build lnet]
    file mkdir $dir

    # HELD RAIL BENCH
    # Under signoff, the multiplier alone behind bench/lnet.inc at -10 dBm available, with the
    # rail held at 1.40 V: its mean current into the rail and the power into its pin.
    if {$argv eq "check"} {
        if {[catch {
            set netlist [spice::netlist]
            set network [lnet::read [file join $root bench lnet.inc]]
            set state [macro::even_split [macro::stages $netlist] $lnet::vrect xm]
            lassign [lnet::check $::env(SIGNOFF_DIR) [spice::header] $netlist $state $network 2e-6 100] current power
        } message]} {
            puts stderr "held rail bench failed: $message"
            exit 1
        }
        puts "held_ua = [expr {$current * 1e6}]"
        puts "pin_dbm = [eff::dbm $power]"
        exit 0
    }
    # HAND CHECK
    # The same held rail outside signoff, on the kit's corner from its combined library, at a source
    # power and on a view of choice, by default the one with the npn copy.
    if {[lindex $argv 0] eq "hand"} {
        lassign $argv - corner dbm view
        if {$dbm ne {}} { set lnet::source_dbm $dbm }
        if {$view eq {}} { set view $lnet::view }
        if {[catch {
            set netlist [spice::read_file [file join $root $view]]
            set network [lnet::read [file join $root bench lnet.inc]]
            set state [macro::even_split [macro::stages $netlist] $lnet::vrect xm]
            set run_dir [file join $dir hand-$corner-$lnet::source_dbm-[file rootname [file tail $view]]]
            file mkdir $run_dir
            lassign [lnet::check $run_dir [lnet::header $corner] $netlist $state $network 2e-6 100] current power
        } message]} {
            puts stderr "held rail hand check failed: $message"
            exit 1
        }
        puts "$corner $lnet::source_dbm dBm $view: held_ua = [format %.4f [expr {$current * 1e6}]] pin_dbm = [format %.2f [eff::dbm $power]]"
        exit 0
    }
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh bench/lnet.tcl \[check | hand CORNER \[DBM \[VIEW\]\]\]"
        exit 1
    }
    if {[catch {
        set header [lnet::header tt]
        set netlist [spice::read_file [file join $root $lnet::view]]
        set stages [macro::stages $netlist]
        set state [macro::even_split $stages $lnet::vrect xm]
        proc pin_at {dir header netlist state amplitude} {
            set result [lnet::pin_run $dir $header $netlist $state $amplitude 600e-9 100]
            lassign $result current impedance power
            puts "amplitude [format %.4f $amplitude] V: rail current [format %.4g $current] A, pin [format %.4g $power] W, Z [format %.4g [lindex $impedance 0]] [format %+.4g [lindex $impedance 1]]j ohm"
            return $result
        }
        set design [lnet::walk_search [list pin_at $dir $header $netlist $state] 0.45 0.05 1.3 6 $lnet::iload]
        if {$design eq {}} {
            error "no amplitude up to 1.3 V delivers $lnet::iload A at $lnet::vrect V"
        }
        set found [lindex $design 1 1]
        lassign $found r x
        set network [lnet::design $r $x]
        lnet::write [file join $root bench lnet.inc] $network $r $x "bench/lnet.tcl (make lnet) on the tt models and $lnet::view"
        lassign [lnet::check $dir $header $netlist $state $network 2e-6 100] current power
        puts "at $lnet::source_dbm dBm: rail current [format %.4g $current] A at $lnet::vrect V, pin [format %.2f [eff::dbm $power]] dBm"
    } message]} {
        puts stderr "lnet failed: $message"
        exit 1
    }
    dict for {key value} $network { puts "$key = $value" }
}
