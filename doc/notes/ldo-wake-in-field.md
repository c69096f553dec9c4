# LDO: wake on the carrier at the sensitivity point

## What failed

A wake in the field at -10 dBm, tt, with pd falling 0.5 us after the rail is released at 1.40 V, releases reset 5.56 us after pd falls, but vreg then stays at 1.10 V, below the 1.14 V window (`make field-wake`, extracted multiplier and limiter, 2026-12-24). The rail dips by 83 mV to 1.319 V while boost charges creg, and at that rail the LDO is in dropout. The rail recovers at only about 0.3 mV/us, so vreg would need some hundreds of microseconds to return to the window.

While the error amplifier starts, in the first microsecond after pd falls, vreg is pulled to -96 mV. The first-stage output (n1) slews down from vrect and couples into vreg through the 1.8 pF Miller capacitor and the divider while the pass device is still off. The dip is too small to forward-bias a junction and the logic on vreg is held in reset, so it is only noted here.

## Cause

Charging creg (about 50 pF) to 1.1 V takes 55 pC, and cstore (about 540 pF) gives most of it in the few microseconds of the boost, which the multiplier's 2.5 uA cannot make up. At a 1.40 V rail that charge sharing alone takes the rail below the LDO's dropout.

## Fix

None in the macro yet. In power-down the macro draws so little that the rail climbs at about 4.6 mV/us at -10 dBm (held balance +2.48 uA at 1.40 V), so a tag that stays asleep for some 20 us after the rail reaches 1.40 V wakes from a rail near 1.5 V. The wake from a rail held at 1.5 V is in doc/recorded_runs.md. A larger cstore, or a rail level that wake_ctrl waits for before it starts the boost, would remove the case and is left open.
