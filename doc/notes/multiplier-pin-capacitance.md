# Multiplier: missing pin capacitance

## What failed

The first cell carried 5 fF for the bottom plate of each coupling capacitor and nothing for the p-well to deep n-well junction of its pump-side wells. With both in, the landed cell (N = 12, W/L 14/0.35 um, 32 um capacitors) no longer reaches the -10 dBm point at tt, and falls far short at the outer corners.

| Pin at tt, 3 uA into 1.40 V | Impedance (Ohm) | Rail current at -10 dBm, tt / ss_cold / ff_hot (uA) |
|---|---|---|
| without the two capacitances | 26.6 - j322 | 3.79 at tt |
| with them | 11.2 - j195 | 2.85 / 1.32 / 2.52 |

The rail currents are the multiplier alone behind an L-network designed for that pin at tt, with the rail held at 1.40 V through 10 Ohm, against a macro draw near 3 uA. The second row was run on 2026-12-24 with the procedures lnet::pin_run, lnet::design and lnet::check of bench/lnet.tcl from a script that is not kept (schematic). The first row is from the note on the coil loss.

## Cause

- The bottom plate of a cap_mim_m3_1 is metal3, and Magic's tech file gives 12.37 aF/um2 and 40.99 aF/um of edge to substrate, so a 32 x 32 um capacitor puts 17.9 fF on rf, not 5 fF.
- The p-well of each diode sits on its cathode, so the p-well of the first diode of every stage swings with the pump node. Its junction to the deep n-well on vrect is 14.6 to 20.2 fF at W = 14 um, from the kit's pw2dn law at each node's reverse bias.

Together that is about 0.36 pF at a pin of about 0.54 pF, and it raises the pin's Q from about 12 to 17. The network's coil loss grows with it, and the held network detunes further at the outer corners.

## Fix

The generator writes every such capacitance as a plain capacitor with its arithmetic beside it (the note on the well diodes gives the laws). The cell was chosen again for the outer corners, with a narrow diode and 20 um coupling capacitors for a lower pin Q (doc/multiplier.md), and the stage-count table now carries the same capacitances.
