# Reference start-up and ref_ok

## Design

The reference is a beta multiplier in weak inversion. Mn1 (one unit, 4/16 lvt) and Mn2 (K = 8 units) carry the current set by the Mp1 and Mp2 mirror, and R1 (res_high_po, 3.7 MOhm) takes n·Vt·ln K, about 70 mV. vref is the Vgs of Mn3 plus the PTAT drop of a copy of the core current on R2.

While start is high, Mn6 (0.42/16) conducts from pg into ng. This pulls the mirror gates down and charges the large ng node at once. start is the inverse of det.

The ref_ok detector reads the core current from ng alone. Mn9, a half-unit copy of Mn1, feeds a local lvt mirror (Mp10, Mp4) that pulls det up against Mn4, a one-unit copy of Mn1 with R3 (8 MOhm) on its source. At low current Mn4 sinks twice the copy and det is low. Near the operating point R3 limits Mn4 to about 0.73 of the copy and det rises to the rail. The trip point sits near a third of the core current and follows from the ratio of R3 to R1 and the device ratios, not from vref. Because ng is the Mn1 diode node, the detector sees the real Mn1 current even while ng is still charging.

Once det is high, Mp11 (a core copy) charges the gate of Mn11 (10/20), and ref_ok follows through two inverters when that node passes the threshold of Mp12 and Mn12. The delay is 46 to 57 us after a 1 us ramp. It gives the vref node time to charge, because vref has 0.5 to 1.2 pF of gate load in the macro and only 20 nA to charge it. The delay and the vref slew both scale as C/I, so they track over the corners. Mn10 empties the delay node whenever start is high, so every restart of the core restarts the delay.

Every inverter pull-up is pfet_01v8_lvt, so ref_ok switches rail to rail at 1.1 V and above at ss_cold. At 1.0 V at ss_cold the core runs at 13 nA with vref at 0.52 V, start stays high and ref_ok stays low, which is the intended state.

## Figures

The reference alone, outputs into diode-connected nfets, after a 1 us ramp and 280 us of settling:

| Figure | tt, 1.5 V, 27 C | ss, 1.4 V, 0 C | ff, 1.65 V, 70 C |
|---|---|---|---|
| core current (nA) | 19.8 | 16.9 | 24.5 |
| vref (V) | 0.590 | 0.610 | 0.574 |
| supply current, outputs excluded (nA) | 99 | 83 | 132 |
| ref_ok after the ramp starts (us) | 28.6 | 29.1 | 29.7 |

The three outputs add about 20 nA each at tt. vref is 0.580 V on a 1.95 V rail at ff_hot.

The startup bench (`signoff sim signoff/junco_wake.toml startup`) gives:

| Corner | released | iref_na |
|---|---|---|
| tt | 0 | 19.76 |
| ss_cold | 0 | 16.89 |
| ff_hot | 0 | 24.46 |

At all three corners rst_n no longer rises early while the rail comes up. The remaining early releases are on the ramp down of cases 1 and 2, described below, and at ff_hot also in case 3.

## Figures after the mismatch sizing

The mirrors are now stacks of four W/L 0.42/20 devices and the core pair is at L = 16 um (note 'Reference and LDO pair sized for mismatch'). With Mn11 at 10/20, ref_ok came 32.3, 36.3 and 33.2 us after the 1 us ramp starts at tt, ss_cold and ff_hot (startup bench, case 1, schematic, 2026-12-24), against about 28 us in the first cut. Mn11 is now 14/20, so that ref_ok also waits for the POR's own copy of vref (note 'POR on a falling rail'), and ref_ok comes at 45.8, 57.4 and 47.8 us. rst_n is released at 45.8, 85.5 and 47.8 us. The core settles with a time constant near 25 us, so vref still rises by about 1.5 % after ref_ok. The 3 us of bias settling in the wake budget is not met. The reference stays on in power-down, so the wake row does not see this time.

## Failure: det held high by the rail at ff_hot

With the smaller detector devices, case 3 of the startup bench (an empty cstore charged from 5 uA) never started the core at ff_hot. det and dm followed the rail while no core current flowed, so start stayed low and the rail rose to 2.48 V with vref at 0.18 V. det is coupled to the rail by about 10 fF (the gate of Mp8 to its n-well and the drain of Mp4), and the smaller Mn4 left only a few femtofarads to vss, while the leakage of Mn5 is far below the 100 pA that a 10 mV/us rail drives through that coupling. XCD (5 x 5 um MIM, 50 fF) from det to vss holds det low, and case 3 now starts at every corner.

## Failure: ref_ok asserted while the core was still starting

The first detector compared a pg copy (Mp4) with Mn4 on ng. While the loop grows from a small current, Mn2 carries about K times the Mn1 current, because the drop on R1 is still negligible. The pg copy then exceeds Mn4 by a factor of four and det rises as soon as any current flows. On the 100 us ramp det was high with the core at 3.5 nA and the rail at 0.9 V. Start-up ended, and the core then grew slowly from there.

The fix feeds the detector from ng only, through the local mirror described above. A detector on ng cannot be fooled by the pg side, because Mn1 is the diode that sets ng.

## Failure: POR released against a vref that was still charging

With a settled core after 2 us on the 1 us ramp, vref was still 0.29 V at 5 us and 0.52 V at 20 us. The LDO regulates vreg to a fixed multiple of vref and the POR trips at 1.72 times vref, so the POR released rst_n with vreg near 0.55 V. ref_ok was high at that point and did not hold the release. The delay on ref_ok fixes this. At ref_ok vref is within 1 % at tt and within 7 % at ss_cold.

## Attempts that were not kept

- Injecting from vrect into ng instead of from pg. With the old detector the core latched at 56 nA. With the new detector it does start, but pg stays near the rail for tens of microseconds, because only the core current discharges the mirror gates.
- A switched precharge branch (a pg copy of about 20 times Mp3 into a scaled copy of R2 and Mn3) that was active between det and ref_ok. Its current follows pg exponentially, and pg is still up to 0.15 V low just after start ends. vref overshot to 0.8 to 1.0 V and then relaxed for tens of microseconds, which drove vreg to 1.3 to 1.45 V.

## Open points

- Ramp down of cases 1 and 2. The rail falls 75 mV/us (82 mV/us at ff_hot), and rst_n is still high when vreg passes 0.93 V with the rail near 1.0 V at tt (1.17 V at ff_hot). vref sags by about 60 mV in the macro at that point, against 20 mV for the reference alone, and about half of the sag comes from the limiter input. The sag is not the cause, however. With the LDO and the POR fed from an ideal 0.59 V the early release at tt is unchanged (rst_n high at vreg 0.916 V with the rail at 0.97 V), so the POR does not assert reset at that rail and slew. ref_ok cannot cover this, because the core current is still above 85 % there, and a rail threshold from stacked Vgs tracks the process the wrong way (1.40 V at ss_cold, 1.16 V at ff_hot).
- Case 3 at ff_hot. The bench starts from a DC operating point with the rail near 0.93 V, where rst_n is already high with vreg at 0.66 V. This is a state of the POR at low rail and not a start-up of the reference.
- The core has a time constant of about 8 us near its operating point (3.3 pF on ng at 20 nA, with a loop gain of 1/(1 + ln K)). It settles within 10 % about 8 us after the 1 us ramp, and ref_ok comes after about 28 us. This misses the 3 us that the wake budget gives the bias. Meeting it needs less gate area on ng or a buffered vref, and both conflict with the mismatch sizing and the current budget.
