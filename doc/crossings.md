# Crossings

## Multiplier

The multiplier's shortest bench is the held-rail run: the multiplier alone behind the held L-network of bench/lnet.inc, -10 dBm available, the rail held at 1.40 V through 10 Ohm, with its mean current into the rail over the last 100 cycles of 2 us (`tclsh bench/lnet.tcl check`). The crossings have their own configuration, signoff/crossings/multiplier.toml, which CI does not run. Each run is `signoff sim signoff/crossings/multiplier.toml held --corner NAME`, on 2026-12-24, schematic, with the cell of doc/multiplier.md.

| Crossing | Process, temperature, passives | held_ua (uA) | Pin power (dBm) | Run time (s) |
|---|---|---|---|---|
| ss_cold | ss, 0 C, res and cap high | 2.240 | -13.14 | 10 |
| ff_hot | ff, 70 C, res and cap low, 1.40 V rail | 2.398 | -11.40 | 11 |
| ff_hot_passives_high | ff, 70 C, res and cap high | 2.430 | -11.29 | 12 |
| ss_cold_passives_low | ss, 0 C, res and cap low | 2.309 | -12.99 | 12 |

The configuration's row asks for the macro's draw with 0.5 uA of quiescent current (2.5 uA), and every crossing misses it. The passives move the figure by 0.03 to 0.07 uA through the MIM capacitors (the well capacitances follow the transistors' corner), and the transistors' corner sets the rest. No crossing is worse than the ss_cold and ff_hot corners of the project's configuration, so no row is added, and the shortfall stands with those corners on the pending list (sensitivity_rail and function).
