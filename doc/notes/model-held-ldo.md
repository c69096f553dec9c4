# Model: wake and release against the held LDO

## What failed

After the LDO was changed to hold its first stage through power-down and to raise its tail and bleed vreg while rst is high, the model no longer followed the transistors through a wake. In the wake bench at ff_hot the model released rst_n 9.10 us after pd fell, against 2.50 us on transistors (row model_wake, 263 %). vreg at the POR's release was 52.5 mV low at tt and 50.8 mV low at ff_hot (row model_release, bound 30 mV).

## Cause

Probed in copies of the wake bench's deck and of the model's LDO run (tt and ff_hot, 2026-12-24, schematic LDO and POR):

- In the wake, boost ends on vreg_hi at 1.03 V (tt) and 0.91 V (ff_hot). While rst is still high, the raised tail then carries vreg up by about 100 mV within a microsecond. In the LDO run with rst held high, vreg reaches a first peak of 1.125 V at tt and 1.030 V at ff_hot about 1.3 us after boost.
- The POR's tap crosses its release level within 0.1 us of the end of boost and releases one delay later, 0.85 to 0.95 us after boost, on that fast rise.
- The model went from the end of boost straight to the approach on the normal tail, with its slow part of 20 to 55 us. At ff_hot the tap, led by the model's vreg of 0.87 V, stayed below the release level until that slow approach had reached about 1.0 V.
- With rst following por_ok, the LDO run's readings 10 and 20 us after boost fell into the dip after rst falls, so the old fit of the approach was taken from a vreg that was falling.

## Fix

The LDO run now holds rst high for 30 us after the enable. The held level is the first peak after boost, and the approach to it is fitted from vreg 0.1, 0.3 and 0.6 us after boost (blocks::approach_fit, which now takes its reading times). The approach on the normal tail is fitted from vreg 0.5, 10 and 20 us after rst falls, and the reset state's extra rail draw is read over the last 5 us of the hold. In the model, the LDO approaches the held level while rst is high and the settled level after it, and sets up the two parts of the approach again when rst changes.

With the fix, `signoff sim signoff/junco_wake.toml wake --corner CORNER` (2026-12-24) gives a wake 5.5, 5.2 and 7.5 % from the transistors' and a release level 8.4, 5.4 and 13.6 mV from theirs at tt, ss_cold and ff_hot, with the assert level within 6.0 mV. The LDO run takes the same number of transient iterations as before (62,131 against 62,154 at ff_hot).
