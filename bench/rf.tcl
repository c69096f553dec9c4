# Whole macro on the carrier from a settled start: vreg window, rail trend, reset and pin power

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib figures.tcl]
source [file join $root bench trim.tcl]

set dir $env(SIGNOFF_DIR)
set prf_dbm [expr {[info exists env(SIGNOFF_PRF_DBM)] ? $env(SIGNOFF_PRF_DBM) : -10}]
set frequency [expr {[info exists env(SIGNOFF_FRF_MHZ)] ? $env(SIGNOFF_FRF_MHZ) * 1e6 : 915e6}]
set rail_start 1.40
set carrier_time 4e-6
set release 2.5e-6
set cycles 100

# TRIM CODE
set code [trim::search [file join $dir trim]]
puts "trim_code = $code"

# SETTLED START
# The rail is held at 1.40 V with the carrier off while the regulator, reference and reset settle.
set circuit [join [list [spice::header] [spice::netlist] [macro::includes] [macro::instance] \
    [macro::trim_straps $code] "vpd pd_drive 0 dc 0" "rpd pd_drive pd 1k"] \n]
set settle_deck "* rf bench, settling with the rail held\n$circuit\n[macro::carrier $prf_dbm 1 $frequency]\n"
append settle_deck "vforce force 0 pwl(0 0 1u $rail_start)\nrforce force vrect 10\n"
set state [macro::settle $dir settle $settle_deck 150e-6]
foreach node {vreg vrect rst_n} {
    if {![dict exists $state $node]} {
        error "settled state has no $node"
    }
}
puts "settled_vreg_v = [dict get $state vreg]"

# CARRIER RUN
# The rail stays held at 1.40 V through 10 Ohm for the first 2.5 us of carrier, then it is left
# to the multiplier and the load. The multiplier starts from the even split of the held rail,
# which the carrier-off state does not give, and its settling is read from the held current.
set period [expr {1.0 / $frequency}]
set step [expr {$period / 40.0}]
set stop $carrier_time
set windows [figures::carrier_windows $period $cycles $release $stop]
set deck "* rf bench, carrier at $prf_dbm dBm and [expr {$frequency / 1e6}] MHz\n$circuit\n[macro::carrier $prf_dbm 0 $frequency]\n"
append deck [macro::initial_conditions $state {vrect vreg rst_n} xdut.xmult.*] \n
append deck [macro::even_split [macro::stages [spice::netlist]] $rail_start] \n
append deck "vhold held 0 dc $rail_start\nshold held vrect release 0 hold_switch\n"
append deck "vrelease release 0 pwl(0 1 $release 1 [expr {$release + 100e-12}] 0)\n"
append deck ".model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12\n"
append deck ".options reltol=1e-4\n"
append deck ".save v(vreg) v(vrect) v(rst_n) v(pin_w) i(vhold)\n"
append deck ".control\n"
append deck "tran $step $stop 0 $step uic\n"
dict with windows {
    append deck "meas tran held_early_a avg i(vhold) from=$held_start to=$held_middle\n"
    append deck "meas tran held_late_a avg i(vhold) from=$held_middle to=$release\n"
    append deck "meas tran vreg_min_v min v(vreg) from=$window_start to=$stop\n"
    append deck "meas tran vreg_max_v max v(vreg) from=$window_start to=$stop\n"
    append deck "meas tran rail_early_v avg v(vrect) from=$window_start to=$window_middle\n"
    append deck "meas tran rail_late_v avg v(vrect) from=$window_middle to=$stop\n"
    append deck "meas tran rst_n_min_v min v(rst_n) from=$window_start to=$stop\n"
    append deck "meas tran pin_w avg v(pin_w) from=$window_start to=$stop\n"
}
set measures {held_early_a held_late_a vreg_min_v vreg_max_v rail_early_v rail_late_v rst_n_min_v pin_w}
foreach name $measures {
    append deck "print $name\n"
}
append deck ".endc\n.end\n"
set values [spice::run $dir carrier $deck]

# FIGURES
foreach name $measures {
    set $name [spice::get $values $name]
}
set rail_rise_mv [figures::rail_rise_mv $rail_early_v $rail_late_v]
set settled [figures::settled $held_early_a $held_late_a]
puts "rail_balance_ua = [figures::microamps $held_late_a]"
puts "rail_balance_early_ua = [figures::microamps $held_early_a]"
puts "settled = $settled"
puts "vreg_min_v = $vreg_min_v"
puts "vreg_max_v = $vreg_max_v"
puts "rail_v = $rail_late_v"
puts "rail_rise_mv = $rail_rise_mv"
puts "rst_n_min_v = $rst_n_min_v"
puts "pin_dbm = [figures::dbm $pin_w]"
puts "alive = [expr {$settled ? [figures::alive $vreg_min_v $vreg_max_v $rail_rise_mv $rst_n_min_v] : 0}]"
