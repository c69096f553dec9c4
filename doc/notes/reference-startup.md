# Reference start-up and ref_ok

## Design

The reference is a beta multiplier in weak inversion. Mn1 (one unit, 4/8 lvt) and Mn2 (K = 8 units) carry the same current set by the Mp1 and Mp2 mirror, and R1 (res_high_po, 3.7 MOhm) takes n·Vt·ln K, about 70 mV. vref is the Vgs of Mn3 plus the PTAT drop of a copy of the core current on R2. ref_ok comes from a current comparison. A unit PMOS copy (Mp4) pulls det up against Mn4, a two-unit copy of Mn1 with R3 on its source. At low current Mn4 sinks twice the copy and det is low. Near the operating point R3 limits Mn4 to about 0.73 of the core current and det rises to the rail. The threshold sits near half the core current and follows from the ratio of R3 to R1, not from vref. Two inverters give start (high while det is low) and ref_ok.

| Figure | tt, 1.5 V, 27 C | ss, 1.4 V, 0 C | ff, 1.65 V, 70 C |
|---|---|---|---|
| core current (nA) | 19.2 | 15.6 | 25.2 |
| vref (V) | 0.590 | 0.610 | 0.574 |
| supply current, outputs excluded (nA) | 77 | 68 | 93 |

The three outputs add 20 nA each at tt. vref is 0.597 V on a 1.8 V rail at tt because the lvt mirrors have a finite output resistance (about 26 mV/V at ss).

## Failure: premature ref_ok while the rail charges

With an empty cstore charged from 5 uA, the first cut let the rail park near 0.7 V at tt. The start-up device pulled pg to vss. This switched the PMOS copies on hard, so det rose and start fell within microseconds, while ng had barely moved. The ng node carries about 3.5 pF of gate (Mn2 alone is 256 um²), and the core then grew from below 1 nA at the rate that sub-nA currents can charge that node. ref_ok had already released the limiter hold, so the OTA saw vref far below the tap and switched the clamp on.

The fix moves the source of the start-up device from vss to ng. The start-up current now flows from the Mp2 diode into ng and charges the large node directly. With this change the rail reaches the limiter onset at tt and ss in 240 us from 5 uA. At ff_hot the rail still parks near 0.81 V for more than 150 us before the core current recovers, because ref_ok is still asserted early.

A detector on the PMOS side with the degeneration on the PMOS source was tried. It waits for ng correctly at tt, but at ff_hot det sits mid-rail on a 2 V rail and the hold stays engaged, and at ss_cold det is decided by leakage while the core is off. It was not kept.

Open points:
- ref_ok must not be asserted before ng has settled. A delay from the slow node (a copy of the Mn1 current charging a small capacitor) or a detector fed only from ng is the next step.
- The reference inverters use pfet_01v8, which does not switch below about 1 V at ss_cold.
