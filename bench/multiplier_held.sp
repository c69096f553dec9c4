* multiplier alone into a held rail at -10 dBm
.param prf_dbm=-10
.param rail=1.4
.include bench/lnet.inc

* CARRIER
* Open-circuit amplitude of a 50 ohm source with prf_dbm available, through the fixed L-network.
vcarrier carrier 0 sin(0 {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))} 915meg)
rsource carrier source 50
xnet source rf 0 lnet

* MULTIPLIER
xdut rf vrect 0 multiplier
vsense held vrect dc 0
vrail held_in 0 dc {rail}
rrail held_in held 1

.save i(vsense)
.option reltol=1e-4
.control
let period = 1/915e6
let step = period/40
let stop = 3u
tran $&step $&stop 0 $&step
* The rail current settles as the holding capacitors take their stage voltages. Its mean over
* the last 100 cycles is judged, and the 100 cycles before show that it has settled.
let early_from = stop - 200*period
let late_from = stop - 100*period
meas tran early_a avg i(vsense) from=$&early_from to=$&late_from
meas tran late_a avg i(vsense) from=$&late_from to=$&stop
let held_ua = -late_a*1e6
let drift_na = (early_a - late_a)*1e9
echo "held_ua = $&held_ua"
echo "drift_na = $&drift_na"
.endc
.end
