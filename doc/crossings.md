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
| LDO phase margin, worst load (deg) | 54.5 | 66.4 | 53.1 |
| LDO unity gain, 2 uA (kHz) | 16.8 | 9.9 | 17.9 |
| own current at 1.40 V, code 8 (uA) | 0.588 | 0.477 | 0.526 |
| vreg at code 8 (V) | 1.177 | 1.146 | 1.287 |
| core current (nA) | 24.2 | 18.0 | 23.3 |
| reference_startup (released) | 0 | 0 | 1 |
| rail of startup case 3 (V) | 1.814 | 1.739 | 1.995 |

The LDO loop and the quiescent current hold in every crossed case.

- The ramp-down cases of the startup bench fail at both ff crossings, as at ff_hot itself (note 'POR at a low rail'). reference_startup stays open, and ff_hot_low_rail should become a corner of that row once it passes.
- With low resistors at ss and 0 C the core runs 35 % above its ss_cold current and vref rises with it, so code 8 gives 1.287 V. The trim search reaches such a vref, because the top-leg trim spans -7.5 % to +7.5 % of vreg, but no bench runs a trim at this case yet.
- In the same case the limiter holds case 3's rail at 1.995 V, above the 1.95 V limit. The limiter's threshold follows vref, which is high here. This case should become a corner of the limiter row.
