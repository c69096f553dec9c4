# Wake at the crossed corner, attempt 4: a higher vreg_hi

## Change

vreg_hi is the POR's stack of MV1 (gate on vreg) over the diode MV2 against a 2.5 nA pull-up, and boost ends when it trips. Both devices were narrowed from W/L 6/2 to 3/2, 2/2, 1.5/2 and 1/2, which raises the trip by about 2 nVt ln(6/W). The climb after boost then starts higher at every corner.

## Runs

Replays of the wake transient as in attempt 1 (decks not kept), the 3 um case with the POR's MNG and MNF moved next to ok_b, and the whole wake bench at 2, 1.5 and 1 um as in attempt 3, 2026-12-25, schematic reference, LDO and POR.

| MV1 and MV2 width | tt wake, peak | ss_cold wake, peak | ff_hot wake, peak | ff, 70 C, passives high, wake |
|---|---|---|---|---|
| 6 um (design) | 14.66 us, 1.255 V | 16.81 us, 1.297 V | 12.94 us, 1.230 V | 22.64 us |
| 3 um | 13.12 us, 1.255 V | 15.12 us, 1.301 V | 11.70 us, 1.226 V | 20.69 us |
| 2 um | 12.23 us, 1.257 V | 14.01 us, 1.302 V | 11.00 us, 1.224 V | 19.67 us |
| 1.5 um | 11.33 us, 1.258 V | 12.77 us, 1.305 V | 10.49 us, 1.224 V | 18.92 us |
| 1 um | 9.42 us, 1.257 V | 11.31 us, 1.313 V | 9.80 us, 1.228 V | 17.84 us |
| 1 um, whole bench | 9.65 us, 1.256 V | 11.48 us, 1.311 V | 9.84 us, 1.227 V | 17.99 us |

The replays start from the bench's power-down state of the design, and at 1.5 um the whole bench at tt, which settles its own, wakes faster than the replay. On the whole bench:

| MV1 and MV2 width | tt wake, peak | ss_cold wake, peak | ff_hot wake, peak | ff, 70 C, passives high, wake |
|---|---|---|---|---|
| 2 um | 12.33 us, 1.257 V | 14.20 us, 1.302 V | 11.00 us, 1.224 V | 19.74 us |
| 1.5 um | 6.93 us, 1.240 V | 13.08 us, 1.304 V | 10.52 us, 1.224 V | 19.02 us |

At 2 um row model_release misses at every corner (30.7, 53.1 and 33.8 mV) and model_wake at ff_hot (27.6 %). At 1.5 um model_release misses at every corner (53.2, 47.5 and 31.4 mV) and model_wake at tt and ff_hot (41.3 and 26.2 %).

On the whole bench at 1 um the model's boost ends at 1.079, 1.173 and 0.950 V (tt, ss_cold, ff_hot), and rows model_release (57.2 mV at ss_cold, limit 30 mV) and model_wake (24.3 % at ff_hot, limit 20 %) are missed. The other crossed corners wake in 6.66 us (ss, 0 C, passives low) and 9.87 us (ff, 70 C, passives low, 1.5 V). The power-down and quiescent currents and the start-up bench gave the same verdicts as the design. With MTB at 10 or 11 um, the stack at 3 or 4 um and the POR stack reordered, the crossed corner wakes in 18.3 to 19.6 us and tt peaks at 1.258 to 1.260 V.

## Why it falls short

The stack's trip moves with the nfet threshold over the corners, so raising it enough for the crossed corner (19.74 us on the whole bench at 2 um) also ends the boost near 1.17 V at ss_cold. The missed wake_peak at ss_cold grows from 1.297 to 1.311 V, and the model, whose climb after boost was fitted on the lower levels, drifts out of model_release and model_wake at every width tried. A boost end taken from vref would not spread this way.
