* pd bench: power-down current on a forced rail
.param vdd=1.65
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
rpd vrect pd 1k
vrf rf 0 dc 0

* vreg decays through the load for tens of microseconds before the current is judged
.save i(vrail) i(vload) v(vreg)
.control
tran 50n 300u
meas tran rail_a avg i(vrail) from=260u to=300u
meas tran load_a avg i(vload) from=260u to=300u
let ipd = (-rail_a - load_a) * 1e6
let ipd_ua = ipd
print ipd_ua
meas tran vreg_v avg v(vreg) from=260u to=300u
.endc
.end
