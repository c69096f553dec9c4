# LDO line and load steps on the awake macro, trimmed, on a forced rail

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib figures.tcl]
source [file join $root bench trim.tcl]

set dir $env(SIGNOFF_DIR)
set high 1.55
set low 1.45

# TRIM CODE
set code [trim::search [file join $dir trim]]
puts "trim_code = $code"

# STEPS
# The rail falls by 0.1 V in 1 us at 300 us and comes back at 360 us. The load falls from 2 to
# 0.2 uA in 0.1 us at 500 us and comes back at 560 us. The LDO takes most of 100 us to recover
# from the rail's step up, so the load step waits for 140 us.
set deck "* ldo_step bench\n[spice::header]\n[spice::netlist]\n[macro::includes]\n"
append deck "xdut rf 0 vrect vreg rst_n pd trim0 trim1 trim2 trim3 junco_wake\n"
append deck "vheavy heavy 0 pwl(0 1 500u 1 500.1u 0 560u 0 560.1u 1)\n"
append deck "bstep vreg 0 i = (0.2u + 1.8u*v(heavy))*tanh(25*max(v(vreg),0))\n"
append deck "[macro::trim_straps $code]\n"
append deck "vrail supply 0 pwl(0 0 1u $high 300u $high 301u $low 360u $low 361u $high)\nrrail supply vrect 10\n"
append deck "vpd pd_drive 0 pwl(0 $high 20u $high 20.01u 0)\nrpd pd_drive pd 1k\n"
append deck "vrf rf 0 dc 0\n"
append deck ".save v(vreg)\n"
append deck ".control\ntran 50n 620u\n"
foreach {name from to} {settled 280u 300u early 260u 280u load_early 460u 480u load_start 480u 500u load_end 600u 620u} {
    append deck "meas tran ${name}_v avg v(vreg) from=$from to=$to\n"
}
append deck "meas tran line_min_v min v(vreg) from=300u to=360u\n"
append deck "meas tran line_max_v max v(vreg) from=360u to=500u\n"
append deck "meas tran load_max_v max v(vreg) from=500u to=560u\n"
append deck "meas tran load_min_v min v(vreg) from=560u to=620u\n"
append deck "print settled_v early_v load_early_v load_start_v load_end_v line_min_v line_max_v load_max_v load_min_v\n"
append deck ".endc\n.end\n"
set values [spice::run $dir steps $deck]

# FIGURES
figures::drift [spice::get $values early_v] [spice::get $values settled_v] 1.2e-3 "vreg before the line step"
figures::drift [spice::get $values load_early_v] [spice::get $values load_start_v] 1.2e-3 "vreg before the load step"
foreach name {settled_v line_min_v line_max_v load_max_v load_min_v load_end_v} {
    puts "$name = [spice::get $values $name]"
}
