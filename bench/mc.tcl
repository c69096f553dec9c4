# Mismatch sample on a forced rail: vreg after trim and reset release after power-down is lifted

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib figures.tcl]
source [file join $root bench lib step.tcl]
source [file join $root bench trim.tcl]

set dir $env(SIGNOFF_DIR)
set rail $env(SIGNOFF_VDD)
set target 1.2

# TRIM CODE
# The search runs on the nominal models at 27 C, so every sample of a corner gets the same code.
set code [trim::search [file join $dir trim]]
puts "trim_code = $code"

# SAMPLE RUN
set deck "* mc bench, sample $env(SIGNOFF_SEED)\n[spice::header]\n[spice::netlist]\n[macro::includes]\n[macro::instance]\n"
append deck "[macro::trim_straps $code]\n"
append deck "vrail supply 0 pwl(0 0 1u $rail)\nrrail supply vrect 10\n"
append deck "vpd pd_drive 0 pwl(0 $rail 20u $rail 20.01u 0)\nrpd pd_drive pd 1k\n"
append deck "vrf rf 0 dc 0\n"
append deck ".save v(vreg) v(rst_n)\n"

# Only the settled end is judged, so the step limit is the trim search's. A 50 ns limit gives
# the same vreg in the judged windows within 1 uV and takes three times as long.
append deck ".control\nset filetype=ascii\ntran 200n 400u\nwrite sample.raw\n"
append deck "meas tran vreg_v avg v(vreg) from=380u to=400u\n"
append deck "meas tran vreg_early_v avg v(vreg) from=360u to=380u\n"
append deck "meas tran vreg_min_v min v(vreg) from=380u to=400u\n"
append deck "meas tran rst_n_min_v min v(rst_n) from=380u to=400u\n"
foreach name {vreg_v vreg_early_v vreg_min_v rst_n_min_v} {
    append deck "print $name\n"
}
append deck ".endc\n.end\n"
set values [spice::run $dir sample $deck]

set vreg_v [spice::get $values vreg_v]

# A sample still moving by more than a tenth of a trim step was judged too early.
set drift [figures::drift [spice::get $values vreg_early_v] $vreg_v 1.2e-3 "vreg of sample $env(SIGNOFF_SEED)"]
puts "vreg_v = $vreg_v"
puts "vreg_drift_mv = [expr {$drift * 1000.0}]"
puts "vreg_mv = [expr {$vreg_v * 1000.0}]"
puts "vreg_error_pct = [figures::error_pct $vreg_v $target]"
puts "released = [figures::released [spice::get $values rst_n_min_v] [spice::get $values vreg_min_v]]"

# RESET WINDOW
# Lowest vreg from the first release of rst_n after pd falls to the end of the run, which the drift
# check above shows to be settled.
lassign [step::read_raw [file join $dir sample.raw]] names points
set columns [step::columns $names {time vreg rst_n}]
set window [figures::release_window [lmap point $points {lindex $point [dict get $columns time]}] \
    [lmap point $points {lindex $point [dict get $columns vreg]}] \
    [lmap point $points {lindex $point [dict get $columns rst_n]}] [expr {0.5 * $target}] 20.01e-6]
puts "released_low_v = [dict get $window low]"
