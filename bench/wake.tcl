# Wake-up from a settled power-down, and a short power-down pulse with vreg still up

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib figures.tcl]
source [file join $root bench lib step.tcl]
source [file join $root bench trim.tcl]
source [file join $root model blocks.tcl]

set dir $env(SIGNOFF_DIR)
set rail $env(SIGNOFF_VDD)
set settle_time 150e-6
set edge 10e-9
set pd_fall 2e-6
set pulse_width 1e-6
# After a release during the LDO's climb at ss_cold, vreg comes down from its overshoot at about
# 1 mV/us on the 10 nA tail, and 60 us did not leave it settled.
set stop 80e-6
set loss 2e-6
set loss_stop 130e-6

# TRIM CODE
set code [trim::search [file join $dir trim]]
puts "trim_code = $code"

set circuit [join [list [spice::header] [spice::netlist] [macro::includes] [macro::instance] \
    [macro::trim_straps $code] "rpd pd_drive pd 1k" "vrf rf 0 dc 0"] \n]

# SETTLED STATES
set deck "* wake bench, settling in power-down\n$circuit\nvrail supply 0 pwl(0 0 1u $rail)\nrrail supply vrect 10\nvpd pd_drive 0 dc $rail\n"
set asleep [macro::settle $dir asleep $deck $settle_time]

set deck "* wake bench, settling awake\n$circuit\nvrail supply 0 pwl(0 0 1u $rail)\nrrail supply vrect 10\nvpd pd_drive 0 dc 0\n"
set awake [macro::settle $dir awake $deck $settle_time]
if {abs([dict get $awake vreg] - 1.2) > 0.06} {
    error "awake state did not regulate: vreg [dict get $awake vreg] V"
}

# One transient from a settled state, timed from the last falling edge of pd. Returns the last
# release after that edge, the number of times reset is asserted again after its first release,
# the peak and final vreg, vreg at the last release and the lowest vreg from the first release on.
# vreg must have settled within 5 mV over the last 10 us for the lowest to count.
proc wake_run {name state pd_source fall} {
    global circuit dir rail stop
    set release_level [expr {0.5 * 1.2}]
    set deck "* wake bench, $name\n$circuit\nvrail supply 0 dc $rail\nrrail supply vrect 10\n$pd_source\n"
    append deck [macro::initial_conditions $state] \n
    append deck ".save v(vreg) v(rst_n) v(pd) v(xdut.boost)\n"
    append deck ".control\nset filetype=ascii\ntran 10n $stop 0 10n uic\nwrite $name.raw\n"
    append deck "meas tran release_vreg_v find v(vreg) when v(rst_n)=$release_level rise=last\n"
    append deck "meas tran vreg_peak_v max v(vreg) from=$fall to=$stop\n"
    append deck "meas tran vreg_end_v avg v(vreg) from=[expr {$stop - 5e-6}] to=$stop\n"
    append deck "meas tran vreg_early_v avg v(vreg) from=[expr {$stop - 10e-6}] to=[expr {$stop - 5e-6}]\n"
    append deck "meas tran rst_n_end_v min v(rst_n) from=[expr {$stop - 5e-6}] to=$stop\n"
    append deck "print release_vreg_v vreg_peak_v vreg_end_v vreg_early_v rst_n_end_v\n.endc\n.end\n"
    set values [spice::run $dir $name $deck]

    lassign [step::read_raw [file join $dir $name.raw]] names points
    set columns [step::columns $names {time rst_n vreg}]
    set times [lmap point $points {lindex $point [dict get $columns time]}]
    set levels [lmap point $points {lindex $point [dict get $columns rst_n]}]
    set vreg [lmap point $points {lindex $point [dict get $columns vreg]}]
    set edges [figures::reset_edges $times $levels $release_level $fall]
    if {[dict get $edges first] < 0} {
        error "$name: rst_n was never released after pd fell"
    }
    if {[spice::get $values rst_n_end_v] < $release_level} {
        error "$name: rst_n low again at the end of the run"
    }
    figures::drift [spice::get $values vreg_early_v] [spice::get $values vreg_end_v] 5e-3 "$name: vreg"
    set window [figures::release_window $times $vreg $levels $release_level $fall]
    return [list [expr {([dict get $edges last] - $fall) * 1e6}] [dict get $edges asserts] \
        [spice::get $values vreg_peak_v] [spice::get $values vreg_end_v] [spice::get $values release_vreg_v] \
        [dict get $window low]]
}

# WAKE FROM POWER-DOWN
set fall_end [expr {$pd_fall + $edge}]
set source "vpd pd_drive 0 pwl(0 $rail $pd_fall $rail $fall_end 0)"
lassign [wake_run wake $asleep $source $fall_end] long_us asserts_wake peak_wake end_wake release_vreg low_wake

# SHORT POWER-DOWN PULSE
# vreg starts at 1.2 V and is still near 1.15 V when pd falls, so boost stays off through vreg_hi
# and the LDO restarts from its held amplifier output.
set rise_end [expr {$pd_fall + $edge}]
set pulse_fall [expr {$rise_end + $pulse_width}]
set pulse_end [expr {$pulse_fall + $edge}]
set source "vpd pd_drive 0 pwl(0 0 $pd_fall 0 $rise_end $rail $pulse_fall $rail $pulse_end 0)"
lassign [wake_run pulse $awake $source $pulse_end] pulse_us asserts_pulse peak_pulse end_pulse pulse_vreg low_pulse

# LOSS OF FIELD
# The supply is cut from a settled awake state, so that cstore alone carries the macro and its
# load. rst_n is read falling through 0.3 V as in the startup bench.
set deck "* wake bench, loss of field\n$circuit\nvrail supply 0 dc $rail\nrrail supply fed 10\n"
append deck "sloss fed vrect cut 0 loss_switch\nvcut cut 0 pwl(0 1 $loss 1 [expr {$loss + $edge}] 0)\n"
append deck ".model loss_switch sw vt=0.5 vh=0 ron=1 roff=1e12\nvpd pd_drive 0 dc 0\n"
append deck [macro::initial_conditions $awake] \n
append deck ".save v(vreg) v(rst_n) v(vrect)\n.control\ntran 20n $loss_stop 0 20n uic\n"
append deck "meas tran assert_vreg_v find v(vreg) when v(rst_n)=0.3 fall=1 from=$loss\n"
append deck "meas tran assert_rail_v find v(vrect) when v(rst_n)=0.3 fall=1 from=$loss\n"
append deck "print assert_vreg_v assert_rail_v\n.endc\n.end\n"
set values [spice::run $dir loss $deck]
set assert_vreg [spice::get $values assert_vreg_v]

# MODEL
# The model of every block at this corner and trim code, with wake_ctrl, through the same cases
# on a rail held at the bench's level.
if {[catch {
    set params [blocks::characterise [file join $dir model] $code]
    set image [file join $dir model wake.vvp]
    exec iverilog -g2012 -o $image [file join $root model multiplier.sv] [file join $root model junco_wake.sv] \
        [file join $root model wake_tb.sv] [file join $root rtl wake_ctrl.sv]
} message]} {
    puts stderr "model failed: $message"
    exit 1
}

# A model that never releases reset is a result, not a failed run: the transistors' figures
# still print and the model's rows have no value.
set model {}
if {[catch {exec vvp -n $image +params=$params +rail_v=$rail} output]} {
    if {![regexp {rst_n was never released after the (wake|pulse)} $output reason]} {
        puts stderr "model failed: $output"
        exit 1
    }
    puts "model_released = 0"
    puts stderr "model: $reason"
} else {
    set model [spice::figures $output]
    foreach key {wake_us release_vreg_v pulse_release_us assert_vreg_v} {
        if {[catch {spice::get $model $key} message]} {
            puts stderr "model failed: $message"
            exit 1
        }
    }
}

# FIGURES
# wake_us is the later release of the two cases, and reasserts counts every assertion of reset
# after a first release. released_low_v is the lowest vreg from the first release to the end of
# either case.
puts "wake_long_us = $long_us"
puts "wake_us = [expr {max($long_us, $pulse_us)}]"
puts "reasserts = [expr {$asserts_wake + $asserts_pulse}]"
puts "vreg_peak_wake_v = $peak_wake"
puts "vreg_end_wake_v = $end_wake"
puts "pulse_release_us = $pulse_us"
puts "vreg_peak_pulse_v = $peak_pulse"
puts "vreg_end_pulse_v = $end_pulse"
puts "vreg_peak_v = [expr {max($peak_wake, $peak_pulse)}]"
puts "release_vreg_v = $release_vreg"
puts "pulse_release_vreg_v = $pulse_vreg"
puts "released_low_wake_v = $low_wake"
puts "released_low_pulse_v = $low_pulse"
puts "released_low_v = [expr {min($low_wake, $low_pulse)}]"
puts "assert_vreg_v = $assert_vreg"
puts "assert_rail_v = [spice::get $values assert_rail_v]"
if {$model ne {}} {
    dict for {key value} $model { puts "model_$key = $value" }
    puts "wake_error_pct = [blocks::error_pct [dict get $model wake_us] $long_us]"
    puts "pulse_error_pct = [blocks::error_pct [dict get $model pulse_release_us] $pulse_us]"
    puts "release_error_mv = [blocks::error_mv [dict get $model release_vreg_v] $release_vreg]"
    puts "assert_error_mv = [blocks::error_mv [dict get $model assert_vreg_v] $assert_vreg]"
}
