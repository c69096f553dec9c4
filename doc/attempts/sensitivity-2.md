# Sensitivity attempt 2: a narrow diode with small coupling capacitors

## Cell

N = 12, diode W/L 10/0.35 um with two fingers, 20 x 20 um coupling and holding capacitors, pin capacitances as in doc/multiplier.md. The L-network was designed from the tt pin at 1.40 V and 3 uA (25.5 - j296 Ohm) and held. The quiescent current is today's (draw 2.97, 2.93 and 3.13 uA at tt, ss_cold and ff_hot).

## Run

As in attempt 1: the multiplier alone behind the held network with the rail held at 1.40 V, at -10 and -9 dBm, from the procedures of bench/lnet.tcl in a script that is not kept, on 2026-12-24 (schematic), margins from lnet::crossing_dbm.

| Corner | Rail current at -10 / -9 dBm (uA) | Margin, today's draw (dB) | Margin, 0.5 uA quiescent (dB) |
|---|---|---|---|
| tt | 3.08 / 3.90 | +0.13 | +0.70 |
| ss_cold | 1.94 / 2.87 | -1.06 | -0.60 |
| ff_hot | 2.41 / 2.92 | -1.41 | -0.17 |

## Why it falls short

The narrow diode and the small coupling capacitors lower the pin's Q to about 12, which more than halves the shortfall at ss_cold. At ff_hot the narrow diode runs at a larger amplitude, where the reversed drain junctions take more of the forward current, so the rail current rises by only 0.5 uA per dB there and today's draw is out of reach by 1.4 dB. The design point at the draw also leaves the network matched to a pin that is more capacitive than the one at ff_hot.
