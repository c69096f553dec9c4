* rail with a known imbalance under carrier-rate charge pulses
.param imbalance=0.2u
.param period={1/915meg}
* pulses of 40 uA for a tenth of each cycle average 4 uA, against a 4 uA sink plus the imbalance
ipump 0 rail pulse(0 40u 0 10p 10p {period/10-10p} {period})
isink rail 0 dc {4u-imbalance}
cstore rail 0 500p
.ic v(rail)=1.4
.options reltol=1e-4
.save v(rail)
.control
tran 27.3p 4u 0 27.3p uic
meas tran rail_early_v avg v(rail) from=3.890710u to=3.945355u
meas tran rail_late_v avg v(rail) from=3.945355u to=4u
print rail_early_v
print rail_late_v
.endc
.end
