* junco-wake rail limit on a strong carrier
.param vdd=1.5
.param prf_dbm=0
.param freq=915e6
.include top/junco_wake.spice
.include bench/lnet.inc
.option reltol=1e-4

* CARRIER
* Open-circuit amplitude of a 50 ohm source with prf_dbm available.
vcarrier carrier 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, {prf_dbm}/10))} {freq})
rsource carrier source 50
xnet source rf 0 lnet

* MACRO
* Powered down and unloaded, trim at mid code 8.
xdut rf 0 vrect vreg rst_n pd trim0 trim1 trim2 trim3 junco_wake
rpd pd vrect 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vrect 1k

* SETTLED START
* The operating point is taken with the rail held at 1.95 V, which is released 10 ns in.
* A run that starts at 1.40 V can't reach 1.95 V in 4 us, so it would pass with no limiter at all.
vhold hold 0 1.95
vrelease release 0 pwl(0 1 10n 1 11n 0)
shold hold vrect release 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13

.save v(vrect)
.control
let step = 1/(915e6*40)
let window = 4u - 100/915e6
tran $&step 4u 0 $&step
meas tran rail_max_v max v(vrect) from=$&window to=4u
meas tran rail_peak_v max v(vrect) from=20n to=4u
meas tran rail_start_v find v(vrect) at=20n
.endc
.end
