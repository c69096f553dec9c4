# LDO reset draw against the field at -10 dBm

## What failed

With the reset state's draw in the model, the logic bench fails in two sequences at tt, on the RTL and on the gate netlist alike (`signoff sim signoff/junco_wake.toml logic --corner tt`, 2026-12-24, 6 failures in each view). After vreg is forced down to 0.6 V, and on a power-up from an empty rail with pd low, rst_n is never released. vreg stops at 0.98 V and the POR does not decide.

## Cause

While the LDO is enabled and rst is high, its raised tail and its 1 uA bleed on vreg draw 1.28 uA more from the rail than the awake state (iq_reset_a from the LDO run at tt). With the 2 uA load and the awake draw of 0.49 uA, the reset state needs about 3.8 uA. The multiplier behind the held network at -10 dBm gives 3.45 uA at a 1.0 V rail and 3.28 uA at 1.1 V in the model, which agrees with the extracted cell within 2 % at 1.40 V (row model_held). The rail therefore stops near 1.0 V, and vreg stays below the POR's release level of 1.069 V.

The same stall was seen on transistors in a scratch copy of the wake deck at tt, with the rail fed by the model's field current as a function of the rail in place of the carrier and pd low from an empty rail. The rail rose to 1.084 V and then fell back to 1.050 V, vreg stayed between 0.93 and 1.03 V, and por_ok and rst_n stayed low for the whole 700 us run. The deck is not kept. With the reset draw set to zero in a copy of the model's parameter file, the logic bench passes at tt with no failures.

## Fix

The bleed and the raised tail must fit in the field's margin over the awake draw at the POR's release rail, which is about 0.8 uA at tt. Both were made smaller: MTB gives 40 nA more tail (W/L 4/4, was 10/4) and MBL a 0.2 uA bleed (W/L 10/2, was 50/2). The LDO run then reads iq_reset_a 0.29 uA at tt (1.16 uA before), and the logic bench passes at tt with no failure on both views (`signoff sim signoff/junco_wake.toml logic --corner tt`, 2026-12-24). The power-up with pd low releases 349.6 us after the carrier comes on, and the falling vreg 278.8 us after the force is released. The transistor check of the stall above has not been run again with the smaller draw.

The price is phase margin while rst is high at a 0.2 uA load. The ldo_loop bench with rst tied high in a scratch copy gave these, at each corner (2026-12-24, schematic):

| Tail added, bleed | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 nA, 1 uA (before) | 50.0 deg | 53.2 deg | 47.4 deg |
| 60 nA, 0.5 uA | 48.3 deg | 51.4 deg | 45.1 deg |
| 40 nA, 0.2 uA (now) | 44.5 deg | 48.2 deg | 39.8 deg |
| none | 9.6 deg | 15.7 deg | 1.4 deg |

With 60 nA and 0.5 uA the model's reset draw was 0.61 uA at tt, and the power-up with pd low still stalled. The smaller tail also slows the climb it was added for: after a 10 us power-down the release at tt comes 10.2 us after pd falls (5.7 us with 100 nA, 26.2 us with no added tail), from a scratch copy of the wake bench with a 10 us pulse. The rows wake, wake_peak and wake_reset_once and the model's rows stay met at every corner (wake 4.31 us worst at ss_cold, wake_peak 1.247 V).
