* junco-wake reference start-up and reset release
.param vdd=1.5
.include top/junco_wake.spice
.include bench/load.inc

* Three copies of the macro, awake and loaded with 2 uA, trim at mid code 8.
* Cases 1 and 2 ramp the rail through 10 ohm in 1 us and 100 us and ramp it down again.
* Case 3 charges an empty cstore from 5 uA, so the limiter sees the rail rise with no reference.
* Case 4 loses the field at 100 us, and cstore alone carries the macro and its load from then on.
.subckt startup_macro vrect vreg rst_n vss
xdut rf vss vrect vreg rst_n pd trim0 trim1 trim2 trim3 junco_wake
xload vreg vss load2u
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vrect 1k
rpd pd vss 1k
rrf rf vss 50
.ends startup_macro

* RAILS
vfast fast 0 pwl(0 0 1u {vdd} 100u {vdd} 120u 0)
rfast fast vrect1 10
vslow slow 0 pwl(0 0 100u {vdd} 220u {vdd} 240u 0)
rslow slow vrect2 10
icharge 0 vrect3 dc 5u
vfeed feed 0 pwl(0 0 1u {vdd})
rfeed feed fed 10
sfeed fed vrect4 field 0 field_switch
vfield field 0 pwl(0 1 100u 1 100.01u 0)
.model field_switch sw vt=0.5 vh=0 ron=1 roff=1e12

x1 vrect1 vreg1 rst_n1 0 startup_macro
x2 vrect2 vreg2 rst_n2 0 startup_macro
x3 vrect3 vreg3 rst_n3 0 startup_macro
x4 vrect4 vreg4 rst_n4 0 startup_macro

* CORE CURRENT
* The core current is the voltage on R1 over R1, whose value at this corner is read from a copy.
vsense sense 0 1
xrsense sense 0 0 sky130_fd_pr__res_high_po W=0.35 L=3600

.save v(vrect1) v(vrect2) v(vrect3) v(vrect4) v(vreg1) v(vreg2) v(vreg3) v(vreg4)
.save v(rst_n1) v(rst_n2) v(rst_n3) v(rst_n4)
.save v(x1.xdut.xref.ns) i(vsense)
.control
* Every node starts at zero. An operating point would find cstore of case 3 already charged to
* about 1 V, and can leave the POR's hysteresis on its balance point.
* Gear integration, because the trapezoidal rule rings from one step to the next on the control
* logic once the rail is below 0.6 V, and that ringing lifts rst_n for single points.
option method=gear
tran 200n 400u uic

* RELEASE AND EARLY RELEASE
let released = 1
foreach case 1 2 3 4
  let high = (v(rst_n$case) gt 0.3) * (v(rst_n$case) gt 0.5*v(vreg$case))
  let early = high * (v(vreg$case) lt 0.93)
  meas tran early_max$case max early
  if early_max$case gt 0
    echo "case $case: rst_n high while vreg is below 0.93 V"
    let released = 0
  end
end
meas tran rst1 find v(rst_n1) at=95u
meas tran reg1 find v(vreg1) at=95u
meas tran rst2 find v(rst_n2) at=215u
meas tran reg2 find v(vreg2) at=215u
meas tran rst3 find v(rst_n3) at=395u
meas tran reg3 find v(vreg3) at=395u
meas tran rst4 find v(rst_n4) at=95u
meas tran reg4 find v(vreg4) at=95u
foreach case 1 2 3 4
  if rst$case lt 0.8*reg$case
    echo "case $case: rst_n not released"
    let released = 0
  end
end
echo "released = $&released"

* RELEASE WINDOW
* Lowest vreg while rst_n is released on the power-ups of cases 1 and 2, before their rails ramp
* down. vref is still settling when the POR decides, so the release can come early. A point where
* rst_n is low counts 10 V high.
let window1 = v(vreg1) + 10 * (v(rst_n1) lt 0.5*v(vreg1))
let window2 = v(vreg2) + 10 * (v(rst_n2) lt 0.5*v(vreg2))
meas tran released_low1 min window1 from=1u to=100u
meas tran released_low2 min window2 from=100u to=220u
let released_low_v = released_low1
if released_low2 < released_low1
  let released_low_v = released_low2
end
echo "released_low_v = $&released_low_v"

meas tran ns_v avg v(x1.xdut.xref.ns) from=80u to=95u
meas tran sense_a avg i(vsense) from=80u to=95u
let iref_na = -ns_v*sense_a*1e9
echo "iref_na = $&iref_na"
meas tran rail3_v find v(vrect3) at=395u
meas tran field_reset_vreg_v find v(vreg4) when v(rst_n4)=0.3 fall=1 from=100u
.endc
.end
