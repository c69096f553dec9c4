# Sensitivity attempt 3: the cell chosen for the outer corners

## Cell

N = 12, diode W/L 9/0.35 um with two fingers, 20 x 20 um coupling and 32 x 32 um holding capacitors, pin capacitances as in doc/multiplier.md. The L-network was designed from the tt pin at 1.40 V and 4 uA (37.8 - j311 Ohm) and held (bench/lnet.inc). The quiescent current is today's (draw 2.97, 2.93 and 3.13 uA at tt, ss_cold and ff_hot).

## Runs

The multiplier alone behind the held network with the rail held at 1.40 V, at -11, -10 and -9 dBm (`make stages`, the N = 12 rows of doc/stages.md, 2026-12-24, schematic), and the whole macro at -10 dBm (`signoff sim signoff/junco_wake.toml rf --corner CORNER --at prf_dbm=-10`, 2026-12-24, schematic). `make sensitivity` (doc/sensitivity.md, 2026-12-24) finds the whole macro alive from -10.0 dBm at tt, -9.0 dBm at ss_cold and -8.25 dBm at ff_hot.

| Corner | Held rail current at -10 dBm (uA) | Margin, today's draw (dB) | Margin, 0.5 uA quiescent (dB) | Whole macro at -10 dBm: rail balance (uA), alive |
|---|---|---|---|---|
| tt | 3.12 | +0.18 | +0.78 | +0.185, 1 |
| ss_cold | 2.24 | -0.74 | -0.28 | -0.733, 0 |
| ff_hot | 2.40 | -1.66 | -0.23 | -0.673, 0 |

## Why it falls short

The diode is as narrow as ff_hot allows. A narrower one (W = 8 um) gains at ss_cold but loses more at ff_hot, where the reversed drain junctions conduct 29 uA at -0.7 V for W = 10 um and the rail current rises by only 0.45 uA per dB. A wider one gains at ff_hot and loses more at ss_cold, where the held network's detuning costs 1.5 dB more than at tt (the pin takes -13.1 dBm of the -10 dBm available, against -11.6 dBm at tt). The design point at 4 uA already takes the lowest network Q that an L-network from 50 Ohm can reach with this pin. With today's quiescent current both outer corners miss by 0.7 dB or more. With 0.5 uA the shortfall is 0.28 dB at ss_cold and 0.23 dB at ff_hot. From the slopes of the table, the held rail would meet the draw with a quiescent current near 0.25 uA at ss_cold and 0.4 uA at ff_hot.
