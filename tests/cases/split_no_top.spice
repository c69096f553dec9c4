* a block, not the top level
.subckt ldo vrect vss vreg
xpass vrect vreg vss pass
.ends ldo
