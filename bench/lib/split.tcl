# Supply current of each block of the macro, through ammeters in its pins on the rails

namespace eval split {}

# The top level with every instance's pin on each of nets moved to a node of its own, fed through
# a 0 V source v<instance>_<net>. Returns the text and a list of instance and net pairs.
proc split::meter {text nets} {
    set lines [split $text \n]
    set begin [lsearch -regexp $lines {^\s*\.subckt\s+junco_wake\M}]
    set end [lsearch -regexp $lines {^\s*\.ends\M}]
    if {$begin < 0 || $end < $begin} {
        error "no junco_wake subcircuit in the top level"
    }
    set out [lrange $lines 0 $begin]
    set pins {}
    set seen {}
    foreach line [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[string index $name 0] ne "x"} {
            lappend out $line
            continue
        }
        if {$name in $seen} {
            error "instance $name appears twice in the top level"
        }
        lappend seen $name
        set meters {}
        foreach net $nets {
            if {[lsearch -exact $words $net] < 0} {
                continue
            }
            set node ${net}_$name
            set words [lmap word $words {expr {$word eq $net ? $node : $word}}]
            lappend meters "v${name}_$net $net $node dc 0"
            lappend pins $name $net
        }
        lappend out [join $words] {*}$meters
    }
    if {[llength $pins] == 0} {
        error "no instance on [join $nets {, }] in the top level"
    }
    set out [concat $out [lrange $lines $end end]]
    return [list [join $out \n] $pins]
}

# Current drawn by each instance in nA, the sum over its metered pins, from the printed figures
# iq_<instance>_<net>_a. A pin that feeds its net (the LDO's vreg) counts negative.
proc split::currents {values pins} {
    set result [dict create]
    foreach {name net} $pins {
        set key iq_${name}_${net}_a
        if {![dict exists $values $key]} {
            error "no current for $name on $net"
        }
        set amps [dict get $values $key]
        if {![string is double -strict $amps]} {
            error "current '$amps' of $name on $net is not a number"
        }
        set sum [expr {[dict exists $result $name] ? [dict get $result $name] : 0.0}]
        dict set result $name [expr {$sum + 1e9 * $amps}]
    }
    return $result
}
