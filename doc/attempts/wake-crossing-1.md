# Wake at the crossed corner, attempt 1: a larger raised tail

## Change

While rst is high MTB adds to the LDO's tail. Its width was raised from 8 um (40 nA, 4x MB0) to 12, 14, 16 and 20 um at L = 4 um, so that the amplifier slews vreg faster from the level where vreg_hi ends the boost. A variant also doubled the bleed MBL (20 to 40 um).

## Runs

The replays run the wake transient of the wake bench alone, in ngspice, on the deck that `signoff sim` wrote at each corner (tt, ss_cold and ff_hot of signoff/junco_wake.toml, and ff_hot_passives_high of signoff/crossings/bias.toml at a 1.5 V rail), with the one device changed and the bench's settled power-down state. The wake is the release of rst_n after pd falls. These decks were not kept. The runs at 20 um are the whole wake bench, `signoff sim CONFIG wake --corner CORNER`, 2026-12-25 (schematic reference, LDO and POR; on the macro's configuration the multiplier and limiter extracted).

| MTB width | tt wake, peak | ss_cold wake, peak | ff_hot wake, peak | ff, 70 C, passives high, wake |
|---|---|---|---|---|
| 8 um (design) | 14.66 us, 1.255 V | 16.81 us, 1.297 V | 12.94 us, 1.230 V | 22.64 us |
| 12 um | released at 7.34 us with vreg at 1.067 V | 15.07 us, 1.306 V | 11.23 us, 1.234 V | 19.03 us |
| 14 um | 12.45 us, 1.263 V | 14.55 us, 1.309 V | 10.73 us, 1.236 V | 17.96 us |
| 16 um | 12.08 us, 1.264 V | 14.17 us, 1.311 V | 10.37 us, 1.237 V | 17.16 us |
| 20 um, whole bench | 11.62 us, 1.267 V | 13.66 us, 1.315 V | 9.90 us, 1.240 V | 16.09 us |
| 12 um, bleed 40 um, POR stack reordered (below) | 11.79 us, 1.260 V | | | 17.78 us |

At 20 um the model's release level is 63.3, 88.9 and 65.9 mV from the transistors' at tt, ss_cold and ff_hot, past the 30 mV of row model_release. With MTB at 14 um, ldo_loop gives these margins with rst high: -51.4, -38.1 and -58.9 degrees at 0.2 uA, and 51.7, 63.7 and 19.2 degrees at 2 uA (tt, ss_cold, ff_hot), against -29.7, -11.6 and -40.1, and 71.8, 76.2 and 65.2 degrees at 8 um.

## Why it falls short

The crossed corner meets the wake row from 12 um on, but tt then passes the 1.26 V of row wake_peak, which it meets today by 5 mV, and the held loop at the 2 uA wake load is left with 19 degrees at ff_hot. The tail sets both the slew and the held loop's unity-gain frequency, so the overshoot at the end of the climb, which goes as their ratio, does not fall, while the second pole stays where creg and the pass gate put it.

The 12 um replay at tt released reset with vreg at 1.067 V. c4 rose while pg was low, and ok_b shared its charge with the floating node of the NAND stack (0.29 V) deeply enough for por_ok to latch. With MNG and MNF moved next to ok_b the same replay released at 1.243 V. That reordering is not in the design; the case stands on the pending list.
