# junco-wake

junco-wake is the RF power front end of a passive UHF RFID tag, built as a SKY130 hard macro at transistor level. A twelve-stage Dickson multiplier rectifies the 866 to 953 MHz carrier into a rail (vrect), a shunt limiter holds that rail below 1.95 V, a beta-multiplier reference gives the bias currents and a 0.6 V reference, an LDO regulates a trimmed 1.2 V supply (vreg), and a power-on reset tells the tag's logic when vreg can be used. Every block runs from vrect, so the control logic keeps working when vreg is gone.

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
| vrect | output | rectified rail, about 1.40 V at the sensitivity point, held below 1.95 V by the limiter |
| vreg | output | 1.2 V after trim, 2 uA load |
| rst_n | output | low while vreg is not good, the reference has not started, or pd is high |
| pd | input | power-down, active high, in the vrect domain |
| trim[3:0] | input | static LDO trim code, 1 % steps |

## Results

Each figure below is from `signoff run` as CI runs it (`.ci/run` on a clean clone, 2026-12-24: 21 minutes on 8 cores, 141.2 core-minutes). The macro's rows simulate the multiplier and the limiter as drawn and extracted, with the reference, LDO, POR and control logic as schematics. The worst corner is given where a row runs at several. Rows that are not met stand in `signoff/pending` with the reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| sensitivity_vreg_low | at least 1.14 V | 1.166 V | ff_hot, -10 dBm (tt 1.185 V) | met |
| sensitivity_vreg_high | at most 1.26 V | 1.204 V | ss_cold, -10 dBm | met |
| sensitivity_rail | at least 0 mV | -0.033 mV | ff_hot, -10 dBm, held balance -0.347 uA (tt +0.021 mV and +0.209 uA, ss_cold -0.019 mV and -0.207 uA) | missed at ss_cold and ff_hot |
| function_typical | alive | 1, pin at -12.55 dBm | tt, -10 dBm | met |
| function | alive | 0 | ss_cold and ff_hot, -10 dBm | missed |
| sensitivity_stretch | alive | 0 | tt, -13 dBm | missed (stretch) |
| efficiency | at least 10 % | no value | every corner: 1.5 V into 150 kOhm is never reached | missed, out of reach (doc/attempts/) |
| efficiency_stretch | at least 20 % | no value | tt | missed (stretch) |
| limiter | at most 1.95 V | 1.837 V | ss_cold, 0 dBm, rail still falling by 10 mV/us | met, the bench's feed is open |
| limiter_overshoot (project row) | at most 1.95 V | 1.942 V | ss_cold | met |
| limiter_recovery (project row) | at least 1.40 V | 1.535 V | ff_hot | met |
| mismatch_vreg | at most 5 % | 2.54 % | ss_cold, sample 30 of 30 | met |
| mismatch_sigma (project row) | at most 13.2 mV | 8.85 mV | ss_cold, 30 samples | met |
| mismatch_reset | released | 30 of 30 | ss_cold | met |
| quiescent | at most 2.5 uA | 0.486 uA | tt | met |
| powerdown | at most 0.5 uA | 0.296 uA | ff_hot | met |
| wake | at most 20 us | 6.56 us | ss_cold | met |
| wake_peak (project row) | at most 1.26 V | 1.215 V | ss_cold | met |
| ldo_stability | at least 45 deg | 56.0 deg | ff_hot | met |
| limiter_stability | at least 45 deg | 67.9 deg | ff_hot | met |
| reference_startup | released | 1 | every corner, with a field loss that asserts reset at vreg 1.04 V or more | met |
| model_agreement | at most 1.5 dB | no value | every corner | missed, the model does not read the extracted multiplier yet |
| logic_bench, logic_reset | | not built | | open |
| flow_violations, flow_setup, flow_hold | | not built | | open |

The drawn blocks have configurations of their own, each DRC clean, LVS matched and extracted under signoff:

| Block | Area | Row | Figure | Status |
|---|---|---|---|---|
| multiplier (signoff/multiplier.toml) | 28390 um2 | held_rail, at least 2.5 uA into a held 1.40 V at -10 dBm | 2.596 uA tt, 2.130 uA ss_cold, 2.195 uA ff_hot | missed at ss_cold and ff_hot |
| limiter (signoff/limiter.toml) | 44011 um2 | onset of the limiter alone | 1.803 V | met, SIGNOFF PASS |

Two planted faults are caught: an OTA input on the wrong joint of the limiter's divider fails the limiter row, and the limiter's well tie on vss fails its LVS. A third, the clamp's drain left open, is not caught by the limiter row and stands as a listed miss.

The design notes in `doc/notes/` give the cause and fix of each failure met on the way. `doc/multiplier.md` describes the cell and its choice, `doc/stages.md` the stage-count table, `doc/sensitivity.md` the lowest live power at each corner (schematic, before the layout), `doc/crossings.md` the crossed corners and `doc/limiter_step.md` the field step at 0 dBm.

## Use

```
make sim     # whole macro at -10 dBm, 915 MHz, 2 uA load, typical corner
make test    # build, measurement tests, signoff run on every configuration, open items
make stages  # stage-count table, doc/stages.md
make lnet    # L-network from the extracted multiplier, bench/lnet.inc
make sensitivity  # lowest live source power at each corner, doc/sensitivity.md (13 RF runs, over an hour)
make layout  # multiplier and limiter layouts and the extracted multiplier
```

`make test` is what CI runs (`.ci/run` installs the packages first). The project needs these tools on the PATH: ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, Tcl, and `signoff`, the sign-off command of this machine, which runs the benches at every corner and judges each figure against the limits in `signoff/junco_wake.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematic and symbol of each leaf block |
| top/ | hand-written SPICE top level with cstore and creg |
| layout/ | Magic scripts of the multiplier and the limiter, the extracted multiplier's well junctions, the layout picture |
| faults/ | planted faults, each a patch that a [[fault]] entry applies to a copy |
| rtl/ | wake_ctrl in SystemVerilog |
| flow/ | Yosys mapping of wake_ctrl and its SPICE writer |
| model/ | SystemVerilog real-number model of the multiplier, diode fit and stage-count scripts |
| bench/ | ngspice decks, Tcl command benches and the L-network |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of our own measurement code |
| doc/ | design review, stage-count table, design notes |
