# Multiplier: band edges at -10 dBm

## What failed

At tt the whole macro is alive at -10 dBm at 915 MHz but not at the band edges. Through the L-network held at its 915 MHz design, the rf bench gives these figures (extracted multiplier and limiter, `make band-edges`, 2026-12-24):

| Carrier | Pin power (dBm) | Held rail balance (uA) | Rail trend, last 50 cycles (mV) | Alive |
|---|---|---|---|---|
| 866 MHz | -14.06 | -0.436 | -0.045 | no |
| 915 MHz (CI) | -12.55 | +0.209 | +0.021 | yes |
| 953 MHz | -14.49 | -0.605 | -0.056 | no |

## Cause

The pin is a small resistance behind a large capacitive reactance (21.6 - j235.8 Ohm at tt), so its Q is near 11. The L-network that transforms it to 50 Ohm has the same loaded Q, and at 5 % off its centre the mismatch costs 1.5 dB at 866 MHz and 1.9 dB at 953 MHz of pin power. The rail's balance falls by about 0.8 uA per dB near the edge, so at tt the 0.2 uA of margin at 915 MHz covers only about a quarter of a decibel.

## Fix

None in the macro. The specification holds the network fixed at its 915 MHz design, and the rows are at 915 MHz. A lower pin Q needs a narrower diode, which the outer corners cannot afford (note 'Multiplier: -10 dBm at the outer corners'). A tag sold for one regional band can have its network designed at that band's centre instead. At tt both edges are alive at -9 dBm, and the interpolated edges of the held balance are near -9.6 dBm at 866 MHz and -9.3 dBm at 953 MHz. The outer corners are in doc/recorded_runs.md; at ss_cold 953 MHz loses a further 3 dB, because the pin's resonance moves down.
