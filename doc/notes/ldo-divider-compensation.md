# LDO: vreg sags after the wake's release

## What failed

On the wake bench at tt (1.5 V rail through 10 Ohm, 2 uA load, `make wake-waveform`, 2026-12-24, schematic LDO and POR) reset was released 3.27 us after pd fell with vreg at 1.130 V. vreg then rose to 1.143 V, fell at about 7 mV/us to 1.096 V at 17 us, and stayed below the 1.14 V window until 29 us after the release. It reached 1.18 V only at 60 us. The rows wake, wake_peak and wake_reset_once were met throughout, because none of them looks at vreg after the release.

## Cause

Probing the LDO in the same run showed fb above vref for tens of microseconds after boost, 0.707 V against 0.591 V at 5 us, while vreg (1.118 V) was well below its trimmed 1.199 V. The capacitor XCF across the top leg of the divider was 1 pF, about 1.6 times the divider's capacitance to vss (M1's gate and the wire) scaled by Rbottom/Rtop. An over-compensated divider passes a fast step of vreg to fb with the capacitive ratio (near 0.63) instead of the resistive one (near 0.49), and the excess decays with the divider's own time constant, about 7 MOhm x 1.6 pF or 11 us. Boost carries vreg from 0 to 1.1 V in about 2 us, so the amplifier saw vreg as too high and reduced the pass current until fb had decayed.

Keeping the raised tail and the bleed on for about 13 us after the release (a scratch run, not kept) made the sag deeper, 1.019 V at tt, which pointed away from the switch-over at the release.

## Fix

XCF is now 19 x 19 um (about 0.74 pF), a little above the compensated value. Single runs of 18 x 18 um removed the sag at tt but overshot to 1.270 V at ss_cold, and 20 x 20 um left vreg below 1.14 V for 13.7 us after the release at tt. With 19 x 19 um (`signoff sim signoff/junco_wake.toml wake --corner C` and `... ldo_loop --corner C`, 2026-12-24, schematic):

| Corner | wake (us) | vreg at release (V) | vreg below 1.14 V after release | wake_peak (V) | ldo_stability (deg) |
|---|---|---|---|---|---|
| tt | 3.25 | 1.135 | 0.09 us | 1.195 | 59.5 |
| ss_cold | 4.10 | 1.209 | never | 1.247 | 63.0 |
| ff_hot | 2.48 | 1.048 | 19.7 us | 1.178 | 53.5 |

The 1 pF gave 61.8, 65.6 and 55.4 degrees. At 2 uA of load the loop's phase now stays above -180 degrees up to the 100 MHz end of the ldo_loop sweep at tt and ss_cold, so that bench takes the gain margin there as a lower bound instead of failing to find the crossing. At ff_hot the POR still releases at 1.05 V and vreg enters the window 19.7 us later, which stays open as the POR's release level (pending item wake_release_below_window).
