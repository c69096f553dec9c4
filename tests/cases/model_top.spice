* top level with one block, two storage devices and two wire loads
.subckt junco_wake rf vss vrect vreg rst_n pd trim0 trim1 trim2 trim3
xmult rf vrect vss multiplier
xcstore vss vrect vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1
+ ad=5.8 as=5.8 pd=40.6 ps=40.6 m=161
cw_vref vref vss 20f
cw_rf rf vss 15f
.ends junco_wake
