* ldo_loop bench: LDO loop gain at 0.2 uA and 2 uA loads, with the reference as bias
.param vdd=1.5

* RAIL AND BIAS
vrail vrect 0 {vdd}
xref vrect 0 vref_out ib_ldo ib_por ib_lim ref_ok reference
xpor_bias ib_por ib_por 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlim_bias ib_lim ib_lim 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vref vref_out 0 20f

* INJECTION
* The loop is opened at no internal node. A series source at the vref gate gives the closed-loop
* ratio H = v(fb)/v(inj), and the loop gain follows as T = H/(1-H). The two inputs differ only by
* the load mirror pole, near 100 times the unity-gain frequency.
vinj vref_out inj dc 0 ac 1
vtap inj vref dc 0

* LDO AT MID CODE
xl vrect 0 vref ib_ldo en boost rst trim0 trim1 trim2 trim3 vreg fb ldo
ren vrect en 1k
rboost boost 0 1k
rrst rst 0 1k
rrst_high rst vrect 1e12
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vrect 1k

* VREG CAPACITOR AND LOAD
xcreg 0 vreg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 m=16
cw_vreg vreg 0 30f
iload vreg 0 dc 0.2u

.save v(fb) v(inj) v(vreg)
.control
set units=degrees
let pm_list = vector(2)
let gm_list = vector(2)
let ugf_list = vector(2)
let failed = 0
let pm_reset_list = vector(2)
let index = 0

* The loop runs awake and then with rst high, which raises the tail and adds the bleed on vreg.
* The held state's margins are printed apart from pm_deg.
foreach held 0 1
if $held = 1
  alter rrst r=1e12
  alter rrst_high r=1k
end
foreach load 0.2u 2u
  alter iload dc=$load
  ac dec 100 10 100meg

  * LOOP GAIN
  let ratio = v(fb)/v(inj)
  let loop = ratio/(1-ratio)
  let loop_db = db(loop)
  let loop_phase = cph(loop)

  * CROSSINGS
  * A failed meas keeps the old value, so each result is reset first and checked after.
  let ugf_hz = -1
  let phase_ugf = 1
  let f180_hz = -1
  let gain_f180 = 1
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf find loop_phase at=ugf_hz

  * A loop whose phase stays above -180 degrees beyond the unity-gain frequency has no gain
  * margin to find, so the margin at the sweep's end stands in for it as a lower bound.
  let beyond = loop_phase + 1000 * (real(frequency) lt ugf_hz)
  if ugf_hz > 0 and vecmin(beyond) > -180
    let last = length(loop_db) - 1
    let gain_f180 = loop_db[last]
    let f180_hz = real(frequency[last])
    echo ldo_loop phase above -180 degrees to the sweep end at load $load
  else
    meas ac f180_hz when loop_phase=-180 fall=1
    meas ac gain_f180 find loop_db at=f180_hz
  end
  if index < 2 and (ugf_hz < 0 or f180_hz < 0 or phase_ugf > 0 or gain_f180 > 0)
    echo ldo_loop crossing not found at load $load
    let failed = failed + 1
  end
  if index >= 2 and ugf_hz < 0
    echo ldo_loop no unity gain with rst high at load $load
    let failed = failed + 1
  end
  if index < 2
    let pm_list[index] = 180 + phase_ugf
    let gm_list[index] = -gain_f180
    let ugf_list[index] = ugf_hz/1000
  else
    let pm_reset_list[index - 2] = 180 + phase_ugf
  end
  let index = index + 1
end
end

* FIGURES
if failed > 0
  echo ldo_loop no figures printed
else
  let pm_deg = vecmin(pm_list)
  let gm_db = vecmin(gm_list)
  let ugf_khz = vecmax(ugf_list)
  let pm_light_deg = pm_list[0]
  let pm_heavy_deg = pm_list[1]
  let ugf_light_khz = ugf_list[0]
  let ugf_heavy_khz = ugf_list[1]
  let pm_reset_light_deg = pm_reset_list[0]
  let pm_reset_heavy_deg = pm_reset_list[1]
  print pm_deg gm_db ugf_khz pm_light_deg pm_heavy_deg ugf_light_khz ugf_heavy_khz
  print pm_reset_light_deg pm_reset_heavy_deg
end
.endc
.end
