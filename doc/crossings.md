# Crossed corners

The project's corners move the rail with the process (ss_cold at 1.40 V, ff_hot at 1.65 V) and the passives with the transistors (res and cap high with ss, low with ff). The crossed cases below take each block's shortest benches to the other combinations. They are run by hand, not in CI, from a configuration of their own.

## Reference, LDO and POR

Command, for each bench and corner (schematic, 2026-12-24):

    signoff sim signoff/crossings/bias.toml BENCH --corner CORNER

| Corner | Process, temperature | Rail | Res and cap |
|---|---|---|---|
| ff_hot_low_rail | ff, 70 C | 1.40 V | low |
| ff_hot_passives_high | ff, 70 C | 1.40 V | high |
| ss_cold_passives_low | ss, 0 C | 1.40 V | low |

| Figure | ff_hot_low_rail | ff_hot_passives_high | ss_cold_passives_low |
|---|---|---|---|
| LDO phase margin, worst load (deg) | 55.9 | 67.7 | 54.7 |
| LDO unity gain, 2 uA (kHz) | 16.4 | 9.6 | 17.3 |
| own current at 1.40 V, code 8 (uA) | 0.619 | 0.501 | 0.560 |
| vreg at code 8 (V) | 1.175 | 1.142 | 1.295 |
| core current (nA) | 24.3 | 18.1 | 23.4 |
| reference_startup (released) | 1 | 1 | 1 |
| rail of startup case 3 (V) | 1.741 | 1.672 | 1.929 |

The LDO loop, the quiescent current and the start-up and reset cases hold in every crossed case.

- With low resistors at ss and 0 C the core runs 35 % above its ss_cold current and vref rises with it, so code 8 gives 1.295 V. Code 0 is eight steps lower, near 1.20 V, so the trim only just reaches this case, and no bench runs a trim there yet. This case should become a corner of the mismatch and wake rows, which run the trim search.
- In the same case the limiter holds case 3's rail at 1.929 V, 21 mV from the 1.95 V limit, because its untrimmed threshold follows the high vref. This case should become a corner of the limiter row.
- The ramp-down margin of reference_startup is thinnest at ff_hot (note 'POR on a falling rail'), and ff_hot_low_rail passes with it. That case should become a corner of reference_startup.

## Multiplier

The multiplier's shortest bench is the held-rail run: the multiplier alone behind the held L-network of bench/lnet.inc, -10 dBm available, the rail held at 1.40 V through 10 Ohm, with its mean current into the rail over the last 100 cycles of 2 us (`tclsh bench/lnet.tcl check`). The crossings have their own configuration, signoff/crossings/multiplier.toml, which CI does not run. Each run is `signoff sim signoff/crossings/multiplier.toml held --corner NAME`, on 2026-12-24, schematic, with the cell of doc/multiplier.md.

| Crossing | Process, temperature, passives | held_ua (uA) | Pin power (dBm) | Run time (s) |
|---|---|---|---|---|
| ss_cold | ss, 0 C, res and cap high | 2.240 | -13.14 | 10 |
| ff_hot | ff, 70 C, res and cap low, 1.40 V rail | 2.398 | -11.40 | 11 |
| ff_hot_passives_high | ff, 70 C, res and cap high | 2.430 | -11.29 | 12 |
| ss_cold_passives_low | ss, 0 C, res and cap low | 2.309 | -12.99 | 12 |

The configuration's row asks for the macro's draw with 0.5 uA of quiescent current (2.5 uA), and every crossing misses it. The passives move the figure by 0.03 to 0.07 uA through the MIM capacitors (the well capacitances follow the transistors' corner), and the transistors' corner sets the rest. No crossing is worse than the ss_cold and ff_hot corners of the project's configuration, so no row is added, and the shortfall stands with those corners on the pending list (sensitivity_rail and function).
