# Sensitivity attempt 5: the npn without its capacitances, the second diode's well on the hold node below

## Cell

N = 12, diode W/L 9/0.35 um with two fingers sharing the inner anode strip, 20 x 20 um coupling and 30 x 30 um holding capacitors, as drawn by layout/multiplier.tcl. The trials under 'Cells tried' kept it. Two things changed against attempt 4.

- The first diode's deep n-well stays on its stage's hold node, and the second diode's moves to the hold node below (vss for the first stage), so the second diode's collector current flows forward across the first diode. The note 'Multiplier: the diodes' vertical npn' gives the reasoning.
- The npn is simulated for its DC current only, on a copy of the kit's npn with its three junction capacitances at zero (model/npn_copy.tcl), and every drawn well carries its whole estimated junction. signoff does not accept the copy in a cell's views, so the figures with it come from the hand view build/layout/multiplier/multiplier_dc.spice, and the macro's benches still run the kit's npn.

The L-network was designed again on the hand view at tt, 1.40 V and 2.5 uA (`make lnet`, 11.28 - j231.6 Ohm, 4.29 pF and 44.5 nH with 8.53 Ohm of coil loss). We take the draw as 2.5 uA, the 2 uA load and the macro's own 0.49 uA at tt (README, quiescent row), because the cut to 0.25 uA has not been made. The margin at 2.25 uA is given beside it.

## Held rail

The multiplier alone behind the held network with the rail held at 1.40 V through 10 Ohm, mean current over the last 100 cycles of 2 us. The runs on the hand view are `tclsh bench/lnet.tcl hand CORNER DBM` on the kit's combined library (the same procedure as the held bench), the others `signoff sim signoff/junco_wake.toml held --corner CORNER -j 1` (kit's npn) and `signoff sim signoff/multiplier.toml held --corner CORNER -j 1` (no npn). All are extracted, 2026-12-24. The margin is -10 dBm less the source power at which the current meets the draw (lnet::crossing_dbm).

| Corner | npn copy at -11 / -10 / -9 dBm (uA) | Margin at 2.5 uA (dB) | Margin at 2.25 uA (dB) | No npn at -10 dBm (uA) | Kit's npn at -10 dBm (uA, pin dBm) |
|---|---|---|---|---|---|
| tt | 1.955 / 2.660 / 3.419 | +0.23 | +0.58 | 2.674 | 0.003, -18.64 |
| ss_cold | 1.506 / 2.245 / 3.065 | -0.31 | -0.01 | 2.263 | 0.002, -19.41 |
| ff_hot | 1.835 / 2.352 / 2.899 | -0.27 | +0.20 | 2.173 | 0.085, -17.53 |

With the npn for its DC current only, the cell is within 0.02 uA of the cell without it at tt and ss_cold, and 0.18 uA above it at ff_hot, where the second diodes' collector currents are largest and now run forward. It meets 2.5 uA at tt only and misses by 0.31 dB at ss_cold and 0.27 dB at ff_hot. At 2.25 uA it would miss at ss_cold only, by 0.01 dB.

The kit's npn, with its capacitances, gives about 20 fF more on every pump node than the drawn cell, and behind this network its pin takes 6 to 7 dB less. A network designed on the kit's view instead (same procedure, 12.42 - j176.2 Ohm, 4.42 pF and 34.9 nH, not kept) gives 0.577, 0.055 and 0.919 uA on that view at tt, ss_cold and ff_hot (pin -12.86, -13.28 and -13.25 dBm, from `make lnet` on that view at tt and the held bench at the outer corners), a little above attempt 4.

## Scale of the npn

The npn is scaled by the anode strip's area (m = 1.305). Its perimeter is 1.84 times that of the model's emitter, and the lateral npn to the ring is left out. The same hand run with every npn at m = 2.40 gives the following at -10 dBm.

| Corner | m = 1.305 (uA) | m = 2.40 (uA) |
|---|---|---|
| tt | 2.660 | 2.647 |
| ss_cold | 2.245 | 2.231 |
| ff_hot | 2.352 | 2.475 |

With the new tie a larger npn costs little, and at ff_hot it gains.

## Whole macro

These runs use the macro's configuration and so the kit's npn (above), behind the network of the hand view, extracted multiplier and limiter, 2026-12-24.

| Corner | rf at -10 dBm: rail_rise_mv, alive | strong at 0 dBm: rail_max_v, settled, alive |
|---|---|---|
| tt | -0.236 mV (held balance -2.296 uA, pin -18.88 dBm), 0 | 1.803 V, not settled after six attempts (0.15 mV/us), 0 |
| ss_cold | -0.231 mV (-2.263 uA, -19.58 dBm), 0 | 1.4895 V, settled, 1 |
| ff_hot | -0.240 mV (-2.340 uA, -17.84 dBm), 0 | 1.637 V, not settled after six attempts (0.06 mV/us), 0 |

The commands are `signoff sim signoff/junco_wake.toml rf --corner CORNER -j 1 --at prf_dbm=-10` and `signoff sim signoff/junco_wake.toml strong --corner CORNER -j 1`. vreg stays at 1.1826 V, 1.206 V and 1.1616 V at -10 dBm, but the rail falls at every corner. At 0 dBm the rail now stays above the 1.40 V floor at every corner, ff_hot included (1.261 V before the new tie). At tt it creeps near the limiter's onset of about 1.80 V and at ff_hot near 1.64 V, and the bench does not accept either as settled, so the strong_field row reads 0 there. vreg is 1.2065, 1.2129 and 1.1714 V. Powered down and unloaded, the clamp bench gives no level at any corner, because the rail climbs into the limiter's range (to 2.19 V at ss_cold in its judged runs), and the limiter row has no value (note 'Multiplier: the diodes' vertical npn').

## Cells tried

Schematic cells from cells/multiplier_gen.tcl with `-npn copy` (the drawn wells whole, the npns renamed to the copy), each with its own network designed at tt for 2.5 uA into 1.40 V and driven at -10 dBm (`tclsh bench/cell_trial.tcl STAGES WIDTH [OPTIONS]`, 2026-12-24). The schematic lacks the extraction's wiring, and its pin is less capacitive (19.8 - j302.7 Ohm against 11.28 - j231.6 Ohm drawn for N = 12, W = 9 um), so its currents differ from the drawn cell's. It ranks the cells and does not give their margins.

| N | W (um) | L (um) | Pin at 2.5 uA (Ohm) | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|---|---|---|
| 12 | 10 | 0.35 | 16.87 - j283.1 | 3.084 | 1.749 | 2.495 |
| 12 | 9 | 0.35 | 19.84 - j302.7 | 3.057 | 1.903 | 2.457 |
| 12 | 8 | 0.35 | 23.88 - j325.5 | 3.000 | 2.031 | 2.384 |
| 12 | 7 | 0.35 | 29.35 - j352.3 | 2.890 | 2.121 | 2.263 |
| 12 | 6 | 0.35 | no design point, the pin and coil loss pass 50 Ohm | | | |
| 12 | 8 | 0.50 | 19.18 - j288.0 | 2.707 | 1.724 | 2.011 |
| 13 | 8 | 0.35 | 20.28 - j301.4 | 3.008 | 1.861 | 2.534 |
| 11 | 8 | 0.35 | 29.92 - j353.3 | 2.845 | 2.142 | 2.061 |

A narrower diode trades ff_hot for ss_cold, as in attempt 3, and more or fewer stages or a longer diode lose at one outer corner or both. W = 8 um was therefore drawn (layout/multiplier.tcl and the generator at 8 um, DRC and LVS clean, 28184 um2) and its network designed on the extracted view with the copy (13.32 - j246.3 Ohm). It gives 2.633, 2.296 and 2.268 uA at tt, ss_cold and ff_hot at -10 dBm, and 3.051 and 2.761 uA at ss_cold and ff_hot at -9 dBm (`tclsh bench/lnet.tcl hand CORNER DBM`, 2026-12-24), so its margins at 2.5 uA are -0.27 dB at ss_cold and -0.47 dB at ff_hot. The worst corner moves to ff_hot and loses 0.16 dB against W = 9 um's -0.31 dB at ss_cold. The cell stays at W = 9 um, and the 8 um drawing was not kept.

## Why it falls short

On the hand view the held rail misses by 0.31 and 0.27 dB at ss_cold and ff_hot, much as the cell without the npn does behind the same network (2.263 and 2.173 uA). The held network detunes at ss_cold, where the pin takes -13.34 dBm against -12.48 dBm at tt, and at ff_hot the reversed drain junctions conduct. With the macro's own current at 0.25 uA, only ss_cold would still miss, by 0.01 dB.

The macro's benches cannot show this, because signoff takes kit devices only into a cell's views, and the kit's npn brings its capacitances with it. Behind a network for the cell as drawn, that view takes 6 to 7 dB less at the pin. Until the copy can enter the views, the macro's figures carry about 20 fF a pump node that the layout does not have.
