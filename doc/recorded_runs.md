# Recorded runs

These runs put the whole macro on transistors outside CI: the extracted multiplier and limiter, the schematic reference, LDO and POR, and the synthesised wake_ctrl, with the 2 uA load, cstore and creg, and the carrier from a 50 Ohm source through the L-network held at its 915 MHz design (bench/lnet.inc). Each picks its own trim code as the rf bench does. Every ngspice run stays under 10 minutes, with carrier segments of at most 4 us at a step of 1/40 of a period and reltol 1e-4. The model of junco-wake was not available for any of them, so none is on the model.

The band edges use the rf bench itself. The other runs use bench/field.tcl (configuration signoff/runs/field.toml), which runs a record in segments. Carrier segments last whole microseconds, so each ends on a whole carrier cycle and on a point of the 10 ns output grid. The next segment starts from every node voltage of the macro and the network and from the coil current. Window means come from running integrals that the deck keeps at the simulator's own step, over 183 cycles (exactly 200 ns) so the carrier ripple drops out of them. A segmented run can be taken up again from its raw files with SIGNOFF_RESUME.

We start the gap and the wake as the rf bench does. The rail is held at 1.40 V with the carrier off for 150 us, then held through 10 Ohm for the first 2.5 us of carrier while the multiplier starts from the even split of the rail, and then released. The held current over 183 cycles moved by less than 20 nA between the two windows before the release in every one of these runs, so each starts settled.

| Make target | Command for one corner | Runs |
|---|---|---|
| `make band-edges` | `signoff sim signoff/junco_wake.toml rf -j 1 --corner C --at prf_dbm=-10 --at frf_mhz=866,953` | two rf runs |
| `make carrier-gap` | `signoff sim signoff/runs/field.toml carrier_gap -j 1 --corner C` | 4 us carrier, 13 us gap, 4 us carrier |
| `make field-wake` | `signoff sim signoff/runs/field.toml field_wake -j 1 --corner C` | 4 + 3 + 3 us of carrier |
| `make field-step` | `signoff sim signoff/runs/field.toml field_step -j 1 --corner C` | four segments of 3 us |
| `make wake-waveform` | `signoff sim signoff/junco_wake.toml wake -j 1 --corner tt` | the wake bench, for its waveform |

RUN_CORNERS (default tt) lists the corners, EDGE_DBM sets the edges' power, and FIELD_AT with FIELD_NAME passes a setting such as `--at=rail_v=1.5` to a field run. Each run's folder is build/runs/TARGET-CORNER.

## Band edges

At -10 dBm the macro is not alive at either band edge at any corner run (extracted, 2026-12-24). The rf bench judges the last 100 cycles, as at 915 MHz.

| Corner | Carrier | Pin power (dBm) | Held rail balance (uA) | Rail trend (mV) | vreg (V) | Alive |
|---|---|---|---|---|---|---|
| tt | 866 MHz | -14.06 | -0.436 | -0.045 | 1.184 | no |
| tt | 953 MHz | -14.49 | -0.605 | -0.056 | 1.184 | no |
| ss_cold | 866 MHz | -14.36 | -0.516 | -0.054 | 1.204 | no |
| ss_cold | 953 MHz | -17.45 | -1.421 | -0.135 | 1.203 | no |
| ff_hot | 866 MHz | -13.60 | -0.852 | -0.090 | 1.166 | no |
| ff_hot | 953 MHz | -12.70 | -0.601 | -0.056 | 1.166 | no |

At -9 dBm (`make band-edges EDGE_DBM=-9`, tt, 2026-12-24) both edges are alive.

| Corner | Carrier | Pin power (dBm) | Held rail balance (uA) | Rail trend (mV) | vreg (V) | Alive |
|---|---|---|---|---|---|---|
| tt | 866 MHz | -11.79 | +0.616 | +0.064 | 1.185 | yes |
| tt | 953 MHz | -12.45 | +0.260 | +0.026 | 1.185 | yes |

Between -10 and -9 dBm the held balance crosses zero near -9.6 dBm at 866 MHz and near -9.3 dBm at 953 MHz, by linear interpolation of the two runs at each frequency (not a search).

For comparison the same bench at 915 MHz gives +0.209 uA at tt, -0.207 uA at ss_cold and -0.347 uA at ff_hot (doc/sensitivity.md). The held network's loaded Q is near 11, so 5 % off its centre costs 1.5 to 1.9 dB of pin power at tt. At ss_cold the pin's larger capacitance moves its resonance down, so at 866 MHz the pin gets only 0.3 dB less than at tt while at 953 MHz it gets 3.0 dB less. At ff_hot the resonance moves up, and 953 MHz gives the pin more power than at tt, but the reversed junctions there take more of the current (note 'Multiplier: -10 dBm at the outer corners'). Note 'Multiplier: band edges at -10 dBm' has the cause.

## Carrier gap of 13 us at -10 dBm

Run at tt on 2026-12-24 (`make carrier-gap`), again at 17:27 UTC on the LDO as it now stands (amplifier held through a power-down, 40 nA more tail and a 0.2 uA bleed while reset is asserted, 0.74 pF across the divider's top leg). The carrier stops at 4 us and returns at 17 us. Output of the gap segment is on the same grid, with a step of at most 2 ns.

| Figure | Value |
|---|---|
| Held rail balance before the release, two windows | +0.209, +0.210 uA |
| Rail trend before the gap, last 200 ns less the 200 ns before | +0.078 mV, alive |
| Rail when the carrier stops | 1.4004 V |
| Rail lowest, at 17.01 us | 1.3414 V (59 mV drop) |
| vreg lowest and highest from 4 us to the end | 1.1412 V and 1.1848 V |
| rst_n lowest from 4 us to the end | 1.1412 V, released throughout |
| Rail at the end (21 us) | 1.3447 V |
| Rail trend at the end, 200 ns windows | +0.084 mV, alive |
| vreg over the last 400 ns | 1.1468 to 1.1479 V |

vreg holds and reset stays released. The macro takes its 2.5 uA from cstore through the gap, so the rail falls at 4.5 mV/us, and vreg follows it from about 4.5 us on because the LDO is close to dropout at 1.40 V. vreg's lowest, 1.1412 V, is only 1.2 mV inside the window (1.1425 V with the earlier LDO). When the carrier returns the rail rises again at about 0.4 mV/us, the rate of the held balance at 1.40 V, so the 59 mV would take some 150 us to come back.

![Carrier gap at tt](carrier_gap.png)

At the outer corners -10 dBm does not keep the macro alive (doc/sensitivity.md), so the gap there was run at a source power where it is alive, with `make carrier-gap RUN_CORNERS=C FIELD_AT=--at=prf_dbm=P`. The ff_hot run was made again at 18:50 UTC on the LDO as it now stands (1.1255 V lowest before). The ss_cold run was made on the LDO before its changes and has not been run again. At tt the LDO's changes moved vreg's lowest by 1.3 mV.

| Corner and power | Balance before (uA) | Rail drop (mV) | vreg lowest (V) | rst_n lowest (V) | Rail at the end (V) | Trend at the end (mV) | Alive at the end |
|---|---|---|---|---|---|---|---|
| tt, -10 dBm | +0.210 | 58.9 | 1.1412 | 1.1412 | 1.3447 | +0.084 | yes |
| ss_cold, -9.5 dBm | +0.268 | 57.5 | 1.1593 | 1.1593 | 1.3469 | +0.107 | yes |
| ff_hot, -9 dBm | +0.085 | 62.1 | 1.1240 | 1.1240 | 1.3412 | +0.084 | no, vreg 1.131 V |

Reset stays released and the rail recovers at every corner. At ff_hot vreg leaves the window during the gap and has not come back 4 us after the carrier returns (note 'LDO: vreg leaves the window in a carrier gap at ff_hot').

## Wake in the field at -10 dBm

Run at tt on 2026-12-24 at 17:30 UTC (`make field-wake`), on the LDO as it now stands (amplifier held through a power-down, 40 nA more tail and a 0.2 uA bleed while reset is asserted, 0.74 pF across the divider's top leg). The macro settles in power-down, pd falls from 1.40 V at 3.0 us with a 10 ns edge, and the run ends at 10 us.

| Figure | Value |
|---|---|
| Held rail balance in power-down, two windows | +2.476, +2.477 uA |
| Rail when pd falls | 1.4021 V |
| Rail lowest, 5.33 us after pd falls | 1.3144 V (88 mV dip) |
| Reset released after pd falls | 3.89 us |
| vreg lowest after pd falls | -0.022 V |
| vreg at the end, and its highest | 1.1314 V |
| Rail trend at the end, 200 ns windows | +0.066 mV |

The wake itself works, and reset is released 3.89 us after pd falls. Charging creg takes its charge mostly from cstore, so the rail dips by 88 mV. vreg is still rising at 1.131 V when the run ends, below the 1.14 V window, so the run is not alive at its end. With the LDO's earlier reset state (100 nA more tail and a 1 uA bleed) and 1 pF across the top leg the same run released reset after 3.74 us with a 94 mV dip and vreg at 1.100 V at the end, and before the LDO held its amplifier through a power-down after 5.56 us with an 83 mV dip and vreg at 1.0996 V.

In the field a tag in power-down draws so little that the rail climbs at about 4.6 mV/us at -10 dBm, so a later wake starts from a higher rail. The same run from a rail held at 1.50 V (`make field-wake FIELD_AT=--at=rail_v=1.5 FIELD_NAME=-1v5`, tt, 2026-12-24) gave these figures, both on the LDO before its change.

| Figure | From 1.40 V | From 1.50 V |
|---|---|---|
| Held rail balance in power-down | +2.482 uA | +2.246 uA |
| Rail when pd falls | 1.4021 V | 1.5019 V |
| Rail lowest | 1.3192 V (83 mV dip) | 1.4163 V (86 mV dip) |
| Reset released after pd falls | 5.56 us | 5.27 us |
| vreg lowest after pd falls | -0.096 V | -0.096 V |
| vreg at the end (10 us) | 1.0996 V | 1.0993 V |
| Rail trend at the end | +0.055 mV | -0.004 mV |

At ff_hot the wake was run at -9 dBm, where the macro is alive (`make field-wake RUN_CORNERS=ff_hot FIELD_AT=--at=prf_dbm=-9 FIELD_NAME=-9dbm`, 2026-12-24, on the LDO before its change). From a 1.40 V rail (held balance +2.417 uA in power-down) reset is released 4.17 us after pd falls, the rail dips by 75 mV to 1.327 V, vreg is pulled to -0.079 V at first, and vreg is at 1.000 V when the run ends, rising with the rail at +0.074 mV over the last 200 ns.

vreg ends at 1.10 V from either rail at tt on the earlier LDOs and at 1.131 V on the present one, so the low vreg at the end is mostly the LDO's slow approach after boost, which the forced-rail wake bench below shows too. From 1.40 V the dipped rail also keeps the LDO in dropout. Note 'LDO: wake on the carrier at the sensitivity point' gives both causes.

![Wake on the carrier at tt](wake_field.png)

## Step from no carrier to 0 dBm

A step from an empty cstore takes some 70 us of carrier before the rail settles (doc/limiter_step.md, about an hour a corner), far beyond 10 minutes a run. The step recorded here therefore starts from a precharged state. The macro settles awake with the rail held at 1.40 V and the carrier off, and at t = 0 the carrier is switched on at 0 dBm with the rail left to cstore, the multiplier starting from its carrier-off state.

Run at tt on 2026-12-24 (`make field-step`):

| Time (us) | Rail lowest to highest (V) | Rail at the end (V) | vreg (V) |
|---|---|---|---|
| 0 to 3 | 1.3785 to 1.3967 | 1.3962 | 1.172 to 1.184 |
| 3 to 6 | 1.3962 to 1.4130 | 1.4125 | 1.175 to 1.192 |
| 6 to 9 | 1.4125 to 1.4274 | 1.4268 | 1.193 to 1.207 |
| 9 to 12 | 1.4268 to 1.4403 | 1.4397 | 1.207 to 1.218 |

The rail first dips by 22 mV while the multiplier's stage capacitors charge, then climbs at 4 to 5 mV/us, and is still climbing at the end (rail_peak_v = 1.4403 V at 11.98 us, +0.82 mV over the last 200 ns). The clamp gate stays below 25 mV. At 0 dBm the multiplier gives only about 2.5 uA more than the macro takes at these rails, in line with the efficiency row's shortfall. The rail cannot reach the limiter's onset near 1.80 V at all: powered down and unloaded it settles at 1.629 V at tt (clamp bench), and awake and loaded lower still. Reset stays released and vreg stays in its window through the step.

At ss_cold, where the limiter row is worst, the same step was run from precharged rails nearer the limiter (`make field-step RUN_CORNERS=ss_cold FIELD_AT=--at=rail_v=V FIELD_NAME=...`, 2026-12-24).

| Start | Segments run | Rail | Clamp gate | vreg |
|---|---|---|---|---|
| 1.75 V | first 3 us, then stopped | 1.7446 V falling to 1.6900 V | 0.58 V at the start, 0.52 V at 3 us | 1.224 V falling to 1.181 V |
| 1.65 V | 12 us | 1.6448 V falling to 1.5929 V, -0.36 mV over the last 200 ns | 0.29 V at the start, 0.21 V at 9 us | 1.219 V falling to 1.175 V |

Both starts lie above the level that the multiplier holds for the loaded macro at 0 dBm at ss_cold, so the rail only falls and its peak is the start. The 1.75 V run was stopped after its first segment for that reason. The clamp conducts in its subthreshold region and its gate comes down slowly, as in pending item limiter_gate_slew. vreg follows the falling rail by almost as much as the rail falls, although the LDO has 0.4 V of headroom, which is the slow line response of pending item ldo_line_step.

Awake and loaded, then, a step to 0 dBm carries the rail 40 mV above its 1.40 V start in 12 us at tt, and at ss_cold the rail is still falling at 1.593 V after 12 us. The limiter's level is not reached from below within a run of this length. The highest rail at 0 dBm is the powered-down, unloaded case of the limiter row, where the rail settles at 1.645 V at ss_cold with the clamp idle (clamp bench, extracted, 2026-12-24).

## Wake bench waveform

The wake bench (`make wake-waveform`, tt, 2026-12-24 at 17:20 UTC, on the LDO as it now stands: amplifier held through a power-down, 40 nA more tail and a 0.2 uA bleed while rst is high, 0.74 pF across the divider's top leg) forces the rail to 1.5 V through 10 Ohm and has no carrier. It gave wake_us = 3.37 us and vreg_peak_v = 1.195 V. Reset is released at 5.39 us with vreg at 1.115 V, vreg enters the window at 6.48 us and reaches 1.17 V at 11.8 us and 1.194 V at 60 us. vreg is pulled to about -0.02 V just after pd falls, before the pass device turns on. With the earlier 1 pF across the top leg vreg sagged to 1.096 V after the release and stayed below 1.14 V for 29 us (note 'LDO: vreg sags after the wake's release').

![Wake bench at tt](wake.png)

## Plots

`make plots` writes the PNGs in doc/ with doc/plots/datasheet.py, which needs Debian's python3-matplotlib and is not part of CI. It reads doc/sensitivity.md, doc/stages.md and the runs' folders under build/runs/. Each plot's caption names its run and netlists.

| Plot | Source | Netlists |
|---|---|---|
| sensitivity.png, held rail balance against source power | `make sensitivity` | extracted multiplier and limiter |
| stages.png, pin power against stage count | `make stages` (doc/stages.md) | model, and schematic transistors at tt |
| wake.png | `make wake-waveform` | schematic, extracted limiter, no carrier |
| wake_field.png | `make field-wake` | extracted multiplier and limiter |
| carrier_gap.png | `make carrier-gap` | extracted multiplier and limiter |
