# POR on a falling rail

On the ramp down of startup cases 1 and 2 the rail falls at 75 mV/us (82 mV/us at ff_hot), and rst_n must be low before vreg passes 0.93 V. After the quiescent-current changes this held at tt and ss_cold but not at ff_hot, where vreg passed 0.93 V with the rail still at 1.06 V and por_ok fell 2.3 us later.

## Causes

A run of case 1 at ff_hot with its waveforms saved showed these, in order of size:

- The LDO drops out as soon as the rail starts to fall. The Miller capacitor holds n1 to vreg, while the driver MDRV needs n1 to follow the rail, and the 20 nA tail moves n1 by only about 11 mV/us. The driver and the pass device turn off, and vreg falls under the 2 uA load at about 34 mV/us from the start of the ramp.
- The shared vref sags from 0.571 to 0.494 V by the time vreg passes 0.93 V, against 0.555 V for the reference alone on the same ramp. The limiter's input pair (pfet, body on the rail) takes about 40 mV of that. The POR's threshold in vreg fell with it by 13 %.
- With the POR on an ideal vref, por_ok still fell 1.4 us late. The static assert level was 0.92 V, below 0.93 V, and the comparator and its second stage took about 1 us at 20 nA.
- The hysteresis switch MSA (nfet_01v8, gate on por_ok) lost its drive once the rail was near 1 V, and the sense node stayed up to 20 mV above the tap.

## Changes

- The POR makes its own vref. ib_por flows into a copy of the reference's vref branch (R2P, 0.35 x 10780 um, over MB0, an nfet_01v8_lvt 4/16 like Mn3), with 0.5 pF on the node. The POR no longer has a vref pin, and the loads of the shared vref cannot move its threshold. The tail, the second-stage load and the vreg_hi bias now mirror MB0.
- The second-stage load MC2N carries 40 nA, twice before.
- The divider asserts near 1.0 V at tt and releases near 1.05 V. The first cut had 0.93 and 1.03 V.
- XCT matches the ratio of the assert tap against XCB, the sense gates and the poly of both legs. A smaller XCT let the tap lag a slow rising vreg by 4 % at ss_cold (τ near 50 us), which raised the release to 1.12 V.
- MSA and MSR are nfet_01v8_lvt.
- rst_n is a latch powered from vreg (MRP, MRQ) and set from the vrect domain (MRN from rst, MRM from its inverse in series with MRM2, whose gate is the rail). Once the rail is below about 0.6 V the control logic's rst output falls toward 0.2 V, and the first-cut output stage then pulled rst_n up to the vreg that creg still held. The latch keeps the reset that was asserted on the way down, and the series device keeps a dying rail from releasing it.
- The ref_ok delay capacitor Mn11 is 14/20 instead of 10/20, so ref_ok waits for the POR's own vref to charge. Without it, ss_cold released at vreg 0.83 V.
- The startup bench integrates with gear. With the trapezoidal rule the control logic rang from one time step to the next once the rail was below 0.6 V, and single points of rst_n rose to 0.6 V.

## Result

From `signoff sim signoff/junco_wake.toml startup --corner CORNER` (schematic, 2026-12-24), with por_ok and the vreg crossing read from the same deck:

| Corner | por_ok falls before vreg passes 0.93 V (us) | rst_n released after the 1 us ramp (us) |
|---|---|---|
| tt | 2.9 | 45.8 |
| ss_cold | 3.4 | 85.5 |
| ff_hot | 0.1 | 47.8 |

reference_startup is met at every corner. The ff_hot margin is thin, and it rests on the lead of the speed-up divider and on the comparator's speed. The extra POR currents add about 30 nA to the macro's own current.

The POR's reference is a change to the plan's description of the POR (a comparator against the shared vref) and needs a review of the changed plan.
