# LDO: slow climb after boost at a crossed corner

## What failed

With fast nfets at 70 C and the resistors and capacitors both at their high corner, reset is released 22.64 us after pd falls on a 1.5 V rail, against the 20 us of row wake. The case is the wake row of the crossed configuration, `signoff sim signoff/crossings/bias.toml wake --corner ff_hot_passives_high --at vdd=1.5` (trim code 11, schematic, 2026-12-25). The project's corners pair fast nfets with low passives and slow nfets with high ones, so none of them showed it.

## Cause

boost ends when vreg passes vreg_hi, two stacked nfet gates against 2.5 nA, which trip at 0.752 V at this corner, against 0.933 V at tt and 1.032 V at ss_cold (vreg when boost falls, in replays of the bench's wake transient). From there the amplifier slews vreg on its raised tail into XCC. High resistors give the lowest bias currents and high capacitors the largest XCC, so the climb runs at about 28 mV/us and takes about 13 us to reach the power-good level. The power-good decision then trails fb by about 3 us.

## Attempts

Four changes were tried (doc/attempts/wake-crossing-1.md to -4.md). Each meets the crossed corner at some size and loses a row that holds today.

- A larger raised tail reaches 16 to 19 us, but tt then peaks above 1.26 V and the held loop keeps 19 degrees at 2 uA at ff_hot. The tail sets both the slew and the held loop's unity-gain frequency, and the overshoot at the end of the climb goes as their ratio.
- A slew pair that fades near balance adds slew without gain, and tt then overshoots to 1.274 V or more.
- A larger tail with 1 pF on vref keeps wake_peak, but vref then recovers too slowly after the enable for the model to be characterised, and model_release misses.
- A narrower vreg_hi stack ends the boost higher at every corner (near 1.17 V at ss_cold at 1 um), and model_release and model_wake miss at every width tried.

## Found on the way

In one replay (tt, MTB at 12 um) reset was released with vreg at 1.067 V. c4 rose while pg was low, and ok_b shared its charge with the floating node of its NAND stack deeply enough for por_ok to latch. Moving MNG and MNF next to ok_b removed it in the same replay. No bench of the project shows it on the design. The reordering is not applied here, because this change takes no other work, and the case is listed as por_release_race.

## Status

The row stays in the crossed configuration and is listed as wake_crossing. The next lever is an end of boost referred to vref, fb against vref with an offset that runs in power-down, which changes the POR and wake_ctrl, needs its own review and a refit of the model's climb after boost.
