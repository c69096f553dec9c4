# Model: the held climb on the merged design

## What failed

On the merged design the model released reset too early. The wake bench gave a model wake 28.0 % short at tt and 35.4 % short at ff_hot (row model_wake, bound 20 %), and a release level 37.5, 55.1 and 39.8 mV low at tt, ss_cold and ff_hot (row model_release, bound 30 mV). These are from `signoff sim signoff/junco_wake.toml wake --corner CORNER` on 2026-12-24, on the schematic before the POR change of note 'POR: power-good release on mismatch'.

## Cause

With rst high the raised tail slews the LDO's amplifier, and vreg climbs at a nearly constant rate past its settled level (note 'LDO: the held state'). In the model's LDO run at tt (with a trial power-good comparator of this branch), vreg was 1.009, 1.160 and 1.258 V 0.6, 6 and 12 us after boost, against 1.199 V settled. At ss_cold and ff_hot on the merged design it was 1.279 and 1.197 V at 12 us, against 1.218 and 1.180 V. The gap at 12 us is negative, so blocks::approach_fit fell back to one exponential through the 0.6 us reading, with a time constant of 1.6 us. The model's vreg then reached the power-good level within a few microseconds of boost, while the transistors' climb took about 7 us, and the model stopped at the settled level while the transistors' vreg went on above it.

## Fix

blocks::held_fit takes the held approach apart where vreg has passed its settled level 12 us after boost. The slew is the rate from 0.6 to 6 us, the fast part is the jump that is left at 0.6 us, and the rest closes with the single time constant, at no more than the slew. The model climbs toward the 12 us reading (ldo_held_peak_v) instead of the settled level while rst is high. Where vreg does not pass its settled level, the two exponentials stand and no slew applies.

The model was replayed in Icarus on the parameter files and LDO logs of three wake runs: tt with the power-good comparator's raised tail at 105 nA, ss_cold with the comparator as it now stands, and ff_hot on the merged design. Its wake came within 0.9, 14 and 0.5 % of the transistors' in the same run, and its release level within 11, 15 and 16 mV. The rows at every corner on the design as it now stands are in doc/model.md.
