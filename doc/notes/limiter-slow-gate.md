# Limiter: the clamp gate slewed too slowly on a 10 nA floor

## What failed

With the new deep n-well tie the multiplier alone drives the rail above the limiter's onset at 0 dBm. The macro's clamp bench (bench/clamp.tcl, powered down and unloaded) then read a held current of +0.20 uA at a held 1.95 V at tt, so the rail would have settled near 1.97 V at tt and 2.17 V at ss_cold, above the 1.95 V limit of row limiter. At the end of the bench's settling run at 1.95 V (carrier off, 150 us, tt) the clamp gate (xdut.xlim.out) stood at 0.41 V with the tap 55 mV above vref, so the 40/0.5 clamp sank well under a microamp.

## Cause

The gate had not stopped. It was still rising at the end of the settling run:

| Time in the settling run (us) | 50 | 100 | 125 | 149 |
|---|---|---|---|---|
| clamp gate, C3 at 3 pF (V) | 0.163 | 0.311 | 0.365 | 0.410 |
| clamp gate, C3 at 1.5 pF (V) | 0.299 | 1.319 | 1.317 | 1.302 |

Hand runs of the bench's own settling deck at tt (rail forced to 1.95 V in 1 us through 10 ohm, extracted limiter, the smaller C3 by dropping one of its two MIM units from the extracted netlist), 2026-12-24. With the rail held for 600 us instead of 150 us, the 3 pF version reached 1.28 V by 300 us and sank 3.9 mA.

The hold device keeps the gate at vss until Mn9 releases it, 1.8 us into the run, after the rail has already risen. The OTA must then charge the Miller capacitor (C3, from the gate to vrect) from zero with its output current. Since the quiescent cut, that current is the 10 nA of ib_lim, because the 0.42/16 replica adds nothing below a gate of about 0.45 V. At 3 pF this is about 3 mV/us, and the gate needs some 0.5 V (tt) to 0.6 V (ss_cold) before the clamp takes the multiplier's few microamps. The bias was not the cause. ib_lim sat at 1.09 V, vref at 0.603 V and ref_ok high, and the hold was at vss, so Mn8 was off. The limiter's own onset bench is a DC sweep and cannot show a slew.

That bench fed ib_lim from 2 V through 80 MOhm, about 11.3 nA at tt, where the reference's pfet stack gives 9.93 nA at a 1.8 V rail in the macro. It now feeds 10 nA from the rail. The onset moved by less than 0.5 mV at every corner (1.8049 to 1.8051 V at tt, 1.8052 to 1.8053 V at ss_cold, 1.8048 to 1.8053 V at ff_hot), and the rail at 1 mA did not move (1.819, 1.818 and 1.823 V).

## Fix

C3 is now one 26.9 x 26.9 MIM unit (1.5 pF) instead of two, in the schematic and in layout/limiter.tcl. The OTA's floor and the divider are unchanged, so the quiescent current is unchanged. The smaller C3 moves the loop's unity-gain frequency up and costs phase margin, which still exceeds the 45 degree limit. The smaller Miller current also lifts the gate less on a rising rail. The start-up peak was not rerun with C3 at 3 pF on the 10 nA floor, so its change is not known.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| limiter phase margin, worst of 10 uA to 1 mA (deg) | 66.4 | 69.4 | 62.4 | at least 45 |
| limiter phase margin with C3 at 3 pF, from doc/quiescent.md (deg) | 78.2 | 79.5 | 73.1 | |
| rail peak on a slow start (V) | 1.896 | 1.914 | 1.829 | at most 1.95 |
| rail low after a strong field (V) | 1.565 | 1.579 | 1.540 | at least 1.40 |

`signoff sim signoff/junco_wake.toml limiter_loop --corner CORNER -j 1` and `limiter_start`, extracted limiter, schematic reference, LDO, POR and logic, 2026-12-24.

The limiter's own configuration passes with the drawn C3 of one unit: DRC clean, LVS matched, and the three planted faults caught. Its layout measures 72147 um2 with 485.4 fF of wiring capacitance. The fault patches apply to the new files without offsets and were left as they are.

| Corner | onset (V) | rail at 1 mA (V) | Limit |
|---|---|---|---|
| tt | 1.8051 | 1.8191 | onset 1.65 to 1.95, 1 mA at most 1.95 |
| ss_cold | 1.8053 | 1.8182 | |
| ff_hot | 1.8053 | 1.8231 | |

`signoff run signoff/limiter.toml -j 1`, extracted limiter, 2026-12-24.

## The clamp bench after the fix

The limiter now takes over inside the settling run, and the held current at 1.95 V is -4136 uA (tt) and -4985 uA (ss_cold) with the clamp fully on. At ff_hot the first judged level, 1.766 V, already reads -1534 uA. The bench's search then brackets the knee where the limiter takes over, but it gives no figure, because the held current before the release never agrees within 20 nA over its last two windows of 100 cycles.

| Corner | Held levels of the judged runs (V) and held current there (uA) | Last level (V) | Held current there, early and late (uA) | Trend (mV/us) |
|---|---|---|---|---|
| tt | 1.800 (-56.4), 1.725 (+2.79), 1.7625 (+1.76), 1.7813 (-0.60), 1.7765 (+0.34) | 1.7782 | -0.030, +0.017 | +0.18 |
| ss_cold | 1.800 (+1.08), 1.875 (-7.86), 1.8091 (+0.99), 1.8164 (+0.90), 1.8225 (+0.79) | 1.8487 | -0.171, -0.148 | -0.19 |
| ff_hot | 1.7656 (-1534), 1.7078 (-4.16), 1.6671 (+1.53), 1.6780 (+1.15), 1.6845 (+0.82) | 1.6883 | +0.519, +0.550 | +1.12 |

`signoff sim signoff/junco_wake.toml clamp --corner CORNER -j 1`, extracted multiplier and limiter, schematic for the other blocks, 2026-12-24. All three runs end with "the judged rail is not settled" after six attempts, so row limiter has no value. At ff_hot the search was still approaching the knee from below (+0.55 uA at 1.688 V), so the rail there lies between 1.688 and 1.708 V on this reading.

The held current drifts by about 47 nA per 100 cycles at tt at every level, also at 1.725 V where the clamp is idle, and the balance runs below the onset drift in the same way (6.00 to 6.14 uA at 1.35 V). The drift is therefore the multiplier's own settling, not the limiter's. The last attempt would be held for twice as long, but the bench allows no seventh.

The rail at 0 dBm nevertheless lies below 1.95 V at every corner. At tt and ss_cold the held current at the last level is within 0.2 uA of zero and the released rail moves by less than 0.2 mV/us. In the limiter's own configuration, the clamp takes 1 mA at 1.82 V or less at every corner (row clamp_sink), which is far more than the few microamps that the multiplier gives at 0 dBm.

Note that the settling run still starts with the rail forced up in 1 us. While the divider's lead holds the tap high for some tens of microseconds afterwards, the OTA drives the clamp gate up, and the gate is still coming down again at the end of the 150 us. Near the knee the held current therefore includes some clamp current that a slowly rising rail would not have, which moves the level found by the search down. At ff_hot the search read -4.16 uA at 1.708 V, while the limiter's own onset bench gives 1.805 V with vref at 0.6 V.
