# LDO reset draw against the field at -10 dBm

## What failed

With the reset state's draw in the model, the logic bench fails in two sequences at tt, on the RTL and on the gate netlist alike (`signoff sim signoff/junco_wake.toml logic --corner tt`, 2026-12-24, 6 failures in each view). After vreg is forced down to 0.6 V, and on a power-up from an empty rail with pd low, rst_n is never released. vreg stops at 0.98 V and the POR does not decide.

## Cause

While the LDO is enabled and rst is high, its raised tail and its 1 uA bleed on vreg draw 1.28 uA more from the rail than the awake state (iq_reset_a from the LDO run at tt). With the 2 uA load and the awake draw of 0.49 uA, the reset state needs about 3.8 uA. The multiplier behind the held network at -10 dBm gives 3.45 uA at a 1.0 V rail and 3.28 uA at 1.1 V in the model, which agrees with the extracted cell within 2 % at 1.40 V (row model_held). The rail therefore stops near 1.0 V, and vreg stays below the POR's release level of 1.069 V.

The same stall was seen on transistors in a scratch copy of the wake deck at tt, with the rail fed by the model's field current as a function of the rail in place of the carrier and pd low from an empty rail. The rail rose to 1.084 V and then fell back to 1.050 V, vreg stayed between 0.93 and 1.03 V, and por_ok and rst_n stayed low for the whole 700 us run. The deck is not kept. With the reset draw set to zero in a copy of the model's parameter file, the logic bench passes at tt with no failures.

## Fix

Not made, since it is in the LDO. The bleed and the raised tail must fit in the field's margin over the awake draw at the POR's release rail, which is about 0.8 uA at tt. A smaller bleed, a bleed that stops once vreg_hi is high, or a bleed gated by boost would each do. The model keeps the reset draw, because the transistors show it.
