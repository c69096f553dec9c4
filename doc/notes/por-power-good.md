# POR: reset released below the window

## What failed

On the wake bench's 1.5 V rail, reset was released with vreg at 1.114 V (tt), 1.027 V (ff_hot) and 1.188 V (ss_cold), because the POR releases on its own untrimmed level near 1.05 V. vreg reached 1.14 V about 16 us after the release at ff_hot. An untrimmed threshold cannot be moved into the gap between 1.14 V and the lowest trimmed vreg (about 1.166 V), since vref alone spreads by ±4 %.

Ending the boost later at ff_hot was tried first, in scratch copies of the model's LDO run with boost ended at a fixed vreg of 0.95 to 1.10 V instead of at vreg_hi (0.88 V there). vreg then climbed on to 1.35 to 1.37 V over 10 us, so the boost level is no lever on the LDO as it stands.

## Fix

A power-good comparator in the POR compares the LDO's feedback tap (fb, a new pin of the LDO) with the shared vref. The input pair is 5.6/4 on fb against 4/4 on vref, so it balances with fb about n Vt ln 1.4 (12 mV at 27 C) below vref, or about 2 % of the trimmed vreg. Its decision sets the POR's output latch together with the comparator (por_ok = c4 · en · (pg + por_ok)), so once reset is released only the comparator can assert it again. wake_ctrl is unchanged, and boost still ends on vreg_hi.

Three things were found on the way:

- A comparator biased only during the wake started with its mirror diode at the rail. Until the diode had come down, which took microseconds, the output side read "good", and reset was released at 1.07 V at ff_hot. Its tail node also kicked the shared vref by about 50 mV at the start. The comparator now runs all the time (5 nA, plus 15 nA while rst is high), and its output node is held at the rail while en is low, so after an enable only the comparator itself can pull it to "good".
- Holding that output node at ground instead let the pair conduct in reverse from the mirror diode into the pull-down, as in note 'POR power-down state'.
- An RC filter of 10 MOhm and 0.5 pF between fb and the comparator loaded the LDO's feedback node. fb sagged during the wake and vreg overshot to 1.46 V at tt. It was removed.

fb leads vreg by 2 to 5 % for some microseconds after a boost (the LDO's feed-forward capacitor), and the LDO's enable pulls vref down by about 50 mV, which recovers with about 3 us. Both make the comparator decide early, and both were present before this change (a probed copy of the wake deck of the earlier design at tt). The model carries both.

## Result

From `signoff sim signoff/junco_wake.toml wake --corner CORNER` on commit 94fdaf4 (schematic, 2026-12-24), with the comparator of note 'POR: power-good release on mismatch', lowest vreg from the first release to the end of the run (released_low_v, row reset_in_window):

| Corner | Wake (us) | vreg at release, wake (V) | released_low_v (V) | Highest vreg (V) |
|---|---|---|---|---|
| tt | 14.66 | 1.232 | 1.183 | 1.255 |
| ss_cold | 16.81 | 1.270 | 1.207 | 1.297 |
| ff_hot | 12.94 | 1.215 | 1.157 | 1.229 |

reset_in_window, wake and wake_reset_once are met at every corner. The lowest vreg comes after the release of the 1 us power-down in each case. wake_peak is missed at ss_cold (note 'LDO: the held state').
