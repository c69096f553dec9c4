<!-- doc/datasheet.md is generated from doc/datasheet.in by doc/datasheet.tcl (make datasheet); edit the .in file. -->
# junco-wake datasheet

junco-wake is the RF power front end of a passive UHF RFID tag, a hard macro in SKY130 at transistor level. It takes the 866 to 953 MHz carrier from the antenna's matching network and gives the tag a regulated 1.2 V supply with a power-on reset.

- A twelve-stage Dickson multiplier of diode-connected nfet_01v8_lvt (W/L 9/0.35 um, two fingers, each in its own p-well over deep n-well with the body on the cathode, 20 um coupling and 30 um holding MIM capacitors) rectifies the carrier into the rail vrect. Each stage's first deep n-well sits on its own hold node and the second on the hold node below, so the vertical npn under each diode returns its collector current forward instead of taking it from the rail.
- A shunt limiter compares a res_xhigh_po divider of the rail with the reference and drives an NMOS clamp, so the rail stays below 1.95 V in a strong field.
- A self-biased beta-multiplier reference with start-up gives the bias currents and a 0.6 V reference, and tells the logic when it has started (ref_ok).
- An LDO with a two-stage Miller amplifier and a pfet_01v8 pass device regulates vreg at 1.2 V, with a 4-bit static trim on its divider and a boost that charges creg on wake.
- A POR comparator with hysteresis watches vreg, a power-good comparator holds reset until the LDO's feedback is near vref, and wake_ctrl (synthesised sky130_fd_sc_hd logic in the rail's domain) sequences power-down, boost and reset.

About 500 pF of MOS capacitance stores charge on the rail (cstore) and 50 pF holds vreg (creg), both inside the macro.

```
rf ──► multiplier ──► vrect ──┬── limiter ◄──────────── ref_ok
                              ├── reference ──► vref, ib_ldo, ib_por, ib_lim, ref_ok
                              ├── ldo ────────► vreg ──► por ──► por_ok, vreg_hi, rst_n
                              └── wake_ctrl ◄── pd, por_ok, ref_ok, vreg_hi
                                     └──► ldo_en, por_en, boost, rst
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | input | carrier from the matching network, referred to vss |
| vss | ground | RF return and substrate |
| vrect | output | rectified rail, 1.40 to 1.65 V in regulation, held below 1.95 V by the limiter |
| vreg | output | 1.2 V after trim, for a 2 uA load |
| rst_n | output | low while vreg is not good, the reference has not started or pd is high |
| pd | input | power-down, active high, in the vrect domain |
| trim0 to trim3 | input | static LDO trim code, one code a process corner, in steps near 1 % |

## Operating conditions

| Condition | Value |
|---|---|
| Carrier | 866 to 953 MHz, designed at 915 MHz |
| Source | 50 Ohm through a lumped L-network outside the core (shunt 4.29 pF, series 44.5 nH with a Q of 30), designed at tt for 2.5 uA into 1.40 V on the extracted cell with a capacitance-free copy of the npn, and held |
| Available power | -10 dBm for the sensitivity rows, up to 0 dBm for the limiter |
| Rail in regulation | 1.40 to 1.65 V |
| Load on vreg | 2 uA (0.2 uA for the light-load stability case) |
| Temperature | 0 to 70 C |
| Corners | tt at 27 C, ss_cold (ss, res and cap high) at 0 C, ff_hot (ff, res and cap low) at 70 C |

The trim code is chosen at each process corner at 27 C and held across temperature, supply and mismatch. Power-down turns off the LDO's pass device and driver and the POR comparator, and holds reset, while the reference and the limiter stay live. The LDO's amplifier is held near its operating point through a power-down, so a short one does not restart it from the rail.

## Results

The table holds every row of the sign-off configurations with its lowest, typical and highest figure over the corners (the mismatch rows over their 30 samples at ss_cold, whose typical figure is the mean). It was generated from signoff run of every configuration in .ci/run on a clean clone of b3b79f1 on 2026-12-25 (76 minutes on 8 cores, 276.3 core-minutes). A row measured at one corner only gives the same figure in every column, or none as typical where that corner is not tt.

The source says what was simulated. On the macro the multiplier and the limiter are their extracted layouts, with the p-well junctions that Magic cannot see added from the kit's law, and the reference, LDO, POR and control logic are schematics with estimated junction and wire capacitances. The model rows compare the real-number model with transistor runs at the same corner. Rows marked missed stand in `signoff/pending` with their reason and best figure.

| Row | Condition | Limit | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| sensitivity_vreg_low | VREG lowest, -10 dBm, 2 uA load | at least 1.14 | 1.162 | 1.183 | 1.206 | V | schematic, multiplier and limiter extracted | met |
| sensitivity_vreg_high | VREG highest, -10 dBm, 2 uA load | at most 1.26 | 1.162 | 1.183 | 1.206 | V | schematic, multiplier and limiter extracted | met |
| sensitivity_rail | rail mean, last 50 cycles less the 50 before, -10 dBm | at least 0 | -0.236 | -0.236 | -0.232 | mV | schematic, multiplier and limiter extracted | missed |
| function_typical | whole macro alive at -10 dBm (VREG in window, rail held, reset released), typical | at least 1 | 0 | 0 | 0 |  | schematic, multiplier and limiter extracted | missed |
| function | whole macro alive at -10 dBm (VREG in window, rail held, reset released) | at least 1 | 0 | 0 | 0 |  | schematic, multiplier and limiter extracted | missed |
| sensitivity_stretch | whole macro alive at -13 dBm, typical | at least 1 | 0 | 0 | 0 |  | schematic, multiplier and limiter extracted | missed (stretch) |
| efficiency | multiplier efficiency at 1.5 V into 150 kohm | at least 10 | - | - | - | % | extracted, multiplier alone | no value |
| efficiency_stretch | multiplier efficiency at 1.5 V into 150 kohm, typical | at least 20 | - | - | - | % | extracted, multiplier alone | no value |
| limiter | rail highest at 0 dBm, macro powered down and unloaded | at most 1.95 | - | - | - | V | schematic, multiplier and limiter extracted | no value |
| mismatch_vreg | VREG error after trim, 1.40 V rail, 2 uA load, 30 samples | at most 5 | 0.2582 | 1.309 | 2.605 | % | schematic, multiplier and limiter extracted | met |
| mismatch_reset | reset released, 1.40 V rail, 2 uA load, 30 samples | at least 1 | 1 | 1 | 1 |  | schematic, multiplier and limiter extracted | met |
| quiescent | quiescent current from a 1.5 V rail, limiter and reference included | at most 2.5 | 0.311 | 0.311 | 0.311 | uA | schematic, multiplier and limiter extracted | met |
| powerdown | power-down current from a 1.65 V rail, limiter and reference included | at most 0.5 | 0.1642 | 0.1912 | 0.2579 | uA | schematic, multiplier and limiter extracted | met |
| wake | reset release after power-down is lifted, 1.5 V rail | at most 20 | 12.94 | 14.66 | 16.81 | us | schematic, multiplier and limiter extracted | met |
| ldo_stability | LDO loop phase margin, worst over 0.2 uA and 2 uA loads | at least 45 | 56.21 | 64.71 | 68.59 | deg | schematic, multiplier and limiter extracted | met |
| limiter_stability | limiter loop phase margin, worst over 10 uA to 1 mA of clamp current | at least 45 | 62.43 | 66.44 | 69.37 | deg | schematic, multiplier and limiter extracted | met |
| reference_startup | reference starts and reset releases after rail ramps of 1 us and 100 us | at least 1 | 0 | 1 | 1 |  | schematic, multiplier and limiter extracted | missed |
| model_agreement | model input power against extracted transistors, 1.5 V into 150 kohm | at most 1.5 | - | - | - | dB | model against the extracted multiplier | no value |
| logic_bench | self-checking logic bench around the model, failed checks | at most 0 | 0 | 0 | 0 |  | model, its multiplier fitted on the extracted cell with the capacitance-free npn, with RTL and gate netlist | met |
| logic_reset | outputs unknown after reset | at most 0 | 0 | 0 | 0 |  | RTL and gate netlist | met |
| flow_violations | routing and DRC violations of the control logic | at most 0 | 0 | 0 | 0 |  | routed gate netlist | met |
| flow_setup | worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.13 | 9.13 | 9.13 | ns | routed gate netlist | met |
| flow_hold | worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.33 | 0.33 | 0.33 | ns | routed gate netlist | met |
| strong_field | whole macro alive at 0 dBm with the 2 uA load once settled: vreg in its window, the rail within 1.40 to 1.95 V, reset released | at least 1 | 0 | 0 | 1 |  | schematic, multiplier and limiter extracted | missed |
| wake_peak | highest vreg on wake and after a 1 us power-down pulse with creg charged, 1.5 V rail | at most 1.26 | 1.229 | 1.255 | 1.297 | V | schematic, multiplier and limiter extracted | missed |
| wake_reset_once | assertions of rst_n after its first release, on wake and after a 1 us power-down pulse with creg charged, 1.5 V rail | at most 0 | 0 | 0 | 0 |  | schematic, multiplier and limiter extracted | met |
| mismatch_sigma | sigma of VREG after trim over the mismatch samples, 1.40 V rail, 2 uA load | at most 13.2 | 7.985 | - | 7.985 | mV | schematic, multiplier and limiter extracted | met |
| limiter_overshoot | rail highest while an empty cstore is charged from 5 uA, macro awake and loaded | at most 1.95 | 1.829 | 1.896 | 1.914 | V | schematic, multiplier and limiter extracted | met |
| limiter_recovery | rail lowest after a feed of 100 uA into the clamp drops to a weak one (2.02 V behind 41 kOhm), macro awake and loaded | at least 1.4 | 1.54 | 1.565 | 1.579 | V | schematic, multiplier and limiter extracted | met |
| quiescent_low | quiescent current from a 1.40 V rail, limiter and reference included, 2 uA load excluded | at most 0.25 | 0.2755 | 0.3075 | 0.373 | uA | schematic, multiplier and limiter extracted | missed |
| ldo_line_low | vreg lowest after the rail steps from 1.55 to 1.45 V in 1 us, trimmed, 2 uA load | at least 1.14 | 1.062 | 1.083 | 1.105 | V | schematic, multiplier and limiter extracted | missed |
| ldo_line_high | vreg highest after the rail steps back from 1.45 to 1.55 V in 1 us, trimmed, 2 uA load | at most 1.26 | 1.301 | 1.312 | 1.324 | V | schematic, multiplier and limiter extracted | missed |
| ldo_load_high | vreg highest after the load falls from 2 to 0.2 uA in 0.1 us, trimmed, 1.55 V rail | at most 1.26 | 1.275 | 1.296 | 1.316 | V | schematic, multiplier and limiter extracted | missed |
| ldo_load_low | vreg lowest after the load rises from 0.2 to 2 uA in 0.1 us, trimmed, 1.55 V rail | at least 1.14 | 1.084 | 1.1 | 1.115 | V | schematic, multiplier and limiter extracted | missed |
| reset_in_window | lowest vreg from the first release of rst_n to the end of the run, on wake and after a 1 us power-down pulse with creg charged, 1.5 V rail | at least 1.14 | 1.158 | 1.183 | 1.207 | V | schematic, multiplier and limiter extracted | met |
| reset_in_window_mismatch | lowest vreg from the first release of rst_n to the end of the run, 1.40 V rail, 2 uA load, 30 samples | at least 1.14 | 1.193 | 1.207 | 1.222 | V | schematic, multiplier and limiter extracted | met |
| model_wake | model wake time against the transistors', difference over the transistors' time, 1.5 V rail | at most 20 | 0.05494 | 2.333 | 14.71 | % | model against the schematic | met |
| model_release | vreg at the POR's release during the wake, model against transistors, 1.5 V rail | at most 30 | 3.384 | 3.384 | 21.1 | mV | model against the schematic | met |
| model_assert | vreg at the POR's assert after the supply is cut, model against transistors, 1.5 V rail | at most 30 | 5.711 | 10.09 | 15.62 | mV | model against the schematic | met |
| model_held | model rail current at -10 dBm into a held 1.40 V against the extracted multiplier, difference over the transistors' current | at most 20 | 100.1 | 100.8 | 101.2 | % | model against the extracted multiplier | missed |
| held_rail | current into a rail held at 1.40 V, -10 dBm through the held L-network | at least 2.5 | 2.173 | 2.674 | 2.674 | uA | extracted, multiplier alone | missed |
| onset | rail at 1 uA of clamp current, limiter alone on a slow ramp with vref at 0.6 V | at least 1.65, at most 1.95 | 1.805 | 1.805 | 1.805 | V | extracted, limiter alone | met |
| clamp_sink | rail at 1 mA of clamp current, limiter alone on a slow ramp with vref at 0.6 V | at most 1.95 | 1.818 | 1.819 | 1.823 | V | extracted, limiter alone | met |

ldo_stability is measured with rst low. With rst high, as during every wake and power-up until reset is released, the loop at a 0.2 uA load has a negative phase margin at every corner, and vreg rings while held in that state.

## Sensitivity

On the views that signoff simulates the macro is not alive at -10 dBm at any corner. Those views carry the kit's vertical npn under every diode, and the kit's model brings junction capacitances that the extracted wells and the diodes' drain junctions already carry, about 20 fF more on every pump node. Behind the network designed for the drawn cell the pin then takes 6 to 7 dB less. signoff takes only kit devices into a view, so the copy of the npn without its capacitances runs on a hand view of the extracted cell outside signoff. On that view the multiplier alone gives 2.660, 2.245 and 2.352 uA into a held 1.40 V at -10 dBm at tt, ss_cold and ff_hot, against the 2.5 uA that the macro draws (`tclsh bench/lnet.tcl hand CORNER`, extracted, 2026-12-24, doc/attempts/sensitivity-5.md). That is a margin of +0.23, -0.31 and -0.27 dB.

The search of doc/sensitivity.md (`make sensitivity`, 2026-12-24 08:30 UTC) was made on the design before the npn and the deep n-well tie (-10.25, -9.75 and -9.25 dBm at tt, ss_cold and ff_hot) and has not been made again. The power sweep below covers the same powers on the views with the kit's npn.

## Field range

The settled rail and vreg of the awake macro with its 2 uA load against available power, from `make power-sweep` (doc/power_sweep.md, which names the run of each row; extracted multiplier and limiter with the kit's npn, schematic reference, LDO and POR). Open points were not alive.

![Rail and vreg against available power](field_range.png)

## Efficiency

The multiplier gives no efficiency figure at 1.5 V into 150 kOhm at any corner, because the drawn cell cannot deliver 10 uA at 1.5 V at any power up to +4 dBm. The row is out of reach and recorded as such, with three attempts in doc/attempts/efficiency-1.md to -3.md. The best figures recorded are 7.20 % at tt, 7.08 % at ss_cold and 5.16 % at ff_hot, from a twelve-stage cell with 40 um diodes and 32 um capacitors (schematic, `signoff sim signoff/junco_wake.toml eff` on a copy with that cell, 2026-12-24, doc/attempts/efficiency-2.md), which loses the -10 dBm point.

The ceiling comes from the body on the cathode. Each diode's forward drop is near 0.55 V against a useful stage step of 62 mV, and the reversed diode's drain to p-well junction is forward biased by the stage step on top of the node amplitude, so it takes a growing share of the input power as the amplitude grows, most of all at ff_hot (note 'Multiplier: drain junction of the reversed diode').

## Model against transistors

The model solves the class-C conduction equations from each corner's diode fit (the paper on power extraction circuits, section 2) and describes wake-up and reset timing, with every parameter from block simulations at the same corner (doc/model.md). The agreement row at 1.5 V into 150 kOhm has no figure, because neither the model nor the extracted cell reaches that point on the drive that they share (a sine at the pin from 1 Ohm with the rail held at 1.5 V). On the drive that the macro sees, -10 dBm through the held network into a 1.40 V rail, the model's rail current is compared with the extracted cell in the row model_held.

![Stage count, model against transistors](stages.png)

## Wake-up

After power-down is lifted, wake_ctrl enables the LDO with its boost, ends the boost when vreg passes the POR's upper level and releases reset once the POR decides. The wake bench forces the rail to 1.5 V through 10 Ohm and times the later of a wake from a long power-down and one from a 1 us pulse with creg charged.

With fast nfets at 70 C and the resistors and capacitors both at their high corner, a case outside the corners above, reset is released 22.6 us after power-down is lifted on a 1.5 V rail (schematic, `signoff sim signoff/crossings/bias.toml wake --corner ff_hot_passives_high --at vdd=1.5`, 2026-12-25), past the 20 us of row wake.

Start-up is shown on rail ramps of 1 us and 100 us. On slower ramps at 70 C with fast nfets the start-up pulse ends before the core runs, and the core then starts on leakage alone, so reset is released on the order of a millisecond after the rail is up.

![Wake on a forced rail at tt](wake.png)

![Wake on the carrier at -10 dBm at tt](wake_field.png)

## Area

| Block | Area | Source |
|---|---|---|
| multiplier | 28390 um2 (411 x 69 um) | drawn, signoff's figure in the run above |
| limiter | 44011 um2 | drawn, signoff's figure in the run above |
| wake_ctrl | 3600 um2 (60 x 60 um die) | routed by the stock OpenROAD flow in the run above |
| cstore and creg | 70800 um2 of gate (177 MOS capacitors of 20 x 20 um) | top level, not drawn |
| reference, LDO and POR | not drawn | |

The macro has not been drawn as a whole. The blocks listed with an area add up to 146800 um2, which is a lower bound for the macro before the reference, LDO, POR, spacing and wiring.

![Multiplier layout](multiplier_layout.png)

![Limiter layout](limiter_layout.png)
