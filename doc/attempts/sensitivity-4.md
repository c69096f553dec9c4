# Sensitivity attempt 4: the cell with its vertical npn

## Cell

N = 12, diode W/L 9/0.35 um with two fingers, 20 x 20 um coupling and 30 x 30 um holding capacitors, as drawn by layout/multiplier.tcl. Every diode carries the kit's sky130_fd_pr__npn_05v5_W1p00L1p00 at m = 1.305 (note 'Multiplier: the diodes' vertical npn'), and both deep n-wells of each stage are tied to its hold node instead of vrect. The L-network was designed again from the extracted pin with the npns at tt, 1.40 V and 4 uA (17.76 - j174.2 Ohm, `make lnet`), and held. We assume the macro's own current cut to 0.25 uA, so the draw is 2.25 uA, and keep the row's 2.5 uA beside it.

## Runs

The multiplier alone behind the held network with the rail held at 1.40 V through 10 Ohm, mean current over the last 100 cycles of 2 us. The -10 dBm figures come from `signoff sim signoff/junco_wake.toml held --corner CORNER -j 1`, and the -8 and -6 dBm ones from the same procedure (lnet::check of bench/lnet.tcl) in a script that is not kept. All on the extracted view with the npns, 2026-12-24. The margin is -10 dBm less the source power at which the current meets the draw (lnet::crossing_dbm).

| Corner | Rail current at -10 / -8 / -6 dBm (uA) | Margin at 2.5 uA (dB) | Margin at 2.25 uA (dB) |
|---|---|---|---|
| tt | 0.467 / 2.04 / 4.19 | -2.43 | -2.20 |
| ss_cold | 0.054 / 0.675 / 2.75 | -3.76 | -3.52 |
| ff_hot | 0.764 / 2.03 / 3.09 | -2.88 | -2.41 |

It does not close at any corner. The worst corner is ss_cold.

## Cells tried

Schematic cells from cells/multiplier_gen.tcl with the npns and the same tie, each with its own network designed at tt for 2.5 uA into 1.40 V and driven at -10 dBm (variant runs of lnet::pin_run, lnet::design and lnet::check in a script that is not kept, 2026-12-24). The schematic lacks the extraction's wiring, so its currents are higher than the drawn cell's (0.82 against 0.57 uA for N = 12, W = 9 um at tt on the same design point).

| N | W (um) | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|---|
| 12 | 9 | 0.82 | 0.12 | 1.05 |
| 12 | 6 | 1.33 | 0.50 | 1.20 |
| 14 | 9 | 0.56 | 0.06 | 0.91 |
| 12 | 5 | no design point | | |
| 12 | 4 | no design point | | |
| 11 | 5 | no design point | | |
| 10 | 6 | no design point | | |

A narrower diode carries a smaller npn and less of its capacitance, so W = 6 um does best with the kit's model. Below it no amplitude up to 1.3 V from 1 Ohm gives 2.5 uA. More stages add capacitance at the pin and lose.

## Why it falls short

The kit's npn brings junction capacitances that double what the schematic and the extraction already carry, about 20 fF on every pump node. With a copy of the npn whose three capacitances are zero, the same drawn cell behind a network designed for it at 4 uA (with the pump wells still at their earlier bias) gives 2.36, 1.84 and 2.05 uA at -10 dBm (a deck that is not kept), and the N = 12, W = 9 um schematic at 2.5 uA gives 2.95, 1.90 and 2.16 uA. With the hold-node tie the collector current itself costs 0.1 to 0.3 uA. Under that model W = 6 um has no design point at 2.5 uA, because its pin and the coil loss pass 50 Ohm. The cell was therefore left at W = 9 um until the npn's capacitance is settled, since the best width depends on it.
