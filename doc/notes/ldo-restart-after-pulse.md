# LDO restart after a short power-down

## What failed

After the wake bench's 1 us power-down with creg charged, rst_n is released twice. At tt the POR releases about 1.9 us after pd falls, with vreg near 1.10 V and falling. vreg keeps falling at about 40 mV/us, the POR asserts again near 8 us, and rst_n is released for good at 21.8 us (24.9 us at ss_cold, 46.5 us at ff_hot). The wake bench reads the last release (rise=last), so its figure pulse_release_us hides the first one. Figures from `signoff sim signoff/junco_wake.toml wake --corner tt` on 2026-12-24 (schematic), with por_ok, vreg and the POR's tap probed in a copy of the pulse deck.

## Cause

While ldo_en is low, MEN1 pulls the amplifier's output (n1) to the rail and MEN2 turns the pass device off. After the enable, boost stays off because vreg_hi is still high, so nothing sets n1 at its operating point. The 20 nA tail has to slew n1 down from the rail, which takes 14 to 17 us (ldo_restart_s from the model's LDO run), and in the meantime the 2 uA load discharges creg. Boost returns only once vreg has fallen below vreg_hi's lower level.

## Fix

Made later in the LDO and described in note 'Reset after a short power-down': n1 is no longer pulled to the rail in power-down but held on the boost replica at 5 nA with the driver cut, and while rst is high the tail is raised (now by 40 nA) and vreg carries a small bleed (now 0.2 uA). The row wake_reset_once counts a second release at every corner and is met.

## Model

Before that fix the model carried the restart as a dead time of the LDO after an enable without boost, and it showed the same double release. Its last release came 15.2 us (tt), 15.7 us (ss_cold) and 35.6 us (ff_hot) after pd fell, because the real restart depends on how far vreg has fallen.
