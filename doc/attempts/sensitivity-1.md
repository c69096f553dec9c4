# Sensitivity attempt 1: the first cell with its pin complete

## Cell

N = 12, diode W/L 14/0.35 um with two fingers, 32 x 32 um coupling and holding capacitors, the bottom plates and pump-side well capacitances of doc/multiplier.md as plain capacitors. The L-network was designed from the tt pin at 1.40 V and 3 uA (11.2 - j195 Ohm) and held. The macro's quiescent current is today's, 0.97, 0.93 and 1.13 uA at tt, ss_cold and ff_hot, so the draw at 1.40 V is 2.97, 2.93 and 3.13 uA.

## Run

The multiplier alone behind the held network, the rail held at 1.40 V through 10 Ohm, mean rail current over the last 100 cycles of 2 us, at -10 and -9 dBm available. The runs used lnet::pin_run, lnet::design and lnet::check of bench/lnet.tcl from a script that is not kept, on 2026-12-24 (schematic). The margin is the source power below -10 dBm at which the current meets the draw, from lnet::crossing_dbm.

| Corner | Rail current at -10 / -9 dBm (uA) | Margin, today's draw (dB) | Margin, 0.5 uA quiescent (dB) |
|---|---|---|---|
| tt | 2.85 / 3.86 | -0.12 | +0.35 |
| ss_cold | 1.32 / 2.23 | -1.77 | -1.30 |
| ff_hot | 2.52 / 3.26 | -0.83 | +0.02 |

## Why it falls short

With the pin complete its Q is about 17 at tt, and the held network detunes badly at ss_cold, where the pin takes only -15.4 dBm of the -10 dBm available (against -12.6 dBm at tt). Even tt misses today's draw. The cell's wide diode suits ff_hot, where the reversed junctions conduct most, but ss_cold is 1.3 dB short even with 0.5 uA of quiescent current.
