# Multiplier: -10 dBm at the outer corners

## What failed

With the pin capacitances in, no cell tried keeps the whole macro alive at -10 dBm at ss_cold and ff_hot through the L-network designed at tt and held. The cell of doc/multiplier.md, the best of the sweep there, is alive from -10.0 dBm at tt, -9.0 dBm at ss_cold and -8.25 dBm at ff_hot (doc/sensitivity.md), with today's quiescent current of 0.93 to 1.13 uA at 1.40 V.

## Cause

Two effects pull the cell in opposite directions.

- At ss_cold the pin is less resistive and, with the MIM and well capacitances high, more capacitive than the tt pin that the network was designed for. The held network then passes 1.5 dB less of the available power to the pin than at tt (-13.1 against -11.6 dBm).
- At ff_hot the reversed drain junctions conduct strongly (about eight times the tt current at -0.7 V), so the rail current rises by only 0.45 uA per dB there and a narrow diode, which needs a larger amplitude, loses more of its forward current to them.

A narrow diode lowers the pin's Q and helps ss_cold, and a wide one helps ff_hot, so the width can only balance the two shortfalls.

## Fix

The diode was narrowed to W = 9 um with 20 um coupling capacitors, and the network is designed from the tt pin at 4 uA, which gives it the lowest Q that this L-network can reach. The held-rail margins are then +0.18, -0.74 and -1.66 dB at tt, ss_cold and ff_hot with today's quiescent current, and +0.78, -0.28 and -0.23 dB with 0.5 uA (doc/stages.md). The outer corners stay open until the macro's own current at 1.40 V comes down, near 0.25 uA at ss_cold and 0.4 uA at ff_hot by the slopes of those runs. The three attempts are recorded in doc/attempts/sensitivity-1.md to -3.md.
