# LDO: wake on the carrier at the sensitivity point

## What failed

A wake in the field at -10 dBm, tt, with pd falling 0.5 us after the rail is released at 1.40 V, releases reset 5.56 us after pd falls, but vreg is still at 1.10 V, below the 1.14 V window, when the run ends 1.4 us later (`make field-wake`, extracted multiplier and limiter, 2026-12-24). The rail dips by 83 mV to 1.319 V while boost charges creg. The same wake from a rail held at 1.50 V dips the rail by 86 mV to 1.416 V and also ends with vreg at 1.10 V. At ff_hot and -9 dBm reset is released after 4.17 us and vreg is at 1.00 V when the run ends.

Two things keep vreg low.

- After boost ends, the LDO approaches its final value slowly. The wake bench on a forced 1.5 V rail at tt shows the same: reset is released at 5.0 us with vreg at 1.103 V, and vreg reaches 1.14 V only 9.3 us later and 1.17 V after 39.7 us (`make wake-waveform`).
- From the 1.40 V start the rail dips to 1.32 V. The gap run shows the LDO about 0.2 V below the rail when in dropout, so vreg cannot pass about 1.12 V there until the rail recovers, which it does at only about 0.3 mV/us.

In the first microsecond after pd falls, vreg is pulled to -96 mV in both field runs and in the wake bench. The first-stage output (n1) slews down from vrect and couples into vreg through the 1.8 pF Miller capacitor while the pass device is still off. The dip is too small to forward-bias a junction and the logic on vreg is held in reset.

## Cause

Charging creg (about 50 pF) to 1.1 V takes 55 pC, and cstore (about 540 pF) gives most of it during the few microseconds of boost, which the multiplier's 2.5 uA cannot make up. At a 1.40 V rail that charge sharing takes the rail below the LDO's headroom. The slow final approach is the amplifier slewing its last 0.1 V or more after boost, as described in note 'LDO wake boost'. At ff_hot vreg_hi ends the boost earliest, so the amplifier has the most left to slew there.

## Fix

None in the macro yet. Reset is released on the POR's threshold, which lies below the window, so a release while vreg is still outside it is allowed by the wake row. A later end of boost, or a larger cstore for the field case, would shorten the time outside the window and is left open.
