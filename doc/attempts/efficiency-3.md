# Efficiency attempt 3: counts and widths for 10 uA at ff_hot

## Cells

Dickson cells of N = 10 to 20 stages with diodes of W = 8 to 28 um (L = 0.35 um, two fingers, body on the source, 32 x 32 um capacitors), and the cell chosen for the -10 dBm point (N = 12, W = 9 um, 20 um coupling and 32 um holding capacitors, doc/multiplier.md). A cell can only give an efficiency figure at ff_hot if it delivers the 10 uA that 150 kOhm takes at 1.5 V there.

## Runs

The peak current is that of the cell held at 1.5 V through 10 Ohm and driven at its pin from 1 Ohm at 0.62 to 0.78 V of amplitude in steps of 0.04 V, over the last 100 cycles of 600 ns (lnet::pin_run of bench/lnet.tcl at the ff_hot models, from a script that is not kept, 2026-12-24, schematic). The -10 dBm column is the current into a rail held at 1.40 V at tt through the cell's own network, designed from its tt pin at 3 uA, from the same kind of script. The chosen cell ran the eff bench itself (`signoff sim signoff/junco_wake.toml eff --corner CORNER`, 2026-12-24, schematic).

| N | W (um) | Peak current at 1.5 V, ff_hot (uA) | Rail current at -10 dBm, tt (uA) |
|---|---|---|---|
| 10 | 20 | 2.39 | not run |
| 12 | 10 | 2.64 | 3.08 (20 um capacitors) |
| 12 | 14 | 4.67 | 2.85 |
| 12 | 20 | 6.90 | 2.33 |
| 12 | 24 | 8.62 | not run |
| 12 | 28 | 10.18 | 1.58 |
| 14 | 14 | 7.84 | 2.45 |
| 14 | 18 | 10.59 | 2.20 |
| 14 | 20 | 12.06 or more | not run |
| 16 | 12 | 9.21 | 2.19 |
| 16 | 14 | 11.32 | 2.02 |
| 18 | 10 | 8.97 | not run |
| 18 | 12 | 11.25 | 2.02 |
| 20 | 8 | 7.87 | not run |

| Chosen cell, eff bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| eff_pct | no value | no value | no value |
| what the search found | the output falls at every power from -14 to +4 dBm | the same | the same |
| run time (s) | 68 | 71 | 73 |

## Why it falls short

Every cell that reaches 10 uA at 1.5 V at ff_hot needs N x W near 250 um or more (12 x 28, 14 x 18, 16 x 14, 18 x 12), and every such cell gives less than the macro's draw of about 3 uA at -10 dBm even at tt, so it would lose the row function_typical as well as the outer corners. More stages lower each reversed junction's forward bias by Vout/N, which is why N = 16 to 18 reaches the current with narrower diodes than N = 12, but every added stage adds its pump node and bottom plate to the pin. The chosen cell, which the -10 dBm point needs, delivers too little at 1.5 V at every corner. The analysis of the note on the drain junction bounds even the cells that do reach 1.5 V: with the body on the cathode the forward drop near 0.55 V against a 62 mV stage step and the reversed drain junction keep the efficiency near 7 % at tt and 5 % at ff_hot (attempt 2), far from 10 %. No cell tried gives both an efficiency figure at every corner and the -10 dBm point, and the -10 dBm point is kept.
