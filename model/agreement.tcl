set model_here [file dirname [file normalize [info script]]]
source [file join $model_here blocks.tcl]

namespace eval agreement {
    variable vout 1.5
    variable rload 150e3
    variable start 0.50     ;# pin amplitude walk (V)
    variable step 0.05
    variable stop 1.30
    variable bisections 6
}

# PIN AMPLITUDE SEARCH
# Walks the pin amplitude up from start and bisects the first step that reaches target. The rail
# current peaks and then falls as the reversed drain junctions conduct, so the walk ends once it
# has fallen below half its peak or below zero after a peak. measure takes the amplitude and
# returns a list led by the current. Returns a dict: best (highest current), best_amplitude,
# best_result, and found and found_result for the smallest amplitude that reaches target, which
# are empty if none does.
proc agreement::search {measure start step stop count target} {
    foreach value [list $start $step $stop $target] {
        if {![string is double -strict $value]} {
            error "search needs numbers, not '$value'"
        }
    }
    if {$step <= 0 || $stop < $start} {
        error "search needs a positive step and stop at or above start"
    }
    set result [dict create best {} best_amplitude {} best_result {} found {} found_result {}]
    set low {}
    for {set k 0} {$start + $k * $step <= $stop + 1e-9} {incr k} {
        set amplitude [expr {$start + $k * $step}]
        set measured [{*}$measure $amplitude]
        set current [lindex $measured 0]
        if {![string is double -strict $current]} {
            error "measure gave '$current' at $amplitude V"
        }
        set best [dict get $result best]
        if {$best eq {} || $current > $best} {
            dict set result best $current
            dict set result best_amplitude $amplitude
            dict set result best_result $measured
            set best $current
        }
        if {$current >= $target} {
            dict set result found $amplitude
            dict set result found_result $measured
            break
        }
        if {$best > 0 && ($current < 0.5 * $best || $current < 0)} {
            break
        }
        set low $amplitude
    }
    if {[dict get $result found] eq {} || $low eq {}} {
        return $result
    }
    set high [dict get $result found]
    for {set k 0} {$k < $count} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        set measured [{*}$measure $middle]
        if {![string is double -strict [lindex $measured 0]]} {
            error "measure gave '[lindex $measured 0]' at $middle V"
        }
        if {[lindex $measured 0] < $target} {
            set low $middle
        } else {
            set high $middle
            dict set result found $middle
            dict set result found_result $measured
        }
    }
    return $result
}

# Input powers of the two sides in dBm, and their difference.
proc agreement::error_db {model_dbm spice_dbm} {
    foreach value [list $model_dbm $spice_dbm] {
        if {![string is double -strict $value]} {
            error "input power '$value' is not a number"
        }
    }
    return [expr {abs($model_dbm - $spice_dbm)}]
}

# MODEL
# The class-C solver on the multiplier's own parameters. Returns its figures; pin_dbm is missing
# where no amplitude delivers the load.
proc agreement::solve {dir keys vout iload} {
    return [spice::figures [agreement::run_model $dir multiplier solver $keys +vout=$vout +iload=$iload]]
}

# Rail current of the model's multiplier through the held network at a source power, into a held rail.
proc agreement::held {dir keys rail source_dbm} {
    set output [agreement::run_model $dir held held_tb $keys +held_v=$rail +prf_dbm=$source_dbm]
    return [spice::get [spice::figures $output] held_a]
}

# Compile the multiplier's model with a top of model/, write its parameters and run it.
proc agreement::run_model {dir name top keys args} {
    set root $::blocks::root
    set params [blocks::write_params [file join $dir $name.txt] $keys]
    set image [file join $dir $name.vvp]
    exec iverilog -g2012 -o $image [file join $root model multiplier.sv] [file join $root model $top.sv]
    return [exec vvp -n $image +params=$params {*}$args]
}

# MAIN
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set dir $env(SIGNOFF_DIR)
    set vout $agreement::vout
    set iload [expr {$vout / $agreement::rload}]

    if {[catch {
        set header [spice::header]
        set netlist [spice::netlist]
        set keys [blocks::multiplier [file join $dir multiplier] $header $netlist $vout $iload]
        set model [agreement::solve $dir $keys $vout $iload]
    } message]} {
        puts stderr "model failed: $message"
        exit 1
    }
    puts "von_v = [dict get $keys von_v]"
    puts "rd_ohm = [dict get $keys rd_ohm]"
    puts "stages = [dict get $keys stages]"
    puts "model_peak_ua = [expr {[spice::get $model peak_a] * 1e6}]"
    puts "model_peak_vrf_v = [spice::get $model peak_vrf_v]"

    # TRANSISTORS
    # The pin is driven straight from a 1 ohm sine, as the model's pin amplitude is, with the rail
    # held at 1.5 V through 10 ohm from the even split of the rail.
    set stages [dict get $keys stages]
    set state [macro::even_split $stages $vout xm]
    proc pin_at {dir header netlist state vout amplitude} {
        return [lnet::pin_run $dir $header $netlist $state $amplitude 600e-9 100 $vout]
    }
    if {[catch {
        set found [agreement::search [list pin_at $dir $header $netlist $state $vout] \
            $agreement::start $agreement::step $agreement::stop $agreement::bisections $iload]
    } message]} {
        puts stderr "transistor search failed: $message"
        exit 1
    }
    puts "spice_peak_ua = [expr {[dict get $found best] * 1e6}]"
    puts "spice_peak_vrf_v = [dict get $found best_amplitude]"
    puts "spice_peak_dbm = [eff::dbm [lindex [dict get $found best_result] 2]]"

    # HELD RAIL AT THE SENSITIVITY POINT
    # The multiplier alone at -10 dBm available through the held network, with the rail held at
    # 1.40 V: the drive that the timing model takes from the field, on both sides.
    if {[catch {
        set held_keys [dict merge [blocks::multiplier [file join $dir held] $header $netlist $lnet::vrect $lnet::iload] \
            [blocks::network_keys]]
        set held_model [agreement::held $dir $held_keys $lnet::vrect $lnet::source_dbm]
        set network [lnet::read [file join $::blocks::root bench lnet.inc]]
        lassign [lnet::check $dir $header $netlist [macro::even_split $stages $lnet::vrect xm] $network 2e-6 100] \
            held_spice held_power
    } message]} {
        puts stderr "held rail comparison failed: $message"
        exit 1
    }
    puts "held_model_ua = [expr {$held_model * 1e6}]"
    puts "held_spice_ua = [expr {$held_spice * 1e6}]"
    puts "held_error_pct = [blocks::error_pct $held_model $held_spice]"

    # AGREEMENT
    # Both sides must reach the point; where either does not, no error is printed.
    if {[dict exists $model pin_dbm]} {
        puts "pin_model_dbm = [dict get $model pin_dbm]"
        puts "vrf_model_v = [dict get $model vrf_v]"
    }
    if {[dict get $found found] ne {}} {
        puts "pin_spice_dbm = [eff::dbm [lindex [dict get $found found_result] 2]]"
        puts "vrf_spice_v = [dict get $found found]"
    }
    if {[dict exists $model pin_dbm] && [dict get $found found] ne {}} {
        puts "error_db = [agreement::error_db [dict get $model pin_dbm] [eff::dbm [lindex [dict get $found found_result] 2]]]"
    } else {
        set missing [expr {[dict exists $model pin_dbm] ? "the transistors" : ([dict get $found found] ne {} ? "the model" : "either side")}]
        puts "1.5 V into 150 kOhm is not reached by $missing, so the two sides have no common point"
    }
}
