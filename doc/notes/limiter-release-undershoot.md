# Limiter: undershoot after a hard clamp

## What failed

The clamp bench starts with the rail held at 1.95 V and releases it at 0 dBm with the macro powered down. At tt the rail does not settle near the limiter's onset of about 1.8 V. It falls to 1.35 V within 1.6 us and is rising by about 7 mV/us at the end of the 4 us run. The row limiter is met (1.375 V in `signoff sim signoff/junco_wake.toml clamp --corner tt`, 1.365 and 1.387 V at ss_cold and ff_hot), but the judged window sees a rail that is recovering from the limiter's own undershoot rather than the limiter's clamping level.

The same deck, run by ngspice with signoff's `.spiceinit` and the clamp gate saved, gave the following with the 2.1 pF top-leg capacitor (before it was raised, the rail fell to 1.29 V).

| Time after release (us) | vrect (V) | Clamp gate (V) |
|---|---|---|
| 0.1 | 1.54 | 0.91 |
| 0.5 | 1.38 | 0.66 |
| 1 | 1.36 | 0.62 |
| 2 | 1.36 | 0.58 |
| 4 | 1.38 | 0.56 |

## Cause

With the rail held at 1.95 V the OTA drives the clamp gate high and the clamp sinks about 4 mA. The Miller capacitor (2.9 pF from the gate to vrect) keeps the gate-to-rail voltage when the rail is released, so the gate falls with the rail and the clamp keeps sinking milliamps. Once the tap is below vref the OTA pulls the gate down, but its adaptive bias follows the clamp's replica, which shrinks with the gate. Near a gate of 0.6 V the OTA is back at its floor of about 60 nA and slews the Miller capacitor at about 20 mV/us, while the clamp still sinks the tens of microamps that the multiplier gives at 0 dBm.

## Fix

Not made yet. The limiter's large-signal recovery needs a faster pull-down of the clamp gate when the tap is well below vref, for example an OTA floor that rises with the differential input rather than with the clamp current. The recorded run of a step from no carrier to 0 dBm covers the same path. The open point stands in `signoff/pending`.
