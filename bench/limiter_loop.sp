* junco-wake limiter loop gain

* Each case holds two copies of the reference, the limiter and cstore. The first is the closed loop.
* The second has both OTA inputs (divider tap and vref) held at AC ground by 1 F, which opens the
* loop through the tap and the weaker one through the line sensitivity of vref.
* With the rail fed by a current source, Blackman's formula gives T = Z(open)/Z(closed) - 1.
* The DC feed is 2 V over 2 V/I in series with 1 PH, which is open at AC. A pure current source is
* avoided because its operating point can land on a false res_xhigh_po solution at several volts.

.param vdd=1.5
.param ilow=10u imid=100u ihigh=1m

* FEEDS
vfeed feed 0 3.8
rfeed1 feed f1 {2/ilow}
rfeedo1 feed fo1 {2/ilow}
rfeed2 feed f2 {2/imid}
rfeedo2 feed fo2 {2/imid}
rfeed3 feed f3 {2/ihigh}
rfeedo3 feed fo3 {2/ihigh}
lfeed1 f1 rail1 1e15
lfeedo1 fo1 open1 1e15
lfeed2 f2 rail2 1e15
lfeedo2 fo2 open2 1e15
lfeed3 f3 rail3 1e15
lfeedo3 fo3 open3 1e15
iac1 0 rail1 dc 0 ac 1
iaco1 0 open1 dc 0 ac 1
iac2 0 rail2 dc 0 ac 1
iaco2 0 open2 dc 0 ac 1
iac3 0 rail3 dc 0 ac 1
iaco3 0 open3 dc 0 ac 1

* RAIL UNDER TEST
.subckt limiter_rail rail vss tap_break
xcs vss rail vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 m=161
xref rail vss vref ib_ldo ib_por ib_lim ref_ok reference
xlim rail vss vref ib_lim ref_ok limiter
xdl ib_ldo ib_ldo vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp ib_por ib_por vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends limiter_rail

xclosed1 rail1 0 nc1 limiter_rail
xopen1 open1 0 nco1 limiter_rail
xclosed2 rail2 0 nc2 limiter_rail
xopen2 open2 0 nco2 limiter_rail
xclosed3 rail3 0 nc3 limiter_rail
xopen3 open3 0 nco3 limiter_rail
cbreak1 xopen1.xlim.tap 0 1
cref1 xopen1.vref 0 1
cbreak2 xopen2.xlim.tap 0 1
cref2 xopen2.vref 0 1
cbreak3 xopen3.xlim.tap 0 1
cref3 xopen3.vref 0 1

.control
op
print v(rail1) v(rail2) v(rail3) i(lfeed1) i(lfeed2) i(lfeed3) v(xclosed1.vref) v(xclosed3.xlim.out)
ac dec 40 0.01 1g

* PHASE MARGIN
let pm_deg = 1000
let failed = 0
foreach case 1 2 3
  let t = v(open$case)/v(rail$case) - 1
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  let ugf = -1
  let phase = 0
  if tmag[0] le 1
    echo "error: loop gain below 1 at the lowest frequency, case $case"
    let failed = 1
  end
  if abs(tph[0]) ge 90
    echo "error: loop gain not positive at the lowest frequency, case $case"
    let failed = 1
  end
  meas ac ugf when tmag=1 fall=1
  if ugf le 0
    echo "error: no unity crossing, case $case"
    let failed = 1
  else
    meas ac phase find tph at=ugf
    let margin = 180 + phase
    echo "pm_case{$case}_deg = $&margin"
    let ugf_khz = ugf/1000
    echo "ugf_case{$case}_khz = $&ugf_khz"
    if margin lt pm_deg
      let pm_deg = margin
    end
  end
end
if failed eq 0
  echo "pm_deg = $&pm_deg"
end
* END PHASE MARGIN
.endc
.end
