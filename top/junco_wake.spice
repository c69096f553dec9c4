* junco-wake top level
.subckt junco_wake rf vss vrect vreg rst_n pd trim0 trim1 trim2 trim3

* RF PATH
xmult rf vrect vss multiplier

* RAIL CONTROL
xref vrect vss vref ib_ldo ib_por ib_lim ref_ok reference
xlim vrect vss vref ib_lim ref_ok limiter

* REGULATION AND RESET
xldo vrect vss vref ib_ldo ldo_en boost rst trim0 trim1 trim2 trim3 vreg fb ldo
xpor vrect vss vreg ib_por por_en rst por_ok rst_n vreg_hi vref fb por
xctl pd por_ok ref_ok vreg_hi ldo_en por_en boost rst vrect vss wake_ctrl

* STORAGE
* MOS gate capacitors, 161 units of 3.1 pF for about 500 pF on the rail and 16 for about 50 pF on vreg.
* m is used only here, where the units share one bias and matching does not matter.
xcstore vss vrect vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 m=161
xcreg vss vreg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 m=16

* WIRE LOAD ESTIMATES
* Routing between blocks, to be replaced by the extracted values once drawn.
cw_vref vref vss 20f
cw_vreg vreg vss 30f
* fb runs about 100 um in metal2 from the LDO to the POR: 100 um x 0.14 um x 44 aF/um2 + 2 x 100 um x 40 aF/um.
cw_fb fb vss 9f
cw_rf rf vss 15f
.ends junco_wake
