namespace eval diode {
    variable length 0.35
    variable fingers 2
    variable npn sky130_fd_pr__npn_05v5_W1p00L1p00
    variable tie hold         ;# deep n-wells on the stage's hold node, or on the rail
    variable with_npn 1
    variable stages 12        ;# the cell's count, for the npn's cost in the chain
}

# WELL GEOMETRY
# One isolated device as layout/multiplier.tcl draws it, in um. The kit's generator makes the
# device 1.14 um plus a strip pitch of L + 0.29 um a finger across and 1.57 um longer than a
# finger. The p-well reaches 0.37 um beyond it to the n-well ring, and the deep n-well 1.4 um.
proc diode::outline {width fingers margin} {
    set x [expr {1.14 + $fingers * ($diode::length + 0.29) + 2 * $margin}]
    set y [expr {double($width) / $fingers + 1.57 + 2 * $margin}]
    return [list [expr {$x * $y}] [expr {2 * ($x + $y)}]]
}

proc diode::pwell {width {fingers {}}} {
    if {$fingers eq {}} { set fingers $diode::fingers }
    return [diode::outline $width $fingers 0.37]
}

proc diode::dnwell {width {fingers {}}} {
    if {$fingers eq {}} { set fingers $diode::fingers }
    return [diode::outline $width $fingers 1.4]
}

# Drain and source diffusions as the kit's symbol counts them. With an even finger count the
# drain (anode) strips are all inner ones, which keeps the reversed diode's drain junction small.
proc diode::junction {width {fingers {}}} {
    if {$fingers eq {}} { set fingers $diode::fingers }
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    return [list \
        [format %.4g [expr {$drains * $finger * 0.29}]] \
        [format %.4g [expr {2 * $drains * ($finger + 0.29)}]] \
        [format %.4g [expr {$sources * $finger * 0.29}]] \
        [format %.4g [expr {2 * $sources * ($finger + 0.29)}]]]
}

# VERTICAL NPN
# The reversed diode's forward-biased diffusion (the anode with the body on the cathode), the p-well
# and the deep n-well form an npn. The kit's 1 x 1 um npn stands in for it, scaled with m to that
# diffusion's area. It is an estimate of the drawn structure, not an extraction.
proc diode::npn_scale {width {body cathode} {fingers {}}} {
    lassign [diode::junction $width $fingers] drain_area drain_perimeter source_area
    return [expr {$body eq "cathode" ? $drain_area : $source_area}]
}

# Kit npn with collector on the deep n-well, base on the body and emitter on the other diffusion.
proc diode::npn_line {name well body emitter substrate scale} {
    return [format "%s %s %s %s %s %s m=%.4g mult=%.4g" $name $well $body $emitter $substrate $diode::npn $scale $scale]
}

# The npn model carries its own p-well to deep n-well (cjc, on the kit's pw2dn area law) and deep
# n-well to substrate (cjs) junctions, each 1.4 to 2 times the drawn one at this scale. Those are
# the typical values in F at a reverse bias, and the estimates beside the npn keep only what the
# drawn well has beyond them.
proc diode::npn_cjc {scale bias} {
    return [expr {$scale * 17.3302e-15 * pow(1 + $bias / 0.58758, -0.33982)}]
}

proc diode::npn_cjs {scale bias} {
    return [expr {$scale * 30.3477e-15 * pow(1 + $bias / 0.5348, -0.49)}]
}

# PLAIN CAPACITANCES
# Metal3 to substrate under a cap_mim_m3_1 of side um, from Magic's tech file. Returns the area
# and edge parts in F.
proc diode::bottom_plate {side} {
    if {![string is double -strict $side] || $side <= 0} {
        error "capacitor side '$side' is not a positive number"
    }
    return [list [expr {12.37e-18 * $side * $side}] [expr {40.99e-18 * 4 * $side}]]
}

# P-well to deep n-well at a reverse bias, from the kit's pw2dn law at its typical values
# (0.3824 fF/um2, mj 0.33982, pb 0.58758; 0.3743 fF/um, mjsw 0.23357, php 0.5348). Returns the
# area and edge parts in F. Every corner scales both by sw_pw_dnw_cj / 3.824e-4, as the kit does.
proc diode::well_cap {width bias {fingers {}}} {
    if {![string is double -strict $bias] || $bias < 0} {
        error "well bias '$bias' is not a reverse bias"
    }
    lassign [diode::pwell $width $fingers] area perimeter
    return [list \
        [expr {$area * 0.3824e-15 * pow(1 + $bias / 0.58758, -0.33982)}] \
        [expr {$perimeter * 0.3743e-15 * pow(1 + $bias / 0.5348, -0.23357)}]]
}

# Deep n-well to substrate, from the kit's ps2dn law (0.07743 fF/um2, mj 0.49; 0.81664 fF/um,
# mjsw 0.20024; pb and php 0.5348), scaled at each corner by sw_dnw_sub_cj / 7.743e-5.
proc diode::dnwell_cap {width bias {fingers {}}} {
    lassign [diode::dnwell $width $fingers] area perimeter
    return [list \
        [expr {$area * 0.07743e-15 * pow(1 + $bias / 0.5348, -0.49)}] \
        [expr {$perimeter * 0.81664e-15 * pow(1 + $bias / 0.5348, -0.20024)}]]
}

# The kit's corner parameter as an expression around a typical value in F.
proc diode::corner_value {typical parameter nominal} {
    return [format "{%.4e*%s/%g}" $typical $parameter $nominal]
}

# Reverse bias of the pump-side well of stage k, whose p-well sits at the pump node's mean and whose
# deep n-well is on the rail or on the stage's hold node, half a step above.
proc diode::pump_bias {k stages rail {tie {}}} {
    if {$tie eq {}} { set tie $diode::tie }
    if {$tie eq "hold"} {
        return [expr {0.5 * $rail / $stages}]
    }
    return [expr {$rail - ($k - 0.5) * $rail / $stages}]
}

# P-well to deep n-well that a well needs beside its npn, at typical in F: the drawn junction less
# the npn's own cjc, and none where the npn's is larger.
proc diode::well_beyond_npn {width bias {fingers {}}} {
    lassign [diode::well_cap $width $bias $fingers] area edge
    if {!$diode::with_npn} {
        return [expr {$area + $edge}]
    }
    set npn [diode::npn_cjc [diode::npn_scale $width cathode $fingers] $bias]
    return [expr {max(0.0, $area + $edge - $npn)}]
}

# The same for deep n-well to substrate, for all wells together.
proc diode::dnwell_beyond_npn {width bias wells {fingers {}}} {
    lassign [diode::dnwell_cap $width $bias $fingers] area edge
    set drawn [expr {$wells * ($area + $edge)}]
    if {!$diode::with_npn} {
        return $drawn
    }
    set npn [expr {$wells * [diode::npn_cjs [diode::npn_scale $width cathode $fingers] $bias]}]
    return [expr {max(0.0, $drawn - $npn)}]
}

# Mean pump-side well capacitance of a chain at typical beyond the npn's, in F.
proc diode::mean_pump_well {width stages rail {fingers {}}} {
    set sum 0.0
    for {set k 1} {$k <= $stages} {incr k} {
        set sum [expr {$sum + [diode::well_beyond_npn $width [diode::pump_bias $k $stages $rail] $fingers]}]
    }
    return [expr {$sum / $stages}]
}

# One diode-connected device as the cell places it (anode cathode well), with its npn to the
# deep n-well (well) unless with_npn is off.
proc diode::subckt {width {body cathode} {fingers {}}} {
    if {$fingers eq {}} { set fingers $diode::fingers }
    lassign [diode::junction $width $fingers] ad pd as ps
    set text ".subckt junco_diode anode cathode well\n"
    append text "xm anode anode cathode $body sky130_fd_pr__nfet_01v8_lvt L=$diode::length W=$width nf=$fingers\n"
    append text "+ ad=$ad as=$as pd=$pd ps=$ps nrd=0 nrs=0 sa=0 sb=0 sd=0\n"
    if {$diode::with_npn} {
        set emitter [expr {$body eq "cathode" ? "anode" : "cathode"}]
        append text "[diode::npn_line xq well $body $emitter 0 [diode::npn_scale $width $body $fingers]]\n"
    }
    append text ".ends junco_diode\n"
    return $text
}

# CHARACTERISATION DECK
# The deep n-well sits at its collector bias above the cathode, and its current is not part of the sweep's,
# which is the anode's. The npn's collector current leaves through the anode, so the reverse
# branch carries it.
proc diode::deck {header width reverse {body cathode}} {
    set text "* junco-wake multiplier diode characterisation\n$header\n"
    append text [diode::subckt $width $body]
    append text "xd anode 0 well junco_diode\n"
    append text "va anode 0 dc 0\n"
    append text "vwell well 0 dc [diode::collector_bias]\n"
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append text "dc va -$reverse 0.9 0.005\n"
    append text "let id = -i(va)\n"
    append text "let ic = -i(vwell)\n"
    append text "wrdata sweep.txt id ic\n"
    append text ".endc\n.end\n"
    return $text
}

# Capacitances at the diode's two ends, each with the other end and the deep n-well grounded, at a
# bias of -bias, and the pump-side well capacitance as the corner evaluates it.
proc diode::cap_deck {header width bias well {body cathode}} {
    set text "* junco-wake multiplier diode capacitance\n$header\n"
    append text [diode::subckt $width $body]
    append text "xa node_a 0 well junco_diode\n"
    append text "va node_a 0 dc -$bias ac 1\n"
    append text "xk 0 node_k well junco_diode\n"
    append text "vk node_k 0 dc $bias ac 1\n"
    append text "vwell well 0 dc [diode::collector_bias]\n"
    append text "cwell node_w 0 $well\n"
    append text "vw node_w 0 dc 0 ac 1\n"
    append text ".control\nac lin 1 915e6 915e6\n"
    append text "let anode_cap = -imag(i(va))/(2*pi*915e6)\n"
    append text "let cathode_cap = -imag(i(vk))/(2*pi*915e6)\n"
    append text "let well_cap = -imag(i(vw))/(2*pi*915e6)\n"
    append text "print anode_cap cathode_cap well_cap\n.endc\n.end\n"
    return $text
}

# SWEEP FILE
proc diode::read_sweep {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [lindex $lines 0]
    if {[llength $header] < 2} {
        error "sweep $path has no header"
    }
    set volts {}
    set currents {}
    set collectors {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "sweep $path has a garbled line: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "sweep $path has a value that is not a number: $value"
            }
        }
        lappend volts [lindex $line 0]
        lappend currents [lindex $line 1]
        if {[llength $header] > 2} {
            lappend collectors [lindex $line 2]
        }
    }
    if {[llength $volts] < 10} {
        error "sweep $path has too few points"
    }
    if {[llength $header] > 2} {
        return [list $volts $currents $collectors]
    }
    return [list $volts $currents]
}

# CHAIN CURRENT
# The npn's collector current leaves through the anode, so the sweep's anode current holds it as a
# step back down the chain. With the deep n-wells on the rail it is drawn from the rail instead,
# and the charge that it puts on node j has to be pumped up through every diode above. With 2N
# equal diodes the rail then loses (2N + 1)/2 collector currents a diode on top of the net diode
# current, which is (2N - 1)/2 more than the step back. With both wells of a stage on its hold
# node, the second diode's npn has its collector on its base and steps back by one diode like the
# junction, and the first one's takes its charge from the hold node above its cathode, one diode
# more. That is half a collector current a diode more than the step back.
proc diode::collector_weight {stages {tie {}}} {
    if {$tie eq {}} { set tie $diode::tie }
    if {![string is integer -strict $stages] || $stages < 1} {
        error "chain current needs a stage count, not '$stages'"
    }
    switch $tie {
        rail { return [expr {(2 * $stages - 1) / 2.0}] }
        hold { return 0.5 }
        default { error "deep n-well tie '$tie' is neither rail nor hold" }
    }
}

# The anode currents with the collector currents' extra cost added.
proc diode::chain_currents {currents collectors stages {tie {}}} {
    if {[llength $currents] != [llength $collectors]} {
        error "chain current needs as many collector currents as anode currents"
    }
    set weight [diode::collector_weight $stages $tie]
    return [lmap i $currents c $collectors {expr {$i - $weight * max($c, 0.0)}}]
}

# Deep n-well above the cathode in the sweep: mid-chain on a 1.40 V rail, or on the cathode itself
# where the second diode of a stage has it, which also gives the first one's npn its largest gain.
proc diode::collector_bias {{tie {}}} {
    if {$tie eq {}} { set tie $diode::tie }
    return [expr {$tie eq "rail" ? 0.70 : 0.0}]
}

# The net of the deep n-well under the diode whose p-well is on well_net, in a chain of stages.
proc diode::tie_net {well_net stages {tie {}}} {
    if {$tie eq {}} { set tie $diode::tie }
    if {$tie eq "rail" || $well_net eq "vrect"} { return vrect }
    if {[regexp {^pump([0-9]+)$} $well_net -> k]} {
        return [expr {$k == $stages ? "vrect" : "hold$k"}]
    }
    if {[regexp {^hold[0-9]+$} $well_net]} { return $well_net }
    error "well on net '$well_net', which is neither a pump nor a hold node"
}

# REVERSE TABLE
# Reverse branch of a sweep as the solver reads it: the reverse bias and the reverse current, each
# positive, from the smallest bias up. A current that runs forward there is taken as zero.
proc diode::write_reverse {path volts currents} {
    if {[llength $volts] != [llength $currents] || [llength $volts] == 0} {
        error "reverse branch needs as many currents as voltages"
    }
    set lines {}
    foreach v [lreverse $volts] i [lreverse $currents] {
        if {![string is double -strict $v] || ![string is double -strict $i]} {
            error "reverse branch has a value that is not a number: $v $i"
        }
        if {$v < 0} { lappend lines "[expr {-$v}] [expr {max(-$i, 0.0)}]" }
    }
    if {[llength $lines] == 0} {
        error "the sweep has no reverse branch"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# FORWARD FIT
# Least squares of V = Von + Rd*I over the points whose current lies in [low, high].
proc diode::fit {volts currents low high} {
    if {[llength $volts] != [llength $currents]} {
        error "fit needs as many voltages as currents"
    }
    set n 0
    set si 0.0
    set sv 0.0
    set sii 0.0
    set siv 0.0
    foreach v $volts i $currents {
        if {$i >= $low && $i <= $high} {
            incr n
            set si [expr {$si + $i}]
            set sv [expr {$sv + $v}]
            set sii [expr {$sii + $i * $i}]
            set siv [expr {$siv + $i * $v}]
        }
    }
    if {$n < 3} {
        error "fit has $n points between $low and $high A"
    }
    set denominator [expr {$n * $sii - $si * $si}]
    if {$denominator <= 0} {
        error "fit window holds one current only"
    }
    set rd [expr {($n * $siv - $si * $sv) / $denominator}]
    set von [expr {($sv - $rd * $si) / $n}]
    if {$rd <= 0} {
        error "fit gives a resistance of $rd ohm"
    }
    return [list $von $rd]
}

# REVERSE BRANCH
# Linear interpolation of a table at x; the table must span x.
proc diode::interpolate {xs ys x} {
    set previous_x {}
    foreach xi $xs yi $ys {
        if {$previous_x ne {}} {
            if {($previous_x - $x) * ($xi - $x) <= 0 && $xi != $previous_x} {
                return [expr {$previous_y + ($yi - $previous_y) * ($x - $previous_x) / ($xi - $previous_x)}]
            }
        }
        set previous_x $xi
        set previous_y $yi
    }
    error "table does not reach $x"
}

# Reverse current as i0*exp((vr - v0)/slope), from the currents at vr = v0 and v0 - 0.1 V.
proc diode::leakage {volts currents v0} {
    set high [expr {-[diode::interpolate $volts $currents [expr {-$v0}]]}]
    set low [expr {-[diode::interpolate $volts $currents [expr {-($v0 - 0.1)}]]}]
    if {$high <= 0 || $low <= 0 || $high <= $low} {
        error "reverse branch is not a rising leakage near $v0 V ($low, $high A)"
    }
    set slope [expr {0.1 / log($high / $low)}]
    return [list $high $slope]
}

# CORNER CHARACTERISATION
# Runs both decks on a corner header and returns the sweep and the node capacitances. well is the
# typical pump-side well capacitance in F, which the corner scales. The sweep holds the voltages,
# the chain currents at diode::stages, the collector currents and the anode currents.
proc diode::characterise {dir header width reverse well {body cathode}} {
    file mkdir $dir
    spice::run $dir diode_sweep [diode::deck $header $width $reverse $body]
    lassign [diode::read_sweep [file join $dir sweep.txt]] volts currents collectors
    if {$collectors eq {}} {
        set collectors [lrepeat [llength $currents] 0.0]
    }
    set sweep [list $volts [diode::chain_currents $currents $collectors $diode::stages] $collectors $currents]
    set expression [diode::corner_value $well sw_pw_dnw_cj 3.824e-4]
    set caps [spice::run $dir diode_caps [diode::cap_deck $header $width 0.3 $expression $body]]
    return [list sweep $sweep anode_cap [spice::get $caps anode_cap] \
        cathode_cap [spice::get $caps cathode_cap] well_cap [spice::get $caps well_cap]]
}
