* held rail with a known imbalance under carrier-rate charge pulses
.param imbalance=0.2u
.param period={1/915meg}
* pulses of 40 uA for a tenth of each cycle average 4 uA, against a 4 uA sink plus the imbalance
ipump 0 rail pulse(0 40u 0 10p 10p {period/10-10p} {period})
isink rail 0 dc {4u-imbalance}
cstore rail 0 500p
vhold held 0 dc 1.4
rhold held rail 10
.ic v(rail)=1.4
.options reltol=1e-4
.save i(vhold)
.control
tran 27.3p 2.5u 0 27.3p uic
meas tran held_early_a avg i(vhold) from=2.281421u to=2.390710u
meas tran held_late_a avg i(vhold) from=2.390710u to=2.5u
print held_early_a
print held_late_a
.endc
.end
