# LVS_GDS and LVS_DIR are set by flow/orfs.tcl.
gds read $::env(LVS_GDS)
load wake_ctrl
select top cell
extract path $::env(LVS_DIR)
extract all
ext2spice lvs
ext2spice -p $::env(LVS_DIR) -o [file join $::env(LVS_DIR) wake_ctrl.ext.spice]
quit -noprompt
