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
* At 0 dBm the multiplier alone is close to 2.02 V behind 41 kOhm (5.5 uA into a held 1.80 V at tt,
* 3.0 uA at 1.90 V), so the limiter holds the rail with a few microamps in the clamp. The operating
* point puts the limiter at that level with a feed of the same kind, which the clamp can't pull
* down and which leaves the rail near 2 V if the clamp is missing. The feed is cut as the carrier
* starts.
vfeed feed 0 2.02
rfeed feed fed 41k
sfeed fed vrect release 0 feedswitch
vrelease release 0 pwl(0 1 1n 1 1.1n 0)
.model feedswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13
* The operating point is steered to the rail's own level: unsteered, it can land on a false solution
* with the rail below ground (seen at ff_hot).
.nodeset v(vrect)=1.8

.save v(vrect) i(vfeed)
.control
op
let feed_ua = -i(vfeed)*1e6
let rail_op_v = v(vrect)
print feed_ua rail_op_v
set rail_op = "$&rail_op_v"
let step = 1/(915e6*40)
tran $&step 4u 0 $&step

* JUDGED WINDOW
* A false operating point leaves the judged figure unprinted, so the row fails.
let period = 1/915e6
let stop = 4u
let window = stop - 100*period
if $rail_op gt 1
  meas tran rail_max_v max v(vrect) from=$&window to=$&stop
else
  echo "error: the operating point put the rail at $rail_op V"
end
meas tran rail_min_v min v(vrect) from=$&window to=$&stop

* SETTLING
* Means of the judged window and of 100 cycles ending 1 us and 2 us earlier.
let early_start = window - 1u
let early_stop = stop - 1u
let earlier_start = window - 2u
let earlier_stop = stop - 2u
meas tran rail_window_v avg v(vrect) from=$&window to=$&stop
meas tran rail_early_v avg v(vrect) from=$&early_start to=$&early_stop
meas tran rail_earlier_v avg v(vrect) from=$&earlier_start to=$&earlier_stop
let rail_trend_mv_per_us = (rail_window_v - rail_early_v)*1000
let rail_trend_before_mv_per_us = (rail_early_v - rail_earlier_v)*1000
print rail_trend_mv_per_us rail_trend_before_mv_per_us
meas tran rail_peak_v max v(vrect) from=10n to=$&stop
.endc
.end
