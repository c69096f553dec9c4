# Whole-macro decks for the command benches: the instance, its straps and a settled start

namespace eval macro {
    variable period [expr {1.0 / 915e6}]
}

# Trim straps tie each pin to the rail or to ground through 1 kOhm.
proc macro::trim_straps {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code '$code' is not 0 to 15"
    }
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "vrect" : "0"}]
        lappend lines "rtrim$bit trim$bit $level 1k"
    }
    return [join $lines \n]
}

proc macro::instance {} {
    return "xdut rf 0 vrect vreg rst_n pd trim0 trim1 trim2 trim3 junco_wake\nxload vreg 0 load2u"
}

proc macro::includes {} {
    set root [pwd]
    return ".include $root/top/junco_wake.spice\n.include $root/bench/load.inc"
}

# 50 Ohm source of the available power, through the fixed L-network, with a probe of the pin power.
proc macro::carrier {prf_dbm {delay 0} {frequency 915e6}} {
    set watts [expr {1e-3 * pow(10.0, $prf_dbm / 10.0)}]
    set peak [expr {sqrt(8.0 * 50.0 * $watts)}]
    set root [pwd]
    return [join [list \
        ".include $root/bench/lnet.inc" \
        "vcarrier gen 0 dc 0 sin(0 $peak $frequency $delay)" \
        "rsource gen src 50" \
        "xnet src rfin 0 lnet" \
        "vprobe rfin rf dc 0" \
        "bpin pin_w 0 v = v(rf)*i(vprobe)"] \n]
}

# Run a transient and return the last value of every node voltage inside the macro.
proc macro::settle {dir name text stop} {
    set tstart [expr {$stop * 0.999}]
    set step [expr {$stop / 2000.0}]
    append text "\n.control\nset filetype=ascii\ntran $step $stop $tstart $step\nwrite $name.state\n.endc\n.end\n"
    spice::run $dir $name $text
    return [macro::read_state [file join $dir $name.state]]
}

# Last point of an ASCII raw file, voltages only.
proc macro::read_state {path} {
    set text [spice::read_file $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count]} {
        error "no variable count in $path"
    }
    set names {}
    set start [string first "Variables:\n" $text]
    set values_at [string first "Values:" $text]
    if {$start < 0 || $values_at < 0} {
        error "no variables or values in $path"
    }
    foreach line [lrange [split [string range $text $start $values_at] \n] 1 $count] {
        lassign $line index name kind
        lappend names $name $kind
    }
    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values_at + 7}] end]]
    set block [expr {$count + 1}]
    if {[llength $numbers] < $block || [llength $numbers] % $block != 0} {
        error "garbled values in $path"
    }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set state [dict create]
    foreach {name kind} $names value $last {
        if {$kind ne "voltage"} {
            continue
        }
        if {![string is double -strict $value]} {
            error "value '$value' of $name in $path is not a number"
        }
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            set name $node
        }
        dict set state [string tolower $name] $value
    }
    if {[dict size $state] == 0} {
        error "no node voltages in $path"
    }
    return $state
}

# Initial conditions for the nodes of the macro and its pins, from a settled state. Nodes that
# match skip are left out.
proc macro::initial_conditions {state {pins {vrect vreg rst_n}} {skip {}}} {
    set lines {}
    dict for {node value} $state {
        if {$skip ne {} && [string match $skip $node]} {
            continue
        }
        if {[string match xdut.* $node] || $node in $pins} {
            lappend lines ".ic v($node)=$value"
        }
    }
    if {[llength $lines] == 0} {
        error "the settled state holds no node of the macro"
    }
    return [join $lines \n]
}

# MULTIPLIER START
# The pump nets keep their schematic names in the extracted netlist too.
proc macro::stages {netlist} {
    set stages [llength [lsort -unique [regexp -all -inline {\mpump[0-9]+\M} $netlist]]]
    if {$stages < 1} {
        error "no multiplier stages in the netlist"
    }
    return $stages
}

# The multiplier's stage nodes on the even split of the rail, as the carrier leaves them.
proc macro::even_split {stages rail {instance xdut.xmult}} {
    if {![string is integer -strict $stages] || $stages < 1 || ![string is double -strict $rail]} {
        error "even split needs a stage count and a rail, not '$stages' and '$rail'"
    }
    set lines {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend lines ".ic v($instance.pump$k)=[format %.6g [expr {($k - 0.5) * $rail / $stages}]]"
        if {$k < $stages} {
            lappend lines ".ic v($instance.hold$k)=[format %.6g [expr {$k * $rail / $stages}]]"
        }
    }
    return [join $lines \n]
}
