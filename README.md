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

Every figure below is from the schematic netlists (no block is drawn or extracted yet), from `signoff run signoff/junco_wake.toml` as CI runs it (`make test`, RUN_DATE). The worst corner is given where a row runs at several. Rows that are not met stand in `signoff/pending` with the reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
RESULT_ROWS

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
