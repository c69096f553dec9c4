* junco-wake limiter onset on a slow rail ramp
.param vdd=1.5

* LIMITER
* vref comes through a source impedance like the reference's own, and the hold is released
* through 1 kOhm. ib_lim is fed from the rail as the reference's pfet stack feeds it in the macro
* (9.9 nA at tt on a 1.8 V rail), not from a fixed source through a resistor.
xdut vrect 0 vref ib_lim ref_ok limiter
vrail rail 0 1.5
rrail rail vrect 10
vvref vref_source 0 0.6
rvref vref_source vref 100k
ibias vrect ib_lim 10n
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
