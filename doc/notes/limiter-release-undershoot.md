# Limiter: undershoot after a hard clamp

## What failed

The first clamp bench held the rail at 1.95 V through 10 ohm and released it at 0 dBm with the macro powered down. The clamp sank about 11 mA with its gate high. At tt the rail fell to 1.35 V within 1.6 us and was rising by about 7 mV/us at the end of the 4 us run.

## Cause

The Miller capacitor (2.9 pF from the gate to vrect) keeps the gate-to-rail voltage when the rail moves, so the gate falls with the rail and the clamp keeps sinking current. The OTA can only change the voltage on that capacitor with its own output current. Its adaptive bias follows the clamp's replica, which shrinks with the gate, and near a gate of 0.6 V the OTA is back at its floor of about 60 nA. Whenever the gate is away from its target, the rail therefore moves at about the OTA current over 3 pF, some 5 to 20 mV/us, in either direction. The same slew sets the overshoot on a slow rail (note 'Limiter start-up hold').

Milliamps in the clamp need a field far above 0 dBm. At 0 dBm the multiplier gives 5.5 uA into 1.80 V (note 'Limiter: the clamp bench read the clamp's own collapse'), and the row limiter now starts from that level.

## Bound

The row limiter_recovery (bench limiter_start, case 2) feeds the rail of the awake, loaded macro from 3.0 V behind 12 kOhm, which puts about 100 uA in the clamp, twenty times what 0 dBm gives, and at 100 us drops the feed to 2.02 V behind 41 kOhm. The row holds the lowest rail after the drop to the 1.40 V floor of the regulation range.

| Corner | rail before the drop (V) | rail lowest (V) | VREG before (V) | VREG lowest (V) |
|---|---|---|---|---|
| tt | 1.607 | 1.513 | 1.236 | 1.132 |
| ss_cold | 1.588 | 1.499 | 1.298 | 1.196 |
| ff_hot | 1.619 | 1.517 | 1.177 | 1.070 |

`signoff sim signoff/junco_wake.toml limiter_start --corner CORNER`, extracted limiter, schematic for the other blocks, 2026-12-24. The rail before the drop is still climbing at the OTA's slew after the early release of the hold. VREG follows the rail's 0.1 V step down by about 0.1 V at tt and ff_hot, below the 1.14 V of the specification's window for a moment. That is the LDO's response to a fast line step, which no row covers yet.

With the old start (11 mA in the clamp, macro awake and loaded) the rail fell to 1.27 V, VREG to 0.72 V, and rst_n fell at tt. The crossed case at ff with high passives, where the limiter's level is lowest, dips to 1.338 V and misses the row (doc/crossings.md).

## Fix not made

A faster pull-down of the gate when the tap is well below vref would close this. A replica four times larger (0.42/4) raises the OTA current in proportion to the clamp current, but the limiter loop's margin at 10 uA fell from 65.9 to 48.7 degrees at tt, and 1/8 and 1/16 gave 43.6 and 43.2 degrees (hand runs of the limiter_loop deck, schematic, 2026-12-24). A slew boost that acts only on a large input difference is left for the next step.
