# POR: power-good release on mismatch

## What failed

The power-good comparator released reset too far below the settled vreg on mismatch. Its input pair was 4/4 on vref against 5.6/4 on fb (nfet_01v8_lvt), over a mirror of two pfet_01v8_lvt 8/8. A 30-seed run of the POR alone at ss_cold (ideal 20 nA into ib_por, vref held at 0.6 V, vreg at 1.2 V, rst high, fb ramped at 0.2 mV/us) put the trip of fb 10.2 mV below vref on average with a sigma of 2.18 mV, and the lowest sample 13.7 mV below. Three sigma is 16.7 mV of fb, or 2.8 % of vreg. Together with the spread of vref itself, a sample with a low vreg could release under 1.14 V. These runs are scratch decks (2026-12-24, schematic), not kept.

The same deck showed why the wake was slow. With fb ramped at 10 mV/us, the comparator decided 3.6 us after fb passed its static trip at ss_cold and ff_hot. The gb node slews on the difference current of the pair, which grows only with the overdrive.

## Fix

- The pair is 4/8 on vref and 5/8 on fb (nfet_01v8_lvt). The 1.25 ratio puts the static trip 6.0 mV below vref at tt, 7.2 mV at ss_cold and 5.6 mV at ff_hot.
- The mirror is two pfet_01v8_lvt 8/12 (96 um2 each).
- The raised tail while rst is high is 35 nA (MGTB 7/16) instead of 15 nA.

On the same deck this gives a mean trip 7.4 mV below vref at ss_cold, a sigma of 1.70 mV and a lowest sample 10.0 mV below (30 seeds). The decision trails fb at 10 mV/us by 2.1 us at ss_cold, against 3.6 us before.

A 16 um long pair (sigma 1.37 mV) was not kept, because its gates would add about 0.1 pF to fb and to the shared vref.

## Failure on the way: a 105 nA raised tail

With MGTB at 21/16 (and the regular pfet mirror of the next section) the decision trailed fb by only 1.5 us. On the wake bench at ss_cold (`signoff sim signoff/junco_wake.toml wake --corner ss_cold`, 2026-12-24, schematic) reset was then released at 1.258 V while vreg was still climbing on the LDO's raised tail. Once rst fell, the LDO's tail dropped to 10 nA, vreg ran on to 1.292 V and was still falling at 1 mV/us 60 us after pd fell, so the bench stopped with "vreg not settled". At 35 nA with the final mirror the decision trails by 2.1 us. Reset is then released at 1.270 V, still during the climb, and vreg comes back from its 1.297 V peak within the 80 us that the wake bench now runs (note 'LDO: the held state').

## Failure on the way: a regular pfet mirror

A mirror of two pfet_01v8 8/12 matched better (sigma 1.68 mV with the pair at 4/8 and 4.4/8) and met reset_in_window and wake on the wake bench at every corner. The mc bench at ss_cold then released reset with vreg at 1.115 to 1.201 V, 18 of its 30 samples below 1.14 V (`signoff sim signoff/junco_wake.toml mc --corner ss_cold`, commit 2c1aadb, 2026-12-24). In that bench pd falls 20 us after the rail comes up, before the reference has started. A probed copy of sample 27 showed the comparator's mirror diode (ga) still 1.29 V up at 55 us and coming down at about 55 mV/us on the tail current, because the regular pfet at ss_cold needs about 1 V of gate drive. Until it had come down the mirror sourced nothing into gb, and the fb device pulled gb low with fb 53 mV below vref. The lvt mirror needs half the swing, and on the same probed sample it released at 1.252 V with the lowest vreg after the release at 1.203 V.

## Result

The row reset_in_window_mismatch and the mismatch rows are in doc/quiescent.md, from the mc bench.
