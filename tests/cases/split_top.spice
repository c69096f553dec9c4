* two-block top level for the iq split
.subckt junco_wake rf vss vrect vreg rst_n pd trim0 trim1 trim2 trim3
xldo vrect vss vref ib trim0 trim1 trim2 trim3 vreg ldo
xpor vrect vss vreg ib por
cw_vreg vreg vss 30f
.ends junco_wake
