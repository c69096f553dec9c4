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

The LDO loop, the quiescent current and the start-up and reset cases hold in every crossed case. The wake does not (below).

- With low resistors at ss and 0 C the core runs 35 % above its ss_cold current and vref rises with it, so code 8 gives 1.295 V. Code 0 is eight steps lower, near 1.20 V, so the trim only just reaches this case, where the wake bench's search below picks code 1. This case should become a corner of the mismatch row, which runs the trim search too.
- In the same case the limiter holds case 3's rail at 1.929 V, 21 mV from the 1.95 V limit, because its untrimmed threshold follows the high vref. This case should become a corner of the limiter row.
- The ramp-down margin of reference_startup is thinnest at ff_hot (note 'POR on a falling rail'), and ff_hot_low_rail passes with it. That case should become a corner of reference_startup.

The configuration also holds the wake row (reset release at most 20 us after pd falls, rail forced to 1.5 V), with the trim code chosen at each corner's process and passives at 27 C. Command `signoff sim signoff/crossings/bias.toml wake --corner CORNER --at vdd=1.5` (schematic, 2026-12-25):

| Figure | ff_hot_low_rail | ff_hot_passives_high | ss_cold_passives_low |
|---|---|---|---|
| trim code | 8 | 11 | 1 |
| wake (us), at most 20 | 12.97 | 22.64 | 9.22 |
| vreg peak (V) | 1.231 | 1.211 | 1.313 |

- With fast nfets at 70 C and high passives the wake misses, because vreg_hi ends the boost at 0.75 V and the amplifier then slews on the lowest tail into the largest XCC (note 'LDO: slow climb after boost at a crossed corner'). It is listed as wake_crossing.
- With low passives at ss and 0 C the wake peaks at 1.313 V, past the 1.26 V of row wake_peak, as ss_cold does (1.297 V). That row is not held in this configuration, and the case is listed under wake_crossing.

## Multiplier

The multiplier's shortest bench is the held-rail run: the multiplier alone behind the held L-network of bench/lnet.inc, -10 dBm available, the rail held at 1.40 V through 10 Ohm, with its mean current into the rail over the last 100 cycles of 2 us (`tclsh bench/lnet.tcl check`). The crossings have their own configuration, signoff/crossings/multiplier.toml, which CI does not run. Each run is `signoff sim signoff/crossings/multiplier.toml held --corner NAME`, on 2026-12-24, schematic, with the cell of doc/multiplier.md.

| Crossing | Process, temperature, passives | held_ua (uA) | Pin power (dBm) | Run time (s) |
|---|---|---|---|---|
| ss_cold | ss, 0 C, res and cap high | 2.240 | -13.14 | 10 |
| ff_hot | ff, 70 C, res and cap low, 1.40 V rail | 2.398 | -11.40 | 11 |
| ff_hot_passives_high | ff, 70 C, res and cap high | 2.430 | -11.29 | 12 |
| ss_cold_passives_low | ss, 0 C, res and cap low | 2.309 | -12.99 | 12 |

The configuration's row asks for the macro's draw with 0.5 uA of quiescent current (2.5 uA), and every crossing misses it. The passives move the figure by 0.03 to 0.07 uA through the MIM capacitors (the well capacitances follow the transistors' corner), and the transistors' corner sets the rest. No crossing is worse than the ss_cold and ff_hot corners of the project's configuration, so no row is added, and the shortfall stands with those corners on the pending list (sensitivity_rail and function).

## Limiter

Command, for each bench and corner (extracted limiter, schematic for the other blocks, 2026-12-24):

    signoff sim signoff/crossings/limiter.toml BENCH --corner CORNER

`make crossings` runs the same list: limiter_loop and limiter_start at every crossed corner, and clamp at ss_rc_low. The limiter's benches set their own rail (limiter_loop feeds it a current, limiter_start and clamp feed it from sources or the carrier), so the corner's vdd of 1.40 V changes nothing in them, and the crossings that matter are those of the passives.

| Corner | Process, temperature | Res and cap |
|---|---|---|
| ss_cold_1v40 | ss, 0 C | nominal |
| ff_hot_1v40 | ff, 70 C | nominal |
| ff_rc_high | ff, 70 C | high |
| ss_rc_low | ss, 0 C | low |

| Figure | ss_cold_1v40 | ff_hot_1v40 | ff_rc_high | ss_rc_low | limit |
|---|---|---|---|---|---|
| limiter_loop, phase margin, worst load (deg) | 66.1 | 62.9 | 65.9 | 61.7 | at least 45 |
| limiter_start, rail peak, 5 uA from empty (V) | 1.975 | 1.755 | 1.701 | 2.014 | at most 1.95 |
| limiter_start, settled rail at the end of case 1 (V) | 1.886 | 1.702 | 1.675 | 1.914 | |
| limiter_start, rail lowest after the strong feed drops (V) | 1.594 | 1.426 | 1.338 | 1.690 | at least 1.40 |
| limiter_start, VREG lowest after the drop (V) | 1.195 | 1.066 | 1.066 | 1.195 | |
| clamp, rail at 0 dBm (V) | | | | 1.915 | at most 1.95 |

The loop holds its margin in every crossed case. The clamp bench was run at ss_rc_low only, the case with the highest level, and holds 1.915 V (trend +0.64 mV/us over the last microsecond). The limiter's level is three times vref, which is untrimmed and moves with the reference's resistors: low resistors at ss raise it to 1.914 V, high resistors at ff lower it to 1.675 V. Two rows then fail in crossed cases.

- limiter_overshoot fails at ss with nominal or low passives (1.975 and 2.014 V), where the slow-rail overshoot of about 0.1 V sits on the higher level.
- limiter_recovery fails at ff with high passives (1.338 V), where the dip after the strong feed starts from the lowest level.

Neither case is a corner of the rows yet. Closing them needs a narrower spread of the limiter's level (a trimmed or separate threshold) or a faster clamp gate (note 'Limiter: undershoot after a hard clamp'), and both stand on the pending list.
