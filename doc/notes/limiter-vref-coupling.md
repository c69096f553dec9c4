# Limiter: loop notch from the rail coupled into vref

## What failed

The limiter_loop bench gave 28.5 degrees of phase margin at tt with 1 mA in the clamp, and 41.8 and 20.9 degrees at ss_cold and ff_hot. At 10 uA the margin was above 58 degrees at every corner.

The same deck run by ngspice without the `.spiceinit` that signoff writes gave 80 degrees at 1 mA. The difference is `ngbehavior=hsa`, which the kit's models need, so the signoff figure is the one that counts. A hand run of a bench must use the same `.spiceinit`.

## Cause

At 1 mA the loop gain fell from 0 dB into a notch near 100 kHz, with the phase at -151 degrees at the unity crossing. The rail reaches vref as well as the tap. Above a few kHz vref follows the rail by -9.6 dB. Part of that comes through the gate capacitance of the OTA's vref input, whose source sits on the tail that moves with the tap, and part from the reference itself, as the note on the POR at a low rail describes. The compensated divider gives the tap -9.0 dB of the rail at the same frequencies. The OTA sees the small difference of the two, so the loop gain collapses where they meet. Blackman's formula in the bench opens both inputs, which is right, because both paths are loops through the OTA.

## Fix

C1 across the divider's top leg went from 16 x 16 um to 32 x 32 um (0.5 to 2.1 pF). Above the divider pole the tap now takes about 0.6 of the rail, well above the coupling into vref, and the extra zero adds lead near the crossing. The DC onset is unchanged.

| Corner | 10 uA | 100 uA | 1 mA |
|---|---|---|---|
| tt | 65.9 | 72.1 | 99.4 |
| ss_cold | 70.1 | 76.1 | 95.6 |
| ff_hot | 60.4 | 66.7 | 95.4 |

Phase margin in degrees, `signoff sim signoff/junco_wake.toml limiter_loop --corner CORNER`, schematic.

A capacitor from vref to ground would also have cut the coupling, but the reference charges vref with about 20 nA, and every picofarad adds about 30 us to its settling after start-up.
