# Quiescent current of each block on a forced 1.40 V rail, as in the iq bench, from one transient

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib split.tcl]

set dir $env(SIGNOFF_DIR)
set rail 1.4

# METERED TOP LEVEL
# Every block's pins on vrect and on vreg are metered, so the POR's load on vreg counts as the
# POR's and the LDO's share is its rail current less what it delivers.
lassign [split::meter [spice::read_file [file join $root top junco_wake.spice]] {vrect vreg}] top pins

set deck "* iq_split bench\n[spice::header]\n[spice::netlist]\n$top\n.include $root/bench/load.inc\n"
append deck "[macro::instance]\n[macro::trim_straps 8]\n"
append deck "vrail supply 0 pwl(0 0 1u $rail)\nrrail supply vrect 10\n"
append deck "vpd pd_drive 0 pwl(0 $rail 20u $rail 20.01u 0)\nrpd pd_drive pd 1k\n"
append deck "vrf rf 0 dc 0\n"
set probes {}
foreach {name net} $pins {
    lappend probes "i(v.xdut.v${name}_$net)"
}
append deck ".save i(vrail) [join $probes]\n"
append deck ".control\ntran 20n 300u\n"
append deck "meas tran rail_a avg i(vrail) from=280u to=300u\n"
append deck "meas tran rail_early_a avg i(vrail) from=260u to=280u\n"
foreach {name net} $pins {
    append deck "meas tran iq_${name}_${net}_a avg i(v.xdut.v${name}_$net) from=280u to=300u\n"
    append deck "print iq_${name}_${net}_a\n"
}
append deck "print rail_a rail_early_a\n"
append deck ".endc\n.end\n"
set values [spice::run $dir split $deck]

# FIGURES
set total 0.0
dict for {name na} [split::currents $values $pins] {
    set total [expr {$total + $na}]
    puts "iq_[string range $name 1 end]_na = [format %.2f $na]"
}
puts "iq_total_na = [format %.2f $total]"

# The POR's draw from vreg is its divider and the rst_n latch, given apart from its rail current.
puts "iq_por_vreg_na = [format %.2f [expr {1e9 * [spice::get $values iq_xpor_vreg_a]}]]"
set rail_na [expr {-1e9 * [spice::get $values rail_a] - 2000.0}]
puts "iq_rail_na = [format %.2f $rail_na]"
puts "iq_drift_na = [format %.3f [expr {1e9 * abs([spice::get $values rail_a] - [spice::get $values rail_early_a])}]]"
