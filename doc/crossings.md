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
