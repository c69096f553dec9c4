if {[llength $argv] != 2} {
    puts stderr "usage: tclsh model/npn_copy.tcl KIT_MODELS_BJT.spice OUT.spice"
    exit 1
}
lassign $argv source target
set kit_name sky130_fd_pr__npn_05v5_W1p00L1p00
set copy_name junco_npn_dc

if {[catch {open $source} handle]} {
    puts stderr "npn_copy: cannot read $source"
    exit 1
}
set text [read $handle]
close $handle

# SUBCIRCUIT
set start [string first ".subckt  $kit_name " $text]
set end [string first ".ends $kit_name" $text]
if {$start < 0 || $end < $start} {
    puts stderr "npn_copy: no subcircuit $kit_name in $source"
    exit 1
}
set block [string range $text $start [expr {$end + [string length ".ends $kit_name"] - 1}]]

# The three junctions are drawn wells and the anode diffusion, which the schematic's estimates, the
# extraction and BSIM's drain junction already carry, so only the npn's DC current is kept.
set zeroed 0
foreach parameter {cjc cje cjs} {
    incr zeroed [regsub -line "(\\+ *$parameter = )'\[^'\]*'" $block {\10} block]
}
if {$zeroed != 3} {
    puts stderr "npn_copy: found $zeroed of the three junction capacitances in $kit_name"
    exit 1
}
set block [string map [list $kit_name $copy_name] $block]

file mkdir [file dirname $target]
set handle [open $target w]
puts $handle "* $copy_name: $kit_name from $source with cjc, cje and cjs at zero"
puts $handle "* Written by model/npn_copy.tcl; the corner parameters come from the kit's library."
puts $handle $block
close $handle
