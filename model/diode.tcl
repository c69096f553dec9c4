namespace eval diode {
    variable length 0.35
    variable fingers 2
    variable npn_kind kit     ;# the kit's npn, or its copy without junction capacitances
    variable tie below        ;# deep n-wells on the hold nodes around the stage, on its own, or on the rail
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
# diffusion's area. It is an estimate of the drawn structure, not an extraction. Its three
# junctions are the anode diffusion that BSIM carries and the drawn wells that the estimates and
# the extraction carry, so the copy (model/npn_copy.tcl) keeps only its DC current. signoff takes
# kit devices only into a cell's views, so those keep the kit's npn and drop the drawn wells'
# estimates where its junctions cover them, and the copy serves the hand runs.
proc diode::npn {} {
    switch $diode::npn_kind {
        kit { return sky130_fd_pr__npn_05v5_W1p00L1p00 }
        copy { return junco_npn_dc }
        default { error "npn '$diode::npn_kind' is neither kit nor copy" }
    }
}

proc diode::npn_model_path {} {
    if {[info exists ::env(JUNCO_NPN_MODEL)]} { return $::env(JUNCO_NPN_MODEL) }
    return /tmp/junco-wake-npn/junco_npn_dc.spice
}

proc diode::npn_include {} {
    if {$diode::npn_kind ne "copy"} { return "" }
    return ".include [diode::npn_model_path]"
}

# The kit's npn carries its own p-well to deep n-well (cjc, on the kit's pw2dn area law) and deep
# n-well to substrate (cjs) junctions, 1.4 to 2 times the drawn ones at this scale. Those are the
# typical values in F at a reverse bias.
proc diode::npn_cjc {scale bias} {
    return [expr {$scale * 17.3302e-15 * pow(1 + $bias / 0.58758, -0.33982)}]
}

proc diode::npn_cjs {scale bias} {
    return [expr {$scale * 30.3477e-15 * pow(1 + $bias / 0.5348, -0.49)}]
}

# Whether the npn in the views carries the wells' junctions.
proc diode::npn_has_wells {} {
    return [expr {$diode::with_npn && $diode::npn_kind eq "kit"}]
}

proc diode::npn_scale {width {body cathode} {fingers {}}} {
    lassign [diode::junction $width $fingers] drain_area drain_perimeter source_area
    return [expr {$body eq "cathode" ? $drain_area : $source_area}]
}

# Kit npn with collector on the deep n-well, base on the body and emitter on the other diffusion.
proc diode::npn_line {name well body emitter substrate scale} {
    return [format "%s %s %s %s %s %s m=%.4g mult=%.4g" $name $well $body $emitter $substrate [diode::npn] $scale $scale]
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
# A forward bias of up to a quarter volt is taken on the same law, for the wells that sit one
# stage step above their deep n-well.
proc diode::well_cap {width bias {fingers {}}} {
    if {![string is double -strict $bias] || $bias < -0.25} {
        error "well bias '$bias' is neither reverse nor a small forward bias"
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

# Mean voltage of a chain node with the rail at its design value: a hold node on its step, a pump
# node half a step below it.
proc diode::node_volts {net stages rail} {
    if {$net eq "vss"} { return 0.0 }
    if {$net eq "vrect"} { return [expr {double($rail)}] }
    if {[regexp {^hold([0-9]+)$} $net -> k]} { return [expr {$k * $rail / $stages}] }
    if {[regexp {^pump([0-9]+)$} $net -> k]} { return [expr {($k - 0.5) * $rail / $stages}] }
    error "net '$net' is not a node of the chain"
}

# Reverse bias of the well on well_net against its deep n-well.
proc diode::well_bias {well_net stages rail {tie {}}} {
    set dnwell [diode::tie_net $well_net $stages $tie]
    return [expr {[diode::node_volts $dnwell $stages $rail] - [diode::node_volts $well_net $stages $rail]}]
}

# Reverse bias of the pump-side well of stage k.
proc diode::pump_bias {k stages rail {tie {}}} {
    return [diode::well_bias pump$k $stages $rail $tie]
}

# P-well to deep n-well of a drawn well at typical in F.
proc diode::well_total {width bias {fingers {}}} {
    lassign [diode::well_cap $width $bias $fingers] area edge
    return [expr {$area + $edge}]
}

# The same less the kit npn's cjc where the views carry it, and none where that is larger. The
# cjc is taken at the same bias, forward or reverse.
proc diode::well_beyond_npn {width bias {fingers {}}} {
    set drawn [diode::well_total $width $bias $fingers]
    if {![diode::npn_has_wells]} {
        return $drawn
    }
    return [expr {max(0.0, $drawn - [diode::npn_cjc [diode::npn_scale $width cathode $fingers] $bias])}]
}

# Deep n-well to substrate of wells drawn alike, at typical in F, less the kit npns' cjs where the
# views carry it.
proc diode::dnwell_beyond_npn {width bias wells {fingers {}}} {
    lassign [diode::dnwell_cap $width $bias $fingers] area edge
    set drawn [expr {$wells * ($area + $edge)}]
    if {![diode::npn_has_wells]} {
        return $drawn
    }
    return [expr {max(0.0, $drawn - $wells * [diode::npn_cjs [diode::npn_scale $width cathode $fingers] $bias])}]
}

# Mean pump-side well capacitance of a chain at typical, in F.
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
    set text ""
    if {$diode::with_npn && $diode::npn_kind eq "copy"} {
        append text "[diode::npn_include]\n"
    }
    append text ".subckt junco_diode anode cathode well\n"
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
# more. That is half a collector current a diode more than the step back. With the second diode's
# deep n-well on the hold node below, its collector current flows forward across the first diode
# instead, one diode forward where the sweep counts one back, so the two together gain half a
# collector current a diode.
proc diode::collector_weight {stages {tie {}}} {
    if {$tie eq {}} { set tie $diode::tie }
    if {![string is integer -strict $stages] || $stages < 1} {
        error "chain current needs a stage count, not '$stages'"
    }
    switch $tie {
        rail { return [expr {(2 * $stages - 1) / 2.0}] }
        hold { return 0.5 }
        below { return -0.5 }
        default { error "deep n-well tie '$tie' is neither rail, hold nor below" }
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
# near where the hold-node ties put it, which also gives the first one's npn its largest gain.
proc diode::collector_bias {{tie {}}} {
    if {$tie eq {}} { set tie $diode::tie }
    return [expr {$tie eq "rail" ? 0.70 : 0.0}]
}

# The net of the deep n-well under the diode whose p-well is on well_net, in a chain of stages. A
# pump well (the first diode's) has its deep n-well on the stage's hold node. A hold well (the
# second diode's) has it on the same node (hold), or on the hold node below (below), so that its
# npn's collector current comes up from there.
proc diode::tie_net {well_net stages {tie {}}} {
    if {$tie eq {}} { set tie $diode::tie }
    if {$tie ni {rail hold below}} {
        error "deep n-well tie '$tie' is neither rail, hold nor below"
    }
    if {$tie eq "rail"} { return vrect }
    if {[regexp {^pump([0-9]+)$} $well_net -> k]} {
        return [expr {$k == $stages ? "vrect" : "hold$k"}]
    }
    if {$well_net eq "vrect"} {
        set k $stages
    } elseif {![regexp {^hold([0-9]+)$} $well_net -> k]} {
        error "well on net '$well_net', which is neither a pump nor a hold node"
    }
    if {$tie eq "hold"} { return $well_net }
    incr k -1
    return [expr {$k == 0 ? "vss" : "hold$k"}]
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
