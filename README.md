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

Every figure below is from the schematic netlists (no block is drawn or extracted yet), from `signoff run signoff/junco_wake.toml` as CI runs it (`make test` on 2026-12-24, 29.6 core-minutes). The worst corner is given where a row runs at several. Rows that are not met stand in `signoff/pending` with the reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| sensitivity_vreg_low | at least 1.14 V | 1.174 V | ff_hot, -10 dBm (tt 1.189 V) | met |
| sensitivity_vreg_high | at most 1.26 V | 1.204 V | ss_cold, -10 dBm | met |
| sensitivity_rail | at least 0 mV | -0.093 mV | ss_cold, -10 dBm (tt +0.026, ff_hot -0.004) | missed at ss_cold and ff_hot |
| function_typical | alive | 1, pin at -11.55 dBm | tt, -10 dBm | met |
| function | alive | 0 | ss_cold and ff_hot, -10 dBm | missed |
| sensitivity_stretch | alive | 0 | tt, -13 dBm | missed (stretch) |
| efficiency | at least 10 % | 4.9 % | tt (ss_cold 5.1 %, ff_hot no source power up to 0 dBm holds 1.5 V) | missed |
| efficiency_stretch | at least 20 % | 4.9 % | tt | missed (stretch) |
| limiter | at most 1.95 V | 1.387 V | ff_hot, 0 dBm | met, with an undershoot after the held start |
| mismatch_vreg | at most 5 % | 5.93 % | ss_cold, sample 17 of 30 (sigma 1.67 %) | missed |
| mismatch_reset | released | 1 in 30 of 30 | ss_cold | met |
| quiescent | at most 2.5 uA | 0.971 uA | tt | met |
| powerdown | at most 0.5 uA | 0.348 uA | ff_hot | met |
| wake | at most 20 us | 8.85 us | ss_cold | met |
| wake_peak (project row) | at most 1.26 V | 1.224 V | ss_cold | met |
| ldo_stability | at least 45 deg | 55.7 deg | ff_hot (tt 59.5) | met |
| limiter_stability | at least 45 deg | 60.4 deg | ff_hot (tt 65.9), from `signoff sim` | open: `signoff run` refuses the deck, which has no corner supply |
| reference_startup | released | 0 | tt and ff_hot, ramp down (ss_cold 1) | missed |
| model_agreement | at most 1.5 dB | no value | every corner | missed: the solver finds no solution for the 14 um diode |
| logic_bench, logic_reset | | not built | | open |
| flow_violations, flow_setup, flow_hold | | not built | | open |

The design notes in `doc/notes/` give the cause and fix of each failure met on the way, and `doc/stages.md` the stage-count table (`make stages`, class-C solver and tt transistors).

## Use

```
make sim     # whole macro at -10 dBm, 915 MHz, 2 uA load, typical corner
make test    # build, measurement tests, signoff run on every configuration, open items
make stages  # stage-count table, doc/stages.md
```

`make test` is what CI runs (`.ci/run` installs the packages first). The project needs these tools on the PATH: ngspice, xschem, Yosys, Icarus Verilog, Tcl, and `signoff`, the sign-off command of this machine, which runs the benches at every corner and judges each figure against the limits in `signoff/junco_wake.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematic and symbol of each leaf block |
| top/ | hand-written SPICE top level with cstore and creg |
| rtl/ | wake_ctrl in SystemVerilog |
| flow/ | Yosys mapping of wake_ctrl and its SPICE writer |
| model/ | SystemVerilog real-number model of the multiplier |
| bench/ | ngspice decks, Tcl command benches and the L-network |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of our own measurement code |
| doc/ | design review, stage-count table, design notes |
