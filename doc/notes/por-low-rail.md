# POR at a low rail

## What failed

Case 3 of the startup bench charges an empty cstore from 5 uA. Once it started from zero, the POR released rst_n at about 100 us with the rail at 1.02 V and vreg at 0.89 V, below its own 0.93 V falling threshold. vref was already at 0.59 V and ref_ok was high, so neither held reset.

Before, case 3 started from an operating point. That operating point had cstore charged to about 1.0 V and the POR's comparator, gain stages and hysteresis all near mid-rail, a balance point that a transient never visits.

## Cause

The comparator's mirror load was pfet_01v8, whose diode needs about 0.75 V at 10 nA. On a 1.0 V rail that leaves about 0.25 V at the drain of the vref-side input device, while its source sits near 0.23 V. That device falls into triode, the mirror current collapses, and the output side reads vreg as high. The plan's rule for ss_cold (no diode-connected pfet_01v8 stacked on another device) applies at tt too once the rail is near 1 V.

## Fix

- The mirror load M3 and M4 is pfet_01v8_lvt. The failure direction at a collapsing rail is unchanged, but the comparator now decides correctly down to the rail at which the reference holds vref.
- Every startup case starts from zero with `uic`, so case 3 begins with cstore empty.

With both, case 3 holds reset until vreg is above 1.03 V at every corner, and the whole startup row is met at ss_cold (`signoff sim signoff/junco_wake.toml startup --corner CORNER`, schematic). The rail of case 3 reaches 1.80, 1.85 and 1.73 V at tt, ss_cold and ff_hot, so the limiter no longer clamps an empty rail before the reference runs.

## Ramp down

The ramp-down cases were closed later at every corner, and the note 'POR on a falling rail' describes how. The analysis below was written for the first cut.

## Open point of the first cut


Cases 1 and 2 still fail at tt and ff_hot on the ramp down, where the rail falls at 75 mV/us. vreg then falls at about 45 mV/us and passes 0.93 V about 1 us before reset is asserted (at tt, vreg is 0.91 V with the rail at 0.98 V). Two effects add up:

- The comparator's decision takes about 1 us at its 20 nA bias.
- vref sags during the ramp, from 0.59 V to 0.51 V by a rail of 1.05 V. The POR compares against the sagging vref, so its threshold falls with it.

An AC run of the macro with the rail forced at 1.3 V (tt, LDO and POR awake, 2 uA load, from a deck that is not kept) shows where the sag comes from. vref follows the rail by -32 dB at DC, rising above 3 kHz to -11.7 dB at 32 kHz.

| Case at 32 kHz | vref over rail (dB) |
|---|---|
| macro as drawn | -11.7 |
| limiter's vref input on a separate 0.59 V source | -15.4 |
| LDO's and POR's vref inputs on a separate source | -12.2 and -11.6 |
| all three inputs on a separate source | -16.4 |
| as drawn, with 1 pF from the reference's mirror gate pg to vrect | -14.3 |
| as drawn, with 3 pF from pg to vrect | -16.1 |
| loads removed, Mp3 replaced by an ideal 19.8 nA source | no coupling |

The reference's own share comes from its vref branch. The mirror gate pg follows the rail to within about 2 % at 32 kHz, because its capacitance to ground is not negligible against 1/gm of the diode Mp2, and in weak inversion those 2 % of the rail on Vsg modulate the Mp3 current strongly. The limiter's vref input adds the rest. A capacitor from pg to vrect helps, but slows the start-up, where Mn6 must pull pg down. The limiter's input pair on its own n-well tied to its tail cut the transient sag at a 1.2 V rail only from 57 to 49 mV and was not kept.

A faster comparator costs quiescent current that the sensitivity point does not have to spare. The ramp-down cases stay on the pending list.
