# POR: power-good release on mismatch

## What failed

The power-good comparator released reset too far below the settled vreg on mismatch. Its input pair was 4/4 on vref against 5.6/4 on fb (nfet_01v8_lvt), over a mirror of two pfet_01v8_lvt 8/8. A 30-seed run of the POR alone at ss_cold (ideal 20 nA into ib_por, vref held at 0.6 V, vreg at 1.2 V, rst high, fb ramped at 0.2 mV/us) put the trip of fb 10.2 mV below vref on average with a sigma of 2.18 mV, and the lowest sample 13.7 mV below. Three sigma is 16.7 mV of fb, or 2.8 % of vreg. Together with the spread of vref itself, a sample with a low vreg could release under 1.14 V. These runs are scratch decks (2026-12-24, schematic), not kept.

The same deck showed why the wake was slow. With fb ramped at 10 mV/us, the comparator decided 3.6 us after fb passed its static trip at ss_cold and ff_hot. The gb node slews on the difference current of the pair, which grows only with the overdrive.

## Fix

- The pair is 4/8 on vref and 4.4/8 on fb. With the raised tail the 1.1 ratio puts the trip 4.8 mV below vref at tt and 6.0 mV at ss_cold.
- The mirror is two pfet_01v8 8/12. The regular pfet matches about twice as well as the lvt one per area, and at 40 nA it stays saturated at ss_cold on a 1.40 V rail.
- The raised tail while rst is high is 35 nA (MGTB 7/16) instead of 15 nA.

On the same deck this gives a mean trip 7.3 mV below vref, a sigma of 1.68 mV and a lowest sample 10.0 mV below (30 seeds, ss_cold). The decision trails fb at 10 mV/us by 2.9 us at ss_cold, against 3.6 us before.

A 16 um long pair (sigma 1.37 mV) was not kept, because its gates would add about 0.1 pF to fb and to the shared vref.

## Failure on the way: a 105 nA raised tail

With MGTB at 21/16 the decision trailed fb by only 1.5 us. On the wake bench at ss_cold (`signoff sim signoff/junco_wake.toml wake --corner ss_cold`, 2026-12-24, schematic) reset was then released at 1.258 V while vreg was still climbing on the LDO's raised tail. Once rst fell, the LDO's tail dropped to 10 nA, vreg ran on to 1.292 V and was still falling at 1 mV/us 60 us after pd fell, so the bench stopped with "vreg not settled". The slower decision releases near the top of the LDO's climb instead (see note 'LDO: the held state').

## Result

The row reset_in_window_mismatch and the mismatch rows are in doc/quiescent.md, from the mc bench.
