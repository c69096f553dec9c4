set blocks_here [file dirname [file normalize [info script]]]
source [file join $blocks_here diode.tcl]
source [file join [file dirname $blocks_here] bench lnet.tcl]
unset blocks_here

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable code 8                ;# trim code when the caller has none
    variable half_logic 0.5        ;# logic outputs are read at half the rail
    variable feed_low 10e-6        ;# clamp feeds, the field's few microamps to 0 dBm
    variable feed_high 100e-6
    variable bottom 0.2            ;# lowest rail of the reference's ramp (V)
    variable good_step 0.02        ;# second power-good level above the regulated vreg (V)
    variable multiplier_view {}    ;# multiplier netlist for the diode fit, if not the macro's own
}

# NUMBERS IN NETLISTS
# A SPICE value with its scale letter, or a quoted or braced product of such values and kit
# parameters as the schematic writes its corner-scaled estimates. Returns an expression.
proc blocks::value {text} {
    set text [string trim $text "'{} "]
    set scales {t e12 g e9 meg e6 k e3 m e-3 u e-6 n e-9 p e-12 f e-15 a e-18}
    set terms {}
    foreach term [split $text "*/"] {
        if {[regexp -nocase {^([0-9.]+(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $term -> number scale]} {
            if {![string is double -strict $number]} {
                error "value '$text' holds a number that is not one: $number"
            }
            if {$scale ne {}} {
                append number [dict get $scales [string tolower $scale]]
            }
            lappend terms $number
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $term]} {
            lappend terms $term
        } else {
            error "value '$text' cannot be read"
        }
    }
    set operators [regexp -all -inline {[*/]} $text]
    set expression [lindex $terms 0]
    foreach operator $operators term [lrange $terms 1 end] {
        append expression $operator $term
    }
    return $expression
}

# MULTIPLIER CELL
# Reads the stage count, the diode, the coupling capacitor and the plain capacitors of one stage
# from the multiplier's subcircuit, as the schematic or the extraction writes it. The pump nets
# keep their names in both. Node groups are kept as lists of expressions, for the corner to value.
proc blocks::multiplier_cell {netlist} {
    if {![regexp {(?iw)^\.subckt\s+multiplier\s+rf\s+vrect\s+vss\s*$(.*?)^\.ends} $netlist -> body]} {
        error "the netlist has no multiplier subcircuit"
    }
    set body [regsub -all {\n\+} $body " "]
    set stages [macro::stages $body]
    set cell [dict create stages $stages node {} coupling_extra {} bottom {}]

    # DIODE INTO THE FIRST PUMP NODE
    set diode {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+pump1\s+(\S+)\s+sky130_fd_pr__nfet_01v8_lvt\s+(.*)$} $line -> drain gate bulk rest]
            && [string equal -nocase $drain $gate]} {
            set diode [list $drain $bulk $rest]
            break
        }
    }
    if {$diode eq {}} {
        error "no diode into pump1 in the multiplier"
    }
    lassign $diode anode bulk rest
    foreach {key pattern} {width {\mw=([0-9.]+)} length {\ml=([0-9.]+)} fingers {\mnf=([0-9]+)}} {
        if {![regexp -nocase $pattern $rest -> number]} {
            error "the diode into pump1 has no [string index $key 0]= value"
        }
        dict set cell $key $number
    }
    if {[string equal -nocase $bulk pump1]} {
        dict set cell body cathode
    } elseif {[string equal -nocase $bulk $anode]} {
        dict set cell body anode
    } else {
        error "the diode into pump1 has its body on $bulk, neither of its ends"
    }

    # COUPLING CAPACITOR
    set found 0
    foreach line [split $body \n] {
        if {[regexp -nocase {^x\S*\s+(pump1\s+rf|rf\s+pump1)\s+(sky130_fd_pr__cap_mim_m3_1)\s+(.*)$} $line -> nodes device rest]
            && [regexp -nocase {\mw=([0-9.]+)} $rest -> cap_w] && [regexp -nocase {\ml=([0-9.]+)} $rest -> cap_l]} {
            dict set cell coupling_device "$device W=$cap_w L=$cap_l"
            set found 1
            break
        }
    }
    if {!$found} {
        error "no coupling capacitor from pump1 to rf in the multiplier"
    }

    # PLAIN CAPACITORS
    # Pump-node capacitors to the pin add to the coupling capacitor, the others load the node.
    # Pin capacitors that reach no pump node are the bottom plates and the wiring of the pin. The
    # pump nodes swing together, so a capacitor between two of them carries no carrier current.
    foreach line [split $body \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second text]} {
            continue
        }
        set first [string tolower $first]
        set second [string tolower $second]
        set expression [blocks::value $text]
        set pumps [lsearch -all -inline -regexp [list $first $second] {^pump[0-9]+$}]
        if {[llength $pumps] == 1} {
            if {"rf" in [list $first $second]} {
                dict lappend cell coupling_extra $expression
            } else {
                dict lappend cell node $expression
            }
        } elseif {[llength $pumps] == 0 && "rf" in [list $first $second]} {
            dict lappend cell bottom $expression
        }
    }
    return $cell
}

# The mean pump-node capacitance of a chain at typical, from the schematic's own law. A netlist
# that carries its wells (the extraction, or the schematic's estimates) needs none added.
proc blocks::added_well {cell rail} {
    if {[llength [dict get $cell node]] >= [dict get $cell stages]} {
        return 0.0
    }
    return [diode::mean_pump_well [dict get $cell width] [dict get $cell stages] $rail [dict get $cell fingers]]
}

# Capacitances of one stage at the corner: the coupling device and the sums of each group,
# each divided by the stage count. Returns coupling, node and bottom in F.
proc blocks::stage_caps {dir header cell} {
    set stages [dict get $cell stages]
    set text "* junco-wake multiplier stage capacitances\n$header\n"
    append text "xcc node_c 0 [dict get $cell coupling_device]\nvc node_c 0 dc 0 ac 1\n"
    foreach group {coupling_extra node bottom} {
        set terms [dict get $cell $group]
        if {[llength $terms] == 0} { set terms 0 }
        append text "c_$group node_$group 0 {([join $terms +])/$stages}\nv_$group node_$group 0 dc 0 ac 1\n"
    }
    append text ".control\nac lin 1 915e6 915e6\n"
    foreach source {vc v_coupling_extra v_node v_bottom} {
        append text "let ${source}_f = -imag(i($source))/(2*pi*915e6)\nprint ${source}_f\n"
    }
    append text ".endc\n.end\n"
    set values [spice::run $dir stage_caps $text]
    return [list \
        [expr {[spice::get $values vc_f] + [spice::get $values v_coupling_extra_f]}] \
        [spice::get $values v_node_f] \
        [spice::get $values v_bottom_f]]
}

# Diode fit, reverse table and stage capacitances of the multiplier in the netlist, at the corner
# of header, as key and value pairs. The fit spans the peak currents of a conduction angle near
# 60 degrees at iload; the line through the low currents misses the exponential knee.
proc blocks::multiplier {dir header netlist rail iload} {
    set cell [blocks::multiplier_cell $netlist]
    set diode::length [dict get $cell length]
    set diode::fingers [dict get $cell fingers]
    set well [blocks::added_well $cell $rail]
    set data [diode::characterise $dir $header [dict get $cell width] 1.0 $well [dict get $cell body]]
    lassign [dict get $data sweep] volts currents
    lassign [diode::fit $volts $currents [expr {3 * $iload}] [expr {15 * $iload}]] von rd
    lassign [blocks::stage_caps $dir $header $cell] coupling node bottom
    set node [expr {$node + [dict get $data anode_cap] + [dict get $data cathode_cap] + [dict get $data well_cap]}]

    set keys [dict create stages [dict get $cell stages] von_v $von rd_ohm $rd \
        coupling_f $coupling node_cap_f $node bottom_cap_f $bottom frequency_hz $lnet::frequency]
    set reverse [file join $dir reverse.txt]
    diode::write_reverse $reverse $volts $currents
    return [dict merge $keys [blocks::reverse_keys $reverse]]
}

# The multiplier fit on the macro's netlist, or on blocks::multiplier_view where a bench names
# one. A view that holds the npn copy is fitted with the copy, so its diodes match the view's.
proc blocks::multiplier_from_view {dir header netlist} {
    variable root
    variable multiplier_view
    if {$multiplier_view eq {}} {
        return [blocks::multiplier $dir $header $netlist $lnet::vrect $lnet::iload]
    }
    set path [file join $root $multiplier_view]
    if {![file exists $path]} {
        error "no multiplier view $multiplier_view (make layout writes it)"
    }
    set view [spice::read_file $path]
    set kind $diode::npn_kind
    if {[regexp {\mjunco_npn_dc\M} $view]} {
        set diode::npn_kind copy
    }
    catch {blocks::multiplier $dir $header $view $lnet::vrect $lnet::iload} result options
    set diode::npn_kind $kind
    return -options $options $result
}

# The reverse table that diode::write_reverse writes, as numbered keys.
proc blocks::reverse_keys {path} {
    set keys [dict create]
    set count 0
    foreach line [split [string trim [spice::read_file $path]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            error "$path has a line that is not a voltage and a current: $line"
        }
        lassign $line volts amps
        dict set keys reverse_v_$count $volts
        dict set keys reverse_a_$count $amps
        incr count
    }
    dict set keys reverse_count $count
    return $keys
}

# The held L-network of bench/lnet.inc and its 50 ohm source.
proc blocks::network_keys {} {
    variable root
    set network [lnet::read [file join $root bench lnet.inc]]
    return [dict create source_ohm $lnet::source_ohm cshunt_f [dict get $network capacitance] \
        lseries_h [dict get $network inductance] rcoil_ohm [dict get $network resistance]]
}

# PARAMETER FILE
proc blocks::write_params {path keys} {
    set handle [open $path w]
    dict for {key value} $keys {
        if {![string is double -strict $value]} {
            close $handle
            error "parameter $key is '$value', not a number"
        }
        puts $handle "$key $value"
    }
    close $handle
    return $path
}

# Key and value pairs back from a parameter file; a line that is not a key and a number fails.
proc blocks::read_params {path} {
    set keys [dict create]
    foreach line [split [spice::read_file $path] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[llength $line] != 2 || ![regexp {^[a-z_][a-z0-9_]*$} [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            error "$path has a line that is not a key and a number: $line"
        }
        dict set keys {*}$line
    }
    return $keys
}

# BLOCK DECKS
# The analog blocks wired as in the top level, with the storage, wire loads and the 2 uA load,
# and the logic pins driven by the bench. The top level's own devices other than the blocks are
# copied onto the nets that the deck has, with vss as ground, so that its capacitors
# are the ones the model sees.
proc blocks::storage {top nets} {
    if {![regexp {(?iw)^\.subckt\s+junco_wake\s+[^\n]*$(.*?)^\.ends} $top -> body]} {
        error "the top level has no junco_wake subcircuit"
    }
    set lines {}
    foreach line [split [regsub -all {\n\+} $body " "] \n] {
        set line [string trim $line]
        if {$line eq {} || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[string match c* $name] || [string match r* $name]} {
            set nodes [lrange $words 1 2]
        } elseif {[string match x* $name]} {
            set model [lsearch -regexp $words {^(sky130_|multiplier$|limiter$|reference$|ldo$|por$|wake_ctrl$)}]
            if {$model < 2} {
                error "the top level's line '$line' names no device"
            }
            if {![string match sky130_* [lindex $words $model]]} {
                continue
            }
            set nodes [lrange $words 1 [expr {$model - 1}]]
        } else {
            error "the top level's line '$line' is not a capacitor, resistor or instance"
        }
        set outside 0
        foreach node $nodes {
            if {$node ne "vss" && $node ni $nets} { set outside 1 }
        }
        if {$outside} {
            continue
        }
        set words [lreplace $words 0 0 "[lindex $words 0]_top"]
        lappend lines [join [lmap word $words {expr {$word eq "vss" ? "0" : $word}}] " "]
    }
    if {[llength $lines] == 0} {
        error "the top level holds no storage on [join $nets {, }]"
    }
    return [join $lines \n]
}

proc blocks::circuit {header netlist rail code} {
    variable root
    set top [spice::read_file [file join $root top junco_wake.spice]]
    set nets {vrect vreg vref ib_ldo ib_por ib_lim ref_ok fb}
    set lines [list $header $netlist [blocks::storage $top $nets] ".include [file join $root bench load.inc]"]
    lappend lines "xref vrect 0 vref ib_ldo ib_por ib_lim ref_ok reference"
    lappend lines "xlim vrect 0 vref ib_lim ref_ok limiter"
    lappend lines "xldo vrect 0 vref ib_ldo ldo_en boost rst trim0 trim1 trim2 trim3 vreg fb ldo"
    lappend lines "xpor vrect 0 vreg ib_por por_en rst por_ok rst_n vreg_hi vref fb por"
    lappend lines "xload vreg 0 load2u" [macro::trim_straps $code]
    lappend lines "bhalf half 0 v = $blocks::half_logic*v(vrect)"
    return [join $lines \n]
}

# Logic pins that the deck does not name are held in power-down, and a pin named with the source
# "external" is left to the deck.
proc blocks::logic {rail drives} {
    set defaults [dict create ldo_en 0 por_en 0 boost 0 rst $rail]
    set lines {}
    dict for {pin level} $defaults {
        if {[dict exists $drives $pin]} {
            if {[dict get $drives $pin] ne "external"} {
                lappend lines "v$pin $pin 0 [dict get $drives $pin]"
            }
        } else {
            lappend lines "v$pin $pin 0 dc $level"
        }
    }
    dict for {pin source} $drives {
        if {![dict exists $defaults $pin]} {
            error "no logic pin $pin"
        }
    }
    return [join $lines \n]
}

# BIAS
# The rail comes up in 1 us and stays in power-down for 200 us, long enough for the limiter to
# settle before the draw is read. It then falls slowly to the bottom and comes up again over
# 200 us, and holds for 60 us. The core trips its detector (start falls) some time after its
# rail is there, as the first rise shows, so the trip on the slow rise is dated back by that time
# to give the rail at which the core starts, or the full rail if that falls in the hold. ref_ok's
# delay is counted from the first rise through that rail. ref_ok may hold all the way down, so
# the highest rail with ref_ok low on the way down is read from a vector, and where ref_ok held
# throughout, the bottom of the ramp stands for it.
proc blocks::bias {dir header netlist rail code} {
    set bottom $blocks::bottom
    set text "* junco-wake reference start and power-down draw\n[blocks::circuit $header $netlist $rail $code]\n"
    append text "vrail supply 0 pwl(0 0 1u $rail 200u $rail 400u $bottom 420u $bottom 620u $rail 680u $rail)\nrrail supply vrect 10\n"
    append text "[blocks::logic $rail {}]\n"
    append text ".save v(vrect) v(ref_ok) v(half) v(xref.start) i(vrail)\n.option method=gear\n"
    append text ".control\ntran 100n 680u uic\n"
    append text "meas tran first_s when v(xref.start)=v(half) fall=1\n"
    append text "meas tran second_s when v(xref.start)=v(half) fall=last\n"
    append text "meas tran ref_ok_s when v(ref_ok)=v(half) rise=1\n"
    append text "let low = (v(ref_ok) lt v(half)) * (time gt 200u) * (time lt 400u)\n"
    append text "let drop_v = vecmax(v(vrect) * low)\n"
    append text "meas tran ipd_a avg i(vrail) from=180u to=200u\n"
    append text "print first_s second_s ref_ok_s drop_v ipd_a\n.endc\n.end\n"
    set values [spice::run $dir bias $text]
    set first [spice::get $values first_s]
    set second [spice::get $values second_s]
    if {$first >= 200e-6 || $second <= 420e-6} {
        error "the core did not trip on each rise: start fell at $first s and last at $second s"
    }
    set trip [expr {max($first - 1e-6, 0.0)}]
    set start [expr {$bottom + ($rail - $bottom) * min(max($second - $trip - 420e-6, 0.0) / 200e-6, 1.0)}]
    set delay [expr {[spice::get $values ref_ok_s] - 1e-6 * $start / $rail}]
    if {$delay <= 0} {
        error "ref_ok rose before the rail reached $start V"
    }
    return [dict create ref_delay_s $delay ref_start_v [expr {max($start, $bottom)}] \
        ref_drop_v [expr {max([spice::get $values drop_v], $bottom)}] iq_pd_a [expr {-[spice::get $values ipd_a]}]]
}

# POR
# The POR compares a tap of a resistive divider on vreg, which also has capacitors across its
# upper and lower parts that do not match its resistors. The tap leads vreg on a fast change by
# the gain of the capacitors over that of the resistors, and the lead then decays. An AC run of
# the tap gives the resistive ratio at 1 Hz and checks that the tap leads at 100 MHz. The lead
# decays with more than one time constant, so the model's single one comes from the time scale
# of a wake: the time constant from the lead's half-life after a 5 us rise, and the gain from the
# lead at the end of that rise. The thresholds are read on the tap over its resistive ratio,
# which the model follows with the same lead.
#
# vreg is driven up and down at 13 mV/us on a held rail with the POR enabled and rst high, as on a
# wake, after the reference has settled. The comparator's own output (c4) gives the release level on the tap and por_ok
# falling the assert level on the tap. The crossings of vreg_hi give its thresholds on vreg, whose
# stack sits on vreg itself. A last rise at 0.26 V/us, near the boost's slope, gives the
# comparator's delay after its threshold and the lead's half-life, and a 1 us power-down with vreg
# held at its regulated level gives the time that the comparator needs to decide once enabled.
# Each power-down comes 19 us or more after vreg last moved, so the filter below has settled.
#
# The power-good comparator integrates: its output node starts at the rail after an enable and
# falls at a rate that follows the distance of fb above vref, counted in vreg against its level.
# fb's lead and vref's dip come from the LDO run, where the LDO is enabled as on a wake. Two power-downs of 1 us with vreg held at the
# regulated level and 20 mV above it give two decision times, and the level and
# the charge (in V s) follow from the two products of distance and time being equal.
proc blocks::por {dir header netlist rail code level} {
    set text "* junco-wake POR thresholds\n[blocks::circuit $header $netlist $rail $code]\n"
    append text "vrail supply 0 pwl(0 0 1u $rail)\nrrail supply vrect 10\n"
    set above [expr {$level + $blocks::good_step}]
    append text "vdrive drive 0 dc 0 ac 1 pwl(0 0 100u 0 200u 1.3 300u 0 320u 0 325u 1.3 360u 1.3 361u $level 395u $level 396u $above)\n"
    append text "rdrive drive vreg 10\n"
    set enable "pwl(0 0 1u $rail 380u $rail 380.01u 0 381u 0 381.01u $rail 415u $rail 415.01u 0 416u 0 416.01u $rail)"
    append text "[blocks::logic $rail [dict create por_en $enable rst "dc $rail"]]\n"
    append text ".save v(vreg) v(por_ok) v(vreg_hi) v(half) v(xpor.tap_assert) v(xpor.c4)\n.option method=gear\n"
    append text ".control\nac dec 20 0.5 200meg\n"
    append text "meas ac tap_low find vm(xpor.tap_assert) at=1\nmeas ac tap_high find vm(xpor.tap_assert) at=100meg\n"
    append text "set ratio = \"\$&tap_low\"\n"
    append text "tran 20n 440u uic\n"
    append text "let level = v(xpor.tap_assert)/\$ratio\n"
    append text "let lead = level - v(vreg)\n"
    append text "meas tran lead_v find lead at=325u\n"
    append text "let lead_half = lead_v/2\n"
    append text "meas tran lead_half_s when lead=\$&lead_half fall=1 from=325u\n"
    foreach {name node edge from} {release xpor.c4 rise 100u assert por_ok fall 200u} {
        append text "meas tran ${name}_v find level when v($node)=v(half) $edge=1 from=$from\n"
    }
    foreach {name node edge from} {hi_rise vreg_hi rise 100u hi_fall vreg_hi fall 200u} {
        append text "meas tran ${name}_v find v(vreg) when v($node)=v(half) $edge=1 from=$from\n"
    }
    foreach {name node signal threshold} {release xpor.c4 level release_v} {
        append text "meas tran ${name}_cross_s when $signal=\$&$threshold rise=1 from=320u\n"
        append text "meas tran ${name}_out_s when v($node)=v(half) rise=1 from=320u\n"
        append text "let ${name}_delay_s = ${name}_out_s - ${name}_cross_s\n"
    }
    append text "meas tran enable_s when v(xpor.c4)=v(half) rise=1 from=381u\n"
    append text "let enable_delay_s = enable_s - 381.01u\n"
    append text "meas tran good_at_s when v(por_ok)=v(half) rise=1 from=381u\n"
    append text "meas tran good_above_s when v(por_ok)=v(half) rise=1 from=416u\n"
    append text "let good_at_delay_s = good_at_s - 381.01u\n"
    append text "let good_above_delay_s = good_above_s - 416.01u\n"
    append text "print tap_low tap_high lead_v lead_half_s\n"
    append text "print release_v assert_v hi_rise_v hi_fall_v release_delay_s enable_delay_s\n"
    append text "print good_at_delay_s good_above_delay_s\n.endc\n.end\n"
    set values [spice::run $dir por $text]
    set low [spice::get $values tap_low]
    set high [spice::get $values tap_high]
    if {$low <= 0 || $high <= $low} {
        error "the POR tap is not a lead network: $low at 1 Hz, $high at 100 MHz"
    }
    if {[spice::get $values lead_v] <= 0} {
        error "the POR tap does not lead vreg on a fast rise"
    }
    lassign [blocks::lead_fit [spice::get $values lead_v] [spice::get $values lead_half_s]] gain tau
    set keys [dict create por_tap_gain $gain por_tap_tau_s $tau \
        por_release_v [spice::get $values release_v] por_assert_v [spice::get $values assert_v] \
        vreg_hi_rise_v [spice::get $values hi_rise_v] vreg_hi_fall_v [spice::get $values hi_fall_v] \
        por_delay_s [spice::get $values release_delay_s] por_enable_s [spice::get $values enable_delay_s]]
    if {[dict get $keys por_release_v] <= [dict get $keys por_assert_v]} {
        error "the POR releases at [dict get $keys por_release_v] V, not above its assert level [dict get $keys por_assert_v] V"
    }
    set keys [dict merge $keys [blocks::good_fit $level [spice::get $values good_at_delay_s] \
        $above [spice::get $values good_above_delay_s]]]
    foreach key {por_delay_s por_enable_s} {
        if {[dict get $keys $key] < 0} {
            error "$key is negative: the output rose before its threshold was reached"
        }
    }
    return $keys
}

# Gain and time constant of a divider tap that leads vreg, from its lead (counted in vreg) at the end
# of a rise of rise_v in rise_s and the time at which that lead has halved, both from the rise's
# start at start_s.
proc blocks::lead_fit {lead_v half_s {start_s 320e-6} {rise_v 1.3} {rise_s 5e-6}} {
    foreach value [list $lead_v $half_s $start_s $rise_v $rise_s] {
        if {![string is double -strict $value]} {
            error "lead fit needs numbers, not '$value'"
        }
    }
    set end_s [expr {$start_s + $rise_s}]
    if {!($lead_v > 0) || !($half_s > $end_s)} {
        error "a lead of $lead_v V halving at $half_s s is not a decaying lead after $end_s s"
    }
    set tau [expr {($half_s - $end_s) / log(2.0)}]
    set slope [expr {$rise_v / $rise_s}]
    return [list [expr {1.0 + $lead_v / ($slope * $tau * (1.0 - exp(-$rise_s / $tau)))}] $tau]
}

# Gain and time constant of a tap that leads vreg, from its lead (counted in vreg) first at first_s
# and second at second_s after the end of a rise of rise_v in rise_s. A lead that is not positive
# and falling by then counts as none (gain 1).
proc blocks::late_lead_fit {first second first_s second_s rise_v rise_s} {
    foreach value [list $first $second $first_s $second_s $rise_v $rise_s] {
        if {![string is double -strict $value]} {
            error "lead fit needs numbers, not '$value'"
        }
    }
    if {!($second_s > $first_s) || !($first_s >= 0) || !($rise_s > 0)} {
        error "lead fit needs rising reading times and a rise time, not $first_s, $second_s and $rise_s"
    }
    if {!($second > 0) || !($first > $second)} {
        return [list 1.0 $first_s]
    }
    set tau [expr {($second_s - $first_s) / log($first / $second)}]
    set at_end [expr {$first * exp($first_s / $tau)}]
    set slope [expr {$rise_v / $rise_s}]
    return [list [expr {1.0 + $at_end / ($slope * $tau * (1.0 - exp(-$rise_s / $tau)))}] $tau]
}

# Level and charge of the power-good comparator from two decision times, low_s at vreg low and
# high_s at vreg high, each counted from an enable. The higher vreg must decide sooner, and the
# level must lie below both.
proc blocks::good_fit {low low_s high high_s} {
    foreach value [list $low $low_s $high $high_s] {
        if {![string is double -strict $value]} {
            error "power-good fit needs numbers, not '$value'"
        }
    }
    if {!($high > $low) || !($low_s > $high_s) || !($high_s > 0)} {
        error "power-good decisions of $low_s s at $low V and $high_s s at $high V do not fall as vreg rises"
    }
    set level [expr {($low_s * $low - $high_s * $high) / ($low_s - $high_s)}]
    return [dict create por_good_v $level por_good_vs [expr {$high_s * ($high - $level)}]]
}

# LDO
# From a settled power-down on a held rail, the LDO and the POR are enabled at 200 us, once vref
# has settled, with boost on until the POR's vreg_hi rises, as the logic would. The boost current
# is the charge that it took, and the slope at its end gives vreg_hi's delay at that slope.
#
# rst is held high until 230 us whatever the POR says, and follows por_ok after that. While rst is
# high the amplifier runs on its raised tail and vreg carries the bleed. After boost, vreg first
# jumps as the amplifier's output follows vreg through the Miller capacitor and then approaches the
# settled level, which the POR's power-good comparator waits for. The model takes that approach
# from vreg 0.6, 6 and 12 us after boost (blocks::approach_fit toward the settled vreg). The extra
# draw of the reset state is the rail current over the last 5 us of the hold, less the awake draw
# and the load. The enable pulls vref down, and its depth 0.5 and 5 us later against its level late
# in the hold gives the model's dip. vref also sits lower while rst is high than once it has fallen.
# fb leads vreg through the feed-forward capacitor during boost. Its lead falls fast at first and
# then slowly, and the power-good comparator decides in the slow part, so the gain and time
# constant come from the lead 1 and 6 us after boost (blocks::late_lead_fit).
#
# Once rst falls the tail drops back and the approach to the settled vreg is read in the same way
# from vreg 0.5, 10 and 20 us later. vreg creeps up for tens of microseconds after that, so it
# counts as settled within 20 mV over the 20 us before 320 us.
#
# A power-down of 1 us follows at 320 us with boost held off until 370 us. The amplifier restarts
# from the operating point held through the power-down, but the pass gate must still come down
# from the rail, and the time from the enable to the lowest vreg is that restart. Boost then brings
# vreg back, and the rail falls at 5 mV/us from 420 us, about as fast as the macro's draw empties
# cstore without a field. The rail at which por_ok falls is read, and the LDO's dropout there, or
# at a 1.0 V rail if vreg still regulates there.
proc blocks::ldo {dir header netlist rail code creg load} {
    set text "* junco-wake LDO boost, restart and dropout\n[blocks::circuit $header $netlist $rail $code]\n"
    set droop_end [expr {420e-6 + ($rail - 0.6) / 5e3}]
    append text "vrail supply 0 pwl(0 0 1u $rail 420u $rail $droop_end 0.6)\nrrail supply vrect 10\n"
    set start 200.01e-6
    set restart 321.01e-6
    set enable "pwl(0 0 200u 0 $start $rail 320u $rail 320.01u 0 321u 0 $restart $rail)"
    append text "[blocks::logic $rail [dict create ldo_en $enable por_en $enable boost external rst external]]\n"
    append text "vallow allow 0 pwl(0 1 320u 1 320.01u 0 370u 0 370.01u 1)\n"
    append text "bboost boost_drive 0 v = v(allow)*v(ldo_en)*(0.5-0.5*tanh((v(vreg_hi)-v(half))/20m))\n"
    append text "rboost boost_drive boost 1\n"
    append text "vhold free 0 pwl(0 0 230u 0 230.01u 1)\n"
    append text "brst rst_drive 0 v = $rail-v(ldo_en)*v(free)*(0.5+0.5*tanh((v(por_ok)-v(half))/20m))\n"
    append text "rrst rst_drive rst 1\n"
    append text ".save v(vreg) v(boost) v(half) v(vrect) v(por_ok) v(vref) v(fb) i(vrail)\n.option method=gear\n"
    append text ".control\ntran 20n $droop_end uic\n"
    append text "meas tran boost_end_s when v(boost)=v(half) fall=1 from=$start\n"
    append text "meas tran boost_vreg_v find v(vreg) at=\$&boost_end_s\n"
    append text "meas tran target_v avg v(vreg) from=300u to=320u\n"
    append text "meas tran early_v avg v(vreg) from=280u to=300u\n"
    foreach {name offset} {before -0.2e-6 held06 0.6e-6 held6 6e-6 held12 12e-6} {
        append text "let ${name}_s = boost_end_s + $offset\n"
        append text "meas tran ${name}_v find v(vreg) at=\$&${name}_s\n"
    }
    append text "meas tran hold_rail_a avg i(vrail) from=225u to=230u\n"
    append text "meas tran hold_vreg_v avg v(vreg) from=225u to=230u\n"
    append text "meas tran free_v find v(vreg) at=230.01u\n"
    append text "meas tran ok_free_v find v(por_ok) at=229u\n"
    foreach {name time} {at05 230.51u at10 240.01u at20 250.01u} {
        append text "meas tran ${name}_v find v(vreg) at=$time\n"
    }
    append text "meas tran irail_a avg i(vrail) from=300u to=320u\n"
    append text "meas tran vref_hold_v avg v(vref) from=225u to=230u\nmeas tran vref_set_v avg v(vref) from=300u to=320u\n"
    append text "meas tran vref_dip05_v find v(vref) at=200.51u\nmeas tran vref_dip5_v find v(vref) at=205.01u\n"
    append text "meas tran fb_set_v avg v(fb) from=300u to=320u\n"
    append text "let fb_lead = v(fb)*target_v/fb_set_v - v(vreg)\n"
    foreach {name offset} {fb_lead1 1e-6 fb_lead6 6e-6} {
        append text "let ${name}_s = boost_end_s + $offset\n"
        append text "meas tran ${name}_v find fb_lead at=\$&${name}_s\n"
    }
    append text "meas tran restart_vreg_v min v(vreg) from=$restart to=370u\n"
    append text "let restart_level = restart_vreg_v + 1e-3\n"
    append text "meas tran restart_s when v(vreg)=\$&restart_level rise=1 from=$restart\n"
    append text "meas tran ok_before_v find v(por_ok) at=415u\n"
    append text "meas tran drop_rail_v find v(vrect) when v(por_ok)=v(half) fall=1 from=420u\n"
    append text "meas tran drop_vreg_v find v(vreg) when v(por_ok)=v(half) fall=1 from=420u\n"
    append text "print boost_end_s boost_vreg_v target_v early_v before_v held06_v held6_v held12_v\n"
    append text "print hold_rail_a hold_vreg_v free_v ok_free_v at05_v at10_v at20_v\n"
    append text "print irail_a restart_vreg_v restart_s ok_before_v vref_hold_v vref_set_v vref_dip05_v vref_dip5_v\n"
    append text "print fb_set_v fb_lead1_v fb_lead6_v\n"
    append text "meas tran dropout_vreg_v find v(vreg) when v(vrect)=1.0 fall=1 from=420u\n"
    append text "print drop_rail_v drop_vreg_v dropout_vreg_v\n.endc\n.end\n"
    set values [spice::run $dir ldo $text]
    set target [spice::get $values target_v]
    if {abs($target - [spice::get $values early_v]) > 0.02} {
        error "vreg has not settled: [spice::get $values early_v] V then $target V"
    }
    set boost_time [expr {[spice::get $values boost_end_s] - $start}]
    set boost_vreg [spice::get $values boost_vreg_v]
    if {$boost_time <= 0} {
        error "boost ended before the LDO was enabled"
    }
    if {[spice::get $values boost_end_s] > 220e-6} {
        error "boost ran past 220 us, too close to the end of the reset hold"
    }
    if {[spice::get $values ok_free_v] < 0.5 * $rail} {
        error "por_ok was low at the end of the reset hold, so rst did not fall there"
    }
    if {[spice::get $values restart_s] > 360e-6} {
        error "the LDO had not restarted 39 us after the power-down"
    }
    if {[spice::get $values ok_before_v] < 0.5 * $rail} {
        error "por_ok was low again before the rail fell"
    }
    if {[spice::get $values drop_vreg_v] < $target - 0.02} {
        set dropout [expr {[spice::get $values drop_rail_v] - [spice::get $values drop_vreg_v]}]
    } else {
        set dropout [expr {1.0 - [spice::get $values dropout_vreg_v]}]
    }
    if {$dropout < 0} {
        error "vreg is above the rail by [expr {-$dropout}] V"
    }
    set end_slope [expr {($boost_vreg - [spice::get $values before_v]) / 0.2e-6}]
    if {$end_slope <= 0} {
        error "vreg was not rising at the end of boost"
    }

    # HELD APPROACH AND RESET DRAW
    set gaps [lmap key {held06_v held6_v held12_v} {expr {$target - [spice::get $values $key]}}]
    lassign [blocks::held_fit [expr {$target - $boost_vreg}] {*}$gaps] held_fraction held_fast held_slow held_slew
    set held_peak [expr {$held_slew < 1e9 ? max($target, [spice::get $values held12_v]) : $target}]
    set load_current [expr {$load * tanh($blocks::load_per_v * $target)}]
    set awake [expr {-[spice::get $values irail_a] - $load_current}]
    set hold_load [expr {$load * tanh($blocks::load_per_v * [spice::get $values hold_vreg_v])}]
    set reset_draw [expr {-[spice::get $values hold_rail_a] - $hold_load - $awake}]

    # APPROACH AFTER RESET
    set gaps [lmap key {at05_v at10_v at20_v} {expr {$target - [spice::get $values $key]}}]
    lassign [blocks::approach_fit [expr {$target - [spice::get $values free_v]}] {*}$gaps] fraction fast slow
    lassign [blocks::late_lead_fit [spice::get $values fb_lead1_v] [spice::get $values fb_lead6_v] 1e-6 6e-6 \
        $boost_vreg $boost_time] fb_gain fb_tau
    set hold [spice::get $values vref_hold_v]
    set dip [blocks::dip_fit [expr {$hold - [spice::get $values vref_dip05_v]}] \
        [expr {$hold - [spice::get $values vref_dip5_v]}] 0.5e-6 5e-6]
    dict set dip ref_hold_v [expr {[spice::get $values vref_set_v] - $hold}]
    return [dict create {*}$dip fb_ratio [expr {[spice::get $values fb_set_v] / $target}] \
        fb_gain $fb_gain fb_tau_s $fb_tau boost_a [expr {$creg * $boost_vreg / $boost_time + $load}] \
        boost_vreg_v $boost_vreg boost_slope_v_s $end_slope vreg_target_v $target \
        ldo_held_fraction $held_fraction ldo_held_fast_tau_s $held_fast \
        ldo_held_tau_s $held_slow ldo_held_slew_v_s $held_slew ldo_held_peak_v $held_peak iq_reset_a $reset_draw \
        ldo_fast_fraction $fraction ldo_fast_tau_s $fast ldo_slow_tau_s $slow \
        ldo_restart_s [expr {[spice::get $values restart_s] - $restart}] \
        iq_awake_a $awake \
        por_rail_v [spice::get $values drop_rail_v] ldo_dropout_v $dropout]
}

# The dip of vref after the LDO's enable, as one exponential through its depth first at first_s and
# second at second_s after the enable. Returns the depth at the enable and the time constant. A dip
# under 1 mV at the first reading counts as none, and one that does not recover fails.
proc blocks::dip_fit {first second first_s second_s} {
    foreach value [list $first $second $first_s $second_s] {
        if {![string is double -strict $value]} {
            error "dip fit needs numbers, not '$value'"
        }
    }
    if {!($first_s > 0) || !($second_s > $first_s)} {
        error "dip fit needs rising reading times, not $first_s and $second_s"
    }
    if {$first < 1e-3} {
        return [dict create ref_dip_v 0.0 ref_dip_tau_s $first_s]
    }
    if {$second >= $first} {
        error "vref does not recover after the enable: $first V then $second V low"
    }
    set tau [expr {$second <= 1e-4 ? $first_s : ($second_s - $first_s) / log($first / $second)}]
    return [dict create ref_dip_v [expr {$first * exp($first_s / $tau)}] ref_dip_tau_s $tau]
}

# The approach with rst high, from the gaps to the settled vreg at the end of boost (delta) and 0.6,
# 6 and 12 us later. Where vreg has passed the settled level by 12 us, the raised tail slews the
# amplifier's output and vreg climbs at a nearly constant rate, which no pair of exponentials
# follows. The model then climbs to the level of the 12 us reading, which is near the peak. The slew is then the rate from 0.6 to 6 us, the fast part is the jump left over at 0.6 us
# and closes with 0.2 us, and the rest closes with the time constant of one exponential through the
# first reading, at no more than the slew. Otherwise the two exponentials of blocks::approach_fit
# stand, with no slew limit. Returns the fast part's fraction, the two time constants in s and the
# slew in V/s.
proc blocks::held_fit {delta first second third} {
    set unlimited 1e9
    foreach value [list $delta $first $second $third] {
        if {![string is double -strict $value]} {
            error "held approach fit needs numbers, not '$value'"
        }
    }
    if {!($third < 0) || !($delta > $first) || !($first > $second) || !($second > 0)} {
        return [list {*}[blocks::approach_fit $delta $first $second $third 0.6e-6 6e-6 12e-6] $unlimited]
    }
    set slew [expr {($first - $second) / 5.4e-6}]
    set jump [expr {max($delta - $first - $slew * 0.6e-6, 0.0)}]
    set tau [expr {0.6e-6 / log($delta / $first)}]
    return [list [expr {$jump / $delta}] 0.2e-6 $tau $slew]
}

# Two exponentials through the gaps to a level: delta at the start and first, second, third at
# three later times (0.5, 10 and 20 us unless given). The slow one comes from the last two, the
# fast one takes the rest of delta and is fitted at the first time. Where the gap has closed
# within 2 mV by the third time, a single exponential through the first stands for both. Returns
# the fast part's fraction of delta and the two time constants in s.
proc blocks::approach_fit {delta first second third {first_time 0.5e-6} {second_time 10e-6} {third_time 20e-6}} {
    foreach value [list $delta $first $second $third $first_time $second_time $third_time] {
        if {![string is double -strict $value]} {
            error "approach fit needs numbers, not '$value'"
        }
    }
    if {$first_time <= 0 || $second_time <= $first_time || $third_time <= $second_time} {
        error "approach fit needs rising reading times, not $first_time, $second_time, $third_time"
    }
    # A gap that is closed by the first reading, or that does not close from below, leaves
    # nothing to fit; its time constant is then the first reading's time.
    if {$delta < 5e-3 || $first <= 0 || $first >= $delta} {
        return [list 1.0 $first_time $first_time]
    }
    if {$third < 2e-3 || $second <= $third} {
        set tau [expr {$first_time / log($delta / $first)}]
        return [list 1.0 $tau $tau]
    }
    set slow [expr {($third_time - $second_time) / log($second / $third)}]
    set slow_part [expr {$second * exp($second_time / $slow)}]
    set fast_part [expr {$delta - $slow_part}]
    if {$fast_part <= 0} {
        return [list 0.0 $slow $slow]
    }
    set left [expr {max($first - $slow_part * exp(-$first_time / $slow), 1e-3 * $fast_part)}]
    if {$left >= $fast_part} {
        return [list 0.0 $slow $slow]
    }
    return [list [expr {$fast_part / $delta}] [expr {$first_time / log($fast_part / $left)}] $slow]
}

# LIMITER
# The rail is fed from a current source in power-down, first with the low feed and then with the
# high one, and the clamp is the line through the two settled rails. The rail still creeps by a
# few millivolts every 10 us, so it counts as settled within 10 mV over the last 20 us.
proc blocks::clamp {dir header netlist rail code idle} {
    set low $blocks::feed_low
    set high $blocks::feed_high
    set text "* junco-wake limiter clamp\n[blocks::circuit $header $netlist $rail $code]\n"
    append text "ifeed 0 vrect pwl(0 0 1u $low 300u $low 301u $high)\n"
    append text "[blocks::logic $rail {}]\n"
    append text ".save v(vrect)\n.option method=gear\n"
    append text ".control\ntran 100n 360u uic\n"
    append text "meas tran low_v avg v(vrect) from=290u to=300u\nmeas tran low_early_v avg v(vrect) from=280u to=290u\n"
    append text "meas tran high_v avg v(vrect) from=350u to=360u\nmeas tran high_early_v avg v(vrect) from=340u to=350u\n"
    append text "print low_v low_early_v high_v high_early_v\n.endc\n.end\n"
    set values [spice::run $dir clamp $text]
    foreach level {low high} {
        set settled [spice::get $values ${level}_v]
        if {abs($settled - [spice::get $values ${level}_early_v]) > 0.01} {
            error "the rail on the $level feed has not settled: [spice::get $values ${level}_early_v] V then $settled V"
        }
    }
    set slope [expr {($high - $low) / ([spice::get $values high_v] - [spice::get $values low_v])}]
    if {$slope <= 0} {
        error "the clamp rail does not rise with the feed"
    }
    return [dict create clamp_s $slope clamp_v [expr {[spice::get $values low_v] - ($low - $idle) / $slope}]]
}

# STORAGE
# Small-signal capacitance of the rail and vreg storage as the top level draws it, at the rail
# and at 1.2 V.
proc blocks::storage_caps {dir header rail} {
    variable root
    set top [spice::read_file [file join $root top junco_wake.spice]]
    set text "* junco-wake storage capacitance\n$header\n[blocks::storage $top {vrect vreg}]\n"
    append text "vrect vrect 0 dc $rail ac 1\nvvreg vreg 0 dc 1.2 ac 1\n"
    append text ".control\nac lin 1 1e6 1e6\n"
    append text "let cstore_f = -imag(i(vrect))/(2*pi*1e6)\nlet creg_f = -imag(i(vvreg))/(2*pi*1e6)\n"
    append text "print cstore_f creg_f\n.endc\n.end\n"
    set values [spice::run $dir storage $text]
    return [dict create cstore_f [spice::get $values cstore_f] creg_f [spice::get $values creg_f]]
}

# The tag load as bench/load.inc writes it: a current times tanh of the voltage over a scale.
proc blocks::load {} {
    variable root
    set text [spice::read_file [file join $root bench load.inc]]
    if {![regexp -line {^bload out vss i = \{([0-9.]+)u\}\*tanh\(([0-9.]+)\*max\(v\(out,vss\),0\)\)$} $text -> micro slope]} {
        error "bench/load.inc does not hold the 2 uA load in its known form"
    }
    return [dict create load_a [expr {$micro * 1e-6}] load_per_v $slope]
}

# ALL BLOCKS AT THE CORNER
# Simulates every block at the corner of $SIGNOFF_HEADER, writes the parameter file of the model
# into dir and returns its path.
proc blocks::characterise {dir {code {}}} {
    variable root
    if {$code eq {}} { set code $blocks::code }
    file mkdir $dir
    set header [spice::header]
    set netlist [spice::netlist]
    set rail $::env(SIGNOFF_VDD)
    if {![string is double -strict $rail] || $rail <= 0} {
        error "SIGNOFF_VDD '$rail' is not a rail"
    }

    set keys [blocks::load]
    variable load_per_v [dict get $keys load_per_v]
    set keys [dict merge $keys [blocks::storage_caps $dir $header $rail]]
    set keys [dict merge $keys [blocks::multiplier_from_view [file join $dir multiplier] $header $netlist]]
    set keys [dict merge $keys [blocks::network_keys]]

    set keys [dict merge $keys [blocks::bias $dir $header $netlist $rail $code]]
    set keys [dict merge $keys [blocks::ldo $dir $header $netlist $rail $code \
        [dict get $keys creg_f] [dict get $keys load_a]]]
    set keys [dict merge $keys [blocks::por $dir $header $netlist $rail $code [dict get $keys vreg_target_v]]]

    # vreg_hi's delay at the boost's own slope, which ends boost where the LDO run saw it end.
    set late [expr {[dict get $keys boost_vreg_v] - [dict get $keys vreg_hi_rise_v]}]
    dict set keys vreg_hi_delay_s [expr {max($late, 0.0) / [dict get $keys boost_slope_v_s]}]
    set keys [dict merge $keys [blocks::clamp $dir $header $netlist $rail $code [dict get $keys iq_pd_a]]]
    dict set keys rail_v $rail
    dict set keys trim_code $code
    return [blocks::write_params [file join $dir params.txt] $keys]
}

# AGREEMENT FIGURES
# Distance of a model figure from the transistors' own, as a percentage of the latter or in mV.
proc blocks::error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value]} {
            error "figure '$value' is not a number"
        }
    }
    if {$transistors <= 0} {
        error "transistor figure $transistors is not positive"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

proc blocks::error_mv {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value]} {
            error "figure '$value' is not a number"
        }
    }
    return [expr {1000.0 * abs($model - $transistors)}]
}
