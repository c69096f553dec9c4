* junco-wake limiter on a rising rail and after a strong field
.param vdd=1.5
.include top/junco_wake.spice
.include bench/load.inc

* Two copies of the macro, awake and loaded with 2 uA, trim at mid code 8.
.subckt awake_macro vrect vreg rst_n vss
xdut rf vss vrect vreg rst_n pd trim0 trim1 trim2 trim3 junco_wake
xload vreg vss load2u
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vrect 1k
rpd pd vss 1k
rrf rf vss 50
.ends awake_macro

* RISING RAIL
* Case 1 charges an empty cstore from 5 uA, so the clamp meets a slow rail from its hold.
icharge 0 vrect1 dc 5u
x1 vrect1 vreg1 rst_n1 0 awake_macro

* STRONG FEED TO A WEAK ONE
* Case 2 feeds the rail from 3.0 V behind 12 kOhm, which puts about 100 uA in the clamp, and at
* 100 us drops the feed to 2.02 V behind 41 kOhm, a few microamps above the onset (the first cut's
* multiplier at 0 dBm). The Miller capacitor drags the clamp gate down with the rail, so the rail
* dips until the OTA has pulled the gate off.
vstrong strong 0 pwl(0 0 1u 3.0)
rstrong strong fed 12k
sstrong fed vrect2 release 0 feedswitch
vrelease release 0 pwl(0 1 100u 1 100.01u 0)
.model feedswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13
vfeed feed 0 2.02
rfeed feed vrect2 41k
x2 vrect2 vreg2 rst_n2 0 awake_macro

.save v(vrect1) v(vrect2) v(vreg2) v(rst_n2)
.control
* Every node starts at zero, as in the field.
tran 50n 500u uic

* OVERSHOOT
meas tran rail_peak_v max v(vrect1)
meas tran rail_end_v find v(vrect1) at=500u

* RECOVERY
meas tran strong_v find v(vrect2) at=99u
meas tran vreg_strong_v find v(vreg2) at=99u
meas tran rail_min_v min v(vrect2) from=100u to=500u
meas tran vreg_min_v min v(vreg2) from=100u to=500u
meas tran rst_n_min_v min v(rst_n2) from=100u to=500u
meas tran rail_400_v find v(vrect2) at=400u
meas tran rail_500_v find v(vrect2) at=500u
let recovery_mv_per_us = (rail_500_v - rail_400_v)*1000/100
print recovery_mv_per_us
.endc
.end
