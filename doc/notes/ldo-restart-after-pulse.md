# LDO restart after a short power-down

## What failed

After the wake bench's 1 us power-down with creg charged, rst_n is released twice. At tt the POR releases about 1.9 us after pd falls, with vreg near 1.10 V and falling. vreg keeps falling at about 40 mV/us, the POR asserts again near 8 us, and rst_n is released for good at 21.8 us (24.9 us at ss_cold, 46.5 us at ff_hot). The wake bench reads the last release (rise=last), so its figure pulse_release_us hides the first one. Figures from `signoff sim signoff/junco_wake.toml wake --corner tt` on 2026-12-24 (schematic), with por_ok, vreg and the POR's tap probed in a copy of the pulse deck.

## Cause

While ldo_en is low, MEN1 pulls the amplifier's output (n1) to the rail and MEN2 turns the pass device off. After the enable, boost stays off because vreg_hi is still high, so nothing sets n1 at its operating point. The 20 nA tail has to slew n1 down from the rail, which takes 14 to 17 us (ldo_restart_s from the model's LDO run), and in the meantime the 2 uA load discharges creg. Boost returns only once vreg has fallen below vreg_hi's lower level.

## Fix

Not made, since it is in the LDO and wake_ctrl. Boost for a fixed short time after every enable, or boost while por_ok is low whatever vreg_hi says with the clamp on vreg_hi kept for the first wake, would set n1 at once. Keeping n1 off the rail in power-down would cost the power-down current that MEN1 saves.

## Model

The model carries the restart as a dead time of the LDO after an enable without boost, and it shows the same double release. Its last release comes 15.2 us (tt), 15.7 us (ss_cold) and 35.6 us (ff_hot) after pd falls, because the real restart depends on how far vreg has fallen. No row holds that figure.
