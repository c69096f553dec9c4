* iq bench: quiescent current of the awake macro on a forced rail
.param vdd=1.5
.include top/junco_wake.spice
.include bench/load.inc

xdut rf 0 vrect vreg rst_n pd trim0 trim1 trim2 trim3 junco_wake
vload vreg load_in dc 0
xload load_in 0 load2u

* mid trim code 8
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vrect 1k

vrail supply 0 pwl(0 0 1u {vdd})
rrail supply vrect 10
vpd pd_drive 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
rpd pd_drive pd 1k
vrf rf 0 dc 0

.save i(vrail) i(vload) v(vreg)
.control
tran 20n 300u
meas tran rail_a avg i(vrail) from=280u to=300u
meas tran load_a avg i(vload) from=280u to=300u
meas tran rail_early_a avg i(vrail) from=260u to=280u
meas tran load_early_a avg i(vload) from=260u to=280u
let iq_ua = (-rail_a - load_a) * 1e6
let iq_early_ua = (-rail_early_a - load_early_a) * 1e6
print iq_ua iq_early_ua
meas tran vreg_v avg v(vreg) from=280u to=300u

* LOW RAIL
* The macro's own current at the bottom of the regulation range sets the sensitivity point.
alterparam vdd=1.4
reset
tran 20n 300u
meas tran rail_low_a avg i(vrail) from=280u to=300u
meas tran load_low_a avg i(vload) from=280u to=300u
let iq_1v4_ua = (-rail_low_a - load_low_a) * 1e6
print iq_1v4_ua
meas tran vreg_1v4_v avg v(vreg) from=280u to=300u
.endc
.end
