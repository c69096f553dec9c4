# Crossed corners

The project's corners move the rail with the process (ss_cold at 1.40 V, ff_hot at 1.65 V) and the passives with the transistors (res and cap high with ss, low with ff). The crossed cases below take each block's shortest benches to the other combinations. They are run by hand, not in CI, from a configuration of their own.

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
