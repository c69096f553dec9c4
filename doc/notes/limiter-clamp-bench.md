# Limiter: the clamp bench read the clamp's own collapse

## What failed

The first clamp bench took its operating point with the rail held at 1.95 V through 10 ohm and released it at 0 dBm. The hold sat at 1.83 to 1.87 V because the clamp drew about 11 mA through the 10 ohm, and the judged window read 1.37 to 1.39 V, below the 1.40 V floor of the regulation range. The row limiter was met without the bench ever showing the level that the limiter holds.

## Cause

At 0 dBm the multiplier is a weak source near the limiter's level. With the rail held by an ideal source, the multiplier and its network alone give the following mean currents into the rail over the second microsecond of carrier.

| Held rail (V) | tt (uA) | ss_cold (uA) |
|---|---|---|
| 1.70 | 7.90 | 8.39 |
| 1.80 | 5.47 | 5.99 |
| 1.90 | 3.02 | 3.55 |
| 2.00 | 0.56 | 1.11 |

These are from hand runs of four copies of the L-network and the schematic multiplier on the corner headers that signoff writes (reltol 1e-4, 1/40 of a period), 2026-12-24. The multiplier is close to 2.02 V (tt) and 2.05 V (ss_cold) behind 41 kOhm, so the limiter holds the rail with a few microamps in its clamp. The old start put milliamps in the clamp with its gate high. The Miller capacitor then carried the gate down with the rail after the release, and the OTA could only pull it off at its floor current, so the rail fell far below the clamp level (note 'Limiter: undershoot after a hard clamp').

## Fix

The operating point now puts the limiter at its own level at 0 dBm. The rail is fed from 2.02 V behind 41 kOhm, which matches the multiplier at tt, through a switch that opens 1 ns into the carrier. A feed cannot be pulled below the clamp level, and with the clamp missing it leaves the rail near 2.0 V, above the 1.95 V limit. The bench prints the rail mean over the judged window and over the same 100 cycles 1 us and 2 us earlier, as a trend in mV/us.

| Corner | rail_max_v (V) | trend, last us (mV/us) | trend, us before (mV/us) | feed at the operating point (uA) |
|---|---|---|---|---|
| tt | 1.798 | +0.05 | +0.08 | 5.43 |
| ss_cold | 1.871 | +0.53 | +0.68 | 3.72 |
| ff_hot | 1.701 | -5.29 | -6.71 | 7.03 |

`signoff sim signoff/junco_wake.toml clamp --corner CORNER`, extracted limiter, schematic for the other blocks, 2026-12-24. The feed matches the multiplier at tt only. At ss_cold the multiplier gives more than the feed, and the rail is still rising, by about 2 mV more if the trend keeps decaying as it does over the last two microseconds. At ff_hot it gives less, and the rail is still falling, so the figure is an upper bound of the settled level, which lies near 1.68 V on the same reading.

Unsteered, the operating point at ff_hot landed once on a false solution with the rail at -0.78 V, which the row took as met. The deck now sets a nodeset of 1.8 V on the rail, and it leaves the judged figure unprinted, so that the row fails, when the operating point puts the rail below 1 V.

Two earlier versions of the start were tried at tt on the schematic limiter. With a 2.0 V, 40 kOhm feed released at 1 ns the rail read 1.7996 V with a trend of +0.31 mV/us. With that feed left on for the first 1.5 us, the clamp took the feed and the carrier together, and the rail was still falling by 1.9 mV/us at the end (1.8047 V at tt, 1.8769 V at ss_cold), so the feed is now cut at once.

## A missing clamp device at 0 dBm

With the clamp's drain left unconnected in the schematic and the layout alike, the row still read 1.819 V at tt (`signoff sim signoff/junco_wake.toml clamp --corner tt` on a copy with that change, extracted limiter, 2026-12-24). With the rail above the onset, the OTA drives the gate net to the rail, and the 0.42/16 replica then conducts a few microamps through the bias mirror, which is as much as the multiplier gives at 0 dBm. The limiter's own bias branch is then the clamp, so the 0 dBm row cannot tell a missing clamp device. The row's planted fault is an OTA input taken from the wrong joint of the divider instead, which leaves the rail to the multiplier (2.010 V at tt, on a copy with that patch, 2026-12-24). The clamp device itself is only exercised by stronger feeds, as in case 2 of the limiter_start bench.

## With the drawn multiplier

The feed of 2.02 V behind 41 kOhm was fitted to the first cut's multiplier. The drawn multiplier, behind the L-network designed from its extraction, is much weaker at 0 dBm, so the rail fell by 9.4, 10.3 and 16.3 mV/us through the judged window at tt, ss_cold and ff_hot, and the row read a rail that had not settled (1.837 V worst, ss_cold).

The bench no longer uses a feed. It is now a command bench (bench/clamp.tcl) that finds the rail's own level at 0 dBm, powered down and unloaded:

- The rail is held at 1.40 V with the carrier on, from the even split of the pump nodes, for 1 us, and then at 1.65 V for 0.8 us. The held current at each level (positive where the multiplier gives more than the macro takes) puts a line through zero, which aims the judged run. Both levels lie below the limiter's onset, where a held rail leaves the limiter's loop at rest.
- The judged run starts from the even split of that level, holds the rail there for 1 us and then releases it for 0.6 us. The held current over its last two windows of 100 cycles must agree within 20 nA, and with the slope of the first run it must put the settled level within 5 mV of the start. A start that misses is moved once, and the figure is withheld if the second one misses too.

| Corner | Held at 1.40 V (uA) | Held at 1.65 V (uA) | Judged level (V) | Held there (uA) | Offset (mV) | Trend (mV/us) | rail_max_v (V) |
|---|---|---|---|---|---|---|---|
| tt | +5.49 | -0.52 | 1.6285 | +0.032 | +1.3 | +0.07 | 1.629 |
| ss_cold | +5.89 | -0.12 | 1.6448 | +0.062 | +2.6 | +0.12 | 1.645 |
| ff_hot | -0.91 | -6.81 | 1.3616 | +0.017 | +0.7 | +0.02 | 1.362 |

`signoff sim signoff/junco_wake.toml clamp -j 3`, extracted multiplier and limiter, schematic for the other blocks, 2026-12-24; each corner took about 6 minutes on one core. The pin absorbs about -2.2 dBm of the 0 dBm available at every corner.

The row is met by the multiplier alone. The rail settles more than 150 mV below the limiter's onset (1.80 V), so the clamp is idle at 0 dBm, and no fault of the limiter can fail this row. Both limiter faults planned for it (the clamp's drain left open, the OTA input on the wrong joint of the divider) stay in the macro's configuration as listed misses, and the limiter's own configuration catches them: the clamp's drain left open fails a new row, clamp_sink (the rail at 1 mA of clamp current must stay at or below 1.95 V; 1.818, 1.819 and 1.823 V at ss_cold, tt and ff_hot, extracted), and the wrong joint fails the onset row. The clamp is exercised by fed currents in the limiter_loop and limiter_start benches.

At ff_hot the rail settles at 1.36 V, below the 1.40 V floor of the regulation range. That failure belongs to the multiplier and has its own note ('Multiplier: the rail sags in a strong field').

Two versions of the search were tried at tt before this one. With held levels of 1.60 and 1.70 V, the level at ff_hot lay far below both of them (held current -5.5 uA at 1.60 V). With three levels of 1.30, 1.50 and 1.70 V, each step held for 0.6 us, the later levels had not settled (the held current at 1.50 V moved by 0.22 uA in the last 100 cycles), and the first judged start at tt missed its level by 9.0 mV, so the search needed a second judged run and took 10.4 minutes.

## Settling at each level

The bench above took 8 to 9 minutes a corner in CI and ran once more at every corner for each of the two listed faults, about 75 core-minutes of the CI's 164. Shortening its holds showed a flaw in its start as well.

Every carrier run started the macro's own nodes from one settling run with the rail held at 1.40 V. When the rail then steps to 1.62 V, the reference and the limiter keep charging from it for tens of microseconds, and that charge reads as a held current that drifts. Two runs at tt held near 1.625 V from the same even split of the pump nodes show the size of it (the second a hand run of the bench's decks with the settling level changed, not kept, 2026-12-24). With the macro settled at 1.40 V the held current was +0.047 uA after 1 us and still rising (the old judged run), and with the macro settled at 1.625 V it was +0.157 uA after 0.7 us and falling by less than 1 nA per 50 cycles. The difference of 0.11 uA is about 4.5 mV of rail on a slope of 24 uA/V. In the old judged runs the held current rose between the last two windows before the release at tt and ss_cold (+0.040 to +0.047 uA and +0.068 to +0.080 uA), where the pump nodes alone make it fall, and the released rail still rose by 0.14 and 0.20 mV/us.

The bench now settles the macro, powered down with the carrier off, at the rail of each carrier run (150 us, about 5 s each), and each run starts from that state and the even split of its own level:

- Each of the two levels, now 1.35 and 1.65 V, is held in its own run for 300 cycles. The held current over the last 100 cycles aims the judged run.
- The judged run holds its level for 600 cycles and then releases the rail for 500 cycles. The limits are those of the old bench: the held current over the last two windows of 100 cycles before the release must agree within 20 nA and put the settled level within 5 mV of the start, and the rail mean over the last 100 cycles is compared with the one 0.4 us earlier as a trend.

Restarting the pump nodes from the end of a carrier run was not tried, because such a restart loses the carrier's phase (note 'Multiplier: settled start of the efficiency bench').

| Corner | Held at 1.35 V (uA) | Held at 1.65 V (uA) | Judged level (V) | Held there, early and late (uA) | Offset (mV) | Trend (mV/us) | rail_max_v (V) |
|---|---|---|---|---|---|---|---|
| tt | +6.692 | -0.450 | 1.6311 | +0.0082, +0.0040 | +0.17 | -0.01 | 1.6315 |
| ss_cold | +7.079 | +0.016 | 1.6507 | -0.0401, -0.0455 | -1.93 | -0.10 | 1.6510 |
| ff_hot | +0.280 | -7.136 | 1.3613 | -0.0066, -0.0096 | -0.39 | -0.04 | 1.3616 |

`signoff sim signoff/junco_wake.toml clamp --corner CORNER -j 1`, extracted multiplier and limiter, schematic for the other blocks, 2026-12-24, each corner settled at the first attempt. The pin absorbs -2.15, -2.14 and -2.23 dBm. The level at tt and ss_cold lies 6.6 and 10 mV above the old bench's 1.625 and 1.641 V, which carried the drift above, and ff_hot (old 1.362 V) moves by less than 1 mV.

| Corner | rail_max_v, old and new (V) | Old bench, CI (s) | Old bench (s) | New bench (s) | Time points, old and new |
|---|---|---|---|---|---|
| tt | 1.6249, 1.6315 | 485 | 445 | 242 | 130840, 71470 |
| ss_cold | 1.6410, 1.6510 | 548 | 564 | 260 | 133951, 73157 |
| ff_hot | 1.3623, 1.3616 | 484 | 365 | 212 | 125618, 68618 |

The old bench was run with the same command on a copy of the project from before this change. The wall times were taken on a machine shared with other runs, where the time a point took varied by up to a third between runs, and the two ff_hot runs were made side by side. The number of time points, which the step of 1/40 of a period fixes, is the steadier measure, and the new bench computes 45 % fewer of them at every corner, against two more settling runs of about 5 s.

A first version kept the levels at 1.40 and 1.65 V and held the judged level for 500 cycles. It gave the same levels within 3.5 mV, but the held current moved by 12 to 15 nA between its last two windows at every corner and the start at ff_hot missed its level by 3.7 mV, which left little of the 20 nA and 5 mV limits. At ff_hot the settled level lies below 1.40 V, so the line through 1.40 and 1.65 V reached it only by extrapolating.

## Held levels at the limiter's knee

With the deep n-wells on the hold nodes the multiplier alone pushes the powered-down rail past the limiter's onset at 0 dBm, and the bench's search then works at the knee. Three faults of the search showed there, at tt on the merged design (scratch runs of the strong and clamp benches, 2026-12-24 and 25): two close levels read in the wrong order because the held current wanders by more than it changes between them, the line through them then aimed far outside the pair, and a level that landed was refused because its held current still crept by about 50 nA a hundred cycles. The pair now falls back to the outermost two levels, the aim stops one span beyond the pair, a level that lands with its current still creeping is held again for twice as long (up to 2400 cycles), and inside a bracket narrower than 20 mV a creep that moves the level by less than 1 mV counts as steady. A rail that the multiplier cannot feed even at the 0.8 V floor is reported as starved and not alive.

In the CI run of 2026-12-25 the clamp bench settled at 1.778 V at tt and gave no value at ss_cold and ff_hot after six attempts (last levels 1.849 and 1.689 V), and each corner took about 20 minutes. The search has to settle in fewer, shorter runs before the row can stand in CI's budget. The strong bench, awake and loaded, did not settle at tt at 0 dBm in the same run either (last level 1.731 V, still rising 1.3 mV/us).
