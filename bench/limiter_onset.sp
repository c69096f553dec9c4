* junco-wake limiter onset on a slow rail ramp
.param vdd=1.5

* LIMITER
* vref and the bias come through source impedances like the reference's own, and the hold is
* released through 1 kOhm.
xdut vrect 0 vref ib_lim ref_ok limiter
vrail rail 0 1.5
rrail rail vrect 10
vvref vref_source 0 0.6
rvref vref_source vref 100k
vbias bias 0 2
rbias bias ib_lim 80meg
rrefok ref_ok vrect 1k

.control
* A sweep is the slow-ramp limit, and each point starts from the last, so the divider can't land
* on a false operating point.
dc vrail 1.5 2.3 0.5m
let supply_ua = -i(vrail)*1e6
meas dc idle_ua find supply_ua at=1.6
let clamp_ua = supply_ua - idle_ua
meas dc onset_v when clamp_ua=1 cross=1
meas dc strong_v when clamp_ua=100 cross=1
meas dc sink_v when clamp_ua=1000 cross=1
print idle_ua
.endc
.end
