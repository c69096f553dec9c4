# POR: late assert on the rail's ramp down at ff_hot

## What failed

On the merged design, row reference_startup misses at ff_hot. In case 2 of the startup bench (rail up in 100 us, down at 82 mV/us) rst_n is still high for one point at vreg 0.929 V, and the bench asks for reset before vreg passes 0.93 V. The same deck on a copy of the merged design, with no change of this branch, gives the same miss (`signoff sim signoff/junco_wake.toml startup --corner ff_hot`, 2026-12-24, schematic).

## Cause

A copy of the deck with the waveforms written out shows vreg following the rail down in dropout at about 40 mV/us. It passes the POR's static assert level at ff_hot (0.944 V, from the model's POR run) at 227.45 us, and c4 and por_ok fall about 0.5 us later, at a vreg of 0.925 V with the rail at 0.99 V. Note 'POR on a falling rail' recorded 0.1 us of margin here. That margin is gone on the merged design, and which change took it was not traced.

## Tried and not kept

The second stage's pull-up MC2P was cut from 1/1 to 0.42/0.5, so that c1 has less gate capacitance to charge. Case 1 then missed as well, and vreg at the assert after a loss of the field fell from 1.009 to 0.953 V, so it was not kept.

Raising the assert level by about 15 mV would cover the delay, but it moves both taps of the divider, and XCT and XCB must then be matched again to the new ratio. That was not done here. The row stands as missed at ff_hot.

## Start-up figures

From `signoff sim signoff/junco_wake.toml startup --corner CORNER` on commit cedd1c3 (2026-12-24, schematic). released_low_v is new in the bench: the lowest vreg while rst_n is released on the power-ups of cases 1 and 2, before their rails ramp down. No row reads it.

| Corner | reference_startup | released_low_v (V) | vreg at the assert after a loss of the field (V) |
|---|---|---|---|
| tt | 1 | 1.202 | 1.058 |
| ss_cold | 1 | 1.265 | 1.092 |
| ff_hot | 0 (case 2) | 1.134 | 1.010 |

At ff_hot the power-up of case 2 (100 us ramp) releases reset with vreg at 1.134 V, below the 1.14 V window, while vref is still settling.

