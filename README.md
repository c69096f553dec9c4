# junco-wake

junco-wake is the RF power front end of a passive UHF RFID tag, built as a SKY130 hard macro at transistor level. A twelve-stage Dickson multiplier rectifies the 866 to 953 MHz carrier into a rail (vrect), a shunt limiter holds that rail below 1.95 V, a beta-multiplier reference gives the bias currents and a 0.6 V reference, an LDO regulates a trimmed 1.2 V supply (vreg), and a power-on reset tells the tag's logic when vreg can be used. Every block runs from vrect, so the control logic keeps working when vreg is gone.

```
rf ──► multiplier ──► vrect ──┬── limiter ◄──────────── ref_ok
                              ├── reference ──► vref, ib_ldo, ib_por, ib_lim, ref_ok
                              ├── ldo ────────► vreg ──► por ──► por_ok, vreg_hi, rst_n
                              └── wake_ctrl ◄── pd, por_ok, ref_ok, vreg_hi
                                     └──► ldo_en, por_en, boost, rst
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the operating conditions, every row with its lowest, typical and highest figure and its source, the sensitivity at each corner, the efficiency's ceiling, the areas and the main curves.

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

Each figure below is from `signoff run` as CI runs it (`.ci/run` on a clean clone of b3b79f1, 2026-12-25: 76 minutes on 8 cores, 276.3 core-minutes, over the budget of 30 minutes and 150 core-minutes, see `ci_budget` in `signoff/pending`). Later commits changed only documents, the pending list, the plot's caption code and, without a change of result, the clamp bench's line helper (measurement tests green). The macro's rows simulate the multiplier and the limiter as drawn and extracted, with the kit's npn under every diode, and the reference, LDO, POR and control logic as schematics. The worst corner is given where a row runs at several. Rows that are not met stand in `signoff/pending` with the reason. The datasheet gives each row's lowest, typical and highest figure.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| sensitivity_vreg_low | at least 1.14 V | 1.162 V | ff_hot, -10 dBm | met |
| sensitivity_vreg_high | at most 1.26 V | 1.206 V | ss_cold, -10 dBm | met |
| sensitivity_rail | at least 0 mV | -0.236 mV | tt and ff_hot, -10 dBm (ss_cold -0.232 mV) | missed at every corner |
| function_typical, function | alive | 0 | every corner, -10 dBm | missed |
| sensitivity_stretch | alive | 0 | tt, -13 dBm | missed (stretch) |
| efficiency | at least 10 % | no value | every corner | missed, out of reach (doc/attempts/) |
| limiter | at most 1.95 V | 1.778 V at tt | ss_cold and ff_hot give no settled value | not measured at two corners |
| strong_field (project row) | alive | 0 | tt not settled (1.731 V); ss_cold 1.489 V and ff_hot 1.635 V alive | missed at tt |
| limiter_overshoot (project row) | at most 1.95 V | 1.914 V | ss_cold | met |
| limiter_recovery (project row) | at least 1.40 V | 1.540 V | ff_hot | met |
| mismatch_vreg | at most 5 % | 2.61 % | ss_cold, sample 22 of 30 | met |
| mismatch_sigma (project row) | at most 13.2 mV | 7.99 mV | ss_cold, 30 samples | met |
| mismatch_reset | released | 30 of 30 | ss_cold | met |
| quiescent | at most 2.5 uA | 0.311 uA | tt | met |
| quiescent_low (project row) | at most 0.25 uA | 0.373 uA | ff_hot (tt 0.307, ss_cold 0.275 uA) | missed |
| powerdown | at most 0.5 uA | 0.258 uA | ff_hot | met |
| wake | at most 20 us | 16.81 us | ss_cold | met; missed at the crossed corner ff, 70 C with high passives (22.64 us, wake_crossing) |
| wake_peak (project row) | at most 1.26 V | 1.297 V | ss_cold | missed at ss_cold |
| wake_reset_once (project row) | 0 | 0 | every corner | met |
| reset_in_window (project row) | at least 1.14 V | 1.158 V | ff_hot | met |
| reset_in_window_mismatch (project row) | at least 1.14 V | 1.193 V | ss_cold, 30 samples | met |
| ldo_line_low, ldo_line_high (project rows) | 1.14 to 1.26 V | 1.062 V, 1.324 V | ff_hot, ss_cold | missed |
| ldo_load_high, ldo_load_low (project rows) | 1.14 to 1.26 V | 1.316 V, 1.084 V | ss_cold, ff_hot | missed |
| ldo_stability | at least 45 deg | 56.2 deg | ff_hot | met with rst low; with rst high at 0.2 uA the margin is negative at every corner (ldo_held_margin) |
| limiter_stability | at least 45 deg | 62.4 deg | ff_hot | met |
| reference_startup | released | 0 | ff_hot | missed at ff_hot |
| model_agreement | at most 1.5 dB | no value | every corner (doc/model.md) | missed |
| model_held (project row) | at most 20 % | 101.2 % | ff_hot, both sides near zero | missed |
| model_wake (project row) | at most 20 % | 14.7 % | ss_cold | met |
| model_release (project row) | at most 30 mV | 21.1 mV | ss_cold | met |
| model_assert (project row) | at most 30 mV | 15.6 mV | ss_cold | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | tt, RTL and gate netlist | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 9.13 ns, 0.33 ns | slow and fast corners, 5 % derate | met |

The kit's npn brings junction capacitances that the extraction and BSIM already carry, and signoff takes only kit devices into a view, so the macro's rows at -10 dBm run on a view about 20 fF a pump node heavier than the drawn cell. On a hand view with a capacitance-free copy of the npn the multiplier gives 2.660, 2.245 and 2.352 uA into a held 1.40 V at -10 dBm at tt, ss_cold and ff_hot, against 2.5 uA (doc/attempts/sensitivity-5.md).

The drawn blocks have configurations of their own, each DRC clean, LVS matched and extracted under signoff:

| Block | Area | Row | Figure | Status |
|---|---|---|---|---|
| multiplier (signoff/multiplier.toml) | 28390 um2 | held_rail, at least 2.5 uA into a held 1.40 V at -10 dBm, view without the npn | 2.674 uA tt, 2.263 uA ss_cold, 2.173 uA ff_hot | missed at ss_cold and ff_hot |
| limiter (signoff/limiter.toml) | 72147 um2 | onset; clamp_sink, 1 mA of clamp current at or below 1.95 V | 1.805 V; 1.823 V worst | met, SIGNOFF PASS |

Planted faults: the limiter's configuration catches the clamp's drain left open (clamp_sink), the OTA input on the wrong joint of its divider (onset) and its well tie on vss (LVS). The macro's configuration catches boost no longer ended by vreg_hi (logic bench). Four cases stand as listed misses in the macro's configuration: the two limiter faults and the coupling capacitors at a quarter of their area, whose rows miss without the fault too, and the LDO's boost at a quarter of its width, on which the model's characterisation stops.

The design notes in `doc/notes/` give the cause and fix of each failure met on the way. `doc/multiplier.md` describes the cell and its choice, `doc/stages.md` the stage-count table, `doc/quiescent.md` the macro's own current per block and the LDO's steps, `doc/power_sweep.md` the settled rail against available power, `doc/sensitivity.md` the lowest live power at each corner on the design before the npn, `doc/model.md` the model, `doc/logic.md` the logic bench and flow, `doc/recorded_runs.md` the band edges, carrier gap, field wake and 0 dBm step (before the npn), `doc/crossings.md` the crossed corners and `doc/limiter_step.md` the field step at 0 dBm before the layout.

## Use

```
make sim     # whole macro at -10 dBm, 915 MHz, 2 uA load, typical corner
make test    # build, measurement tests, signoff run on every configuration, open items
make stages  # stage-count table, doc/stages.md
make lnet    # L-network from the extracted multiplier, bench/lnet.inc
make sensitivity  # lowest live source power at each corner, doc/sensitivity.md (13 RF runs, over an hour)
make layout  # multiplier and limiter layouts, the extracted multiplier and its hand view with the capacitance-free npn
make power-sweep  # settled rail and vreg from -12 to +10 dBm at every corner, doc/power_sweep.md (not part of CI)
make flow    # wake_ctrl through the stock OpenROAD flow
make band-edges carrier-gap field-wake field-step  # recorded runs, doc/recorded_runs.md
make plots   # PNGs in doc/ (needs python3-matplotlib, not part of CI)
make datasheet  # doc/datasheet.md from doc/datasheet.in and the tables of the last make test
```

`make test` is what CI runs (`.ci/run` installs the packages first). The project needs these tools on the PATH: ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with the stock flow at $FLOW_HOME, Python 3, Tcl, and `signoff`, the sign-off command of this machine, which runs the benches at every corner and judges each figure against the limits in `signoff/junco_wake.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematic and symbol of each leaf block |
| top/ | hand-written SPICE top level with cstore and creg |
| layout/ | Magic scripts of the multiplier and the limiter, the extracted multiplier's well junctions, the layout picture |
| faults/ | planted faults, each a patch that a [[fault]] entry applies to a copy |
| rtl/ | wake_ctrl in SystemVerilog |
| flow/ | Yosys mapping of wake_ctrl, its SPICE writer and the OpenROAD flow script |
| model/ | SystemVerilog real-number model of junco-wake, block characterisation, diode fit and stage-count scripts |
| bench/ | ngspice decks, Tcl command benches and the L-network |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of our own measurement code |
| doc/ | design review, stage-count table, design notes |
