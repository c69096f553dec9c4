# Wake at the crossed corner, attempt 2: a slew pair

## Change

A second nfet_01v8_lvt pair beside M1 and M2, on its own tail mirrored from ib_ldo and switched by rst. Its vref device drains into n1 and its fb device into vrect, and the fb device is wider, so that the pair pulls n1 down while fb is well below vref and hands its current to the rail near balance. It adds slew current in the climb and, unlike a larger tail, little gain near regulation.

## Runs

Replays of the wake transient as in attempt 1 (decks not kept), with the POR's MNG and MNF moved next to ok_b (attempt 1), 2026-12-25, schematic.

| Slew pair: tail, vref device, fb device (W/L, um) | tt wake, peak | ss_cold wake, peak | ff, 70 C, passives high, wake, peak |
|---|---|---|---|
| none (design) | 14.66 us, 1.255 V | 16.81 us, 1.297 V | 22.64 us, 1.190 V |
| 12/4, 0.42/1, 4/1 | 11.57 us, 1.274 V | 13.62 us, 1.313 V | 16.22 us, 1.217 V |
| 20/4, 0.42/1, 4/1 | 10.50 us, 1.280 V | 12.46 us, 1.319 V | 14.21 us, 1.226 V |
| 20/4, 0.42/1, 8/1 | 11.29 us, 1.276 V | 13.22 us, 1.316 V | 15.60 us, 1.219 V |

A first version with L = 6 um devices (fb device 8 or 16 um wide, without the POR change) loaded fb with up to 96 um2 of gate, and the crossed corner overshot to 1.257 to 1.331 V at 14.8 to 19.0 us.

## Why it falls short

The pair fades only within a few nVt of balance, so the last part of the climb is still fast when the amplifier must bring the pass current back, and only the base raised tail decelerates it. vreg then overshoots by 20 to 25 mV more at tt, past row wake_peak.
