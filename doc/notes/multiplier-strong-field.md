# Multiplier: the rail sags in a strong field

## What failed

At 0 dBm available, with the macro powered down and unloaded, the rail settles at 1.629 V (tt), 1.645 V (ss_cold) and 1.362 V (ff_hot) (clamp bench, `signoff sim signoff/junco_wake.toml clamp -j 3`, extracted multiplier and limiter, 2026-12-24). At ff_hot that is below the 1.40 V floor of the regulation range, and the held current falls by about 24 uA/V, so the macro awake with its 2 uA load would sit near 1.26 V and would not be alive. The multiplier gives less at 0 dBm than at -10 dBm there. Held at 1.40 V with the macro powered down, the rail needs 0.91 uA from the hold at 0 dBm at ff_hot, while the multiplier alone gives 2.2 uA into the same held rail at -10 dBm (row held_rail of the multiplier's configuration). The specification has no row above -10 dBm other than the limiter's, which this meets, so no row fails. A tag that dies as it nears the reader would still be rejected at a design review.

## Cause

The pin absorbs only about -2.2 dBm of the 0 dBm available, because the network is matched to the pin at 4 uA and the pin's resistance falls at strong drive. What it absorbs goes mostly into the reversed diodes' drain junctions (note 'Multiplier: drain junction of the reversed diode'). Their forward bias grows with the pin amplitude, and at 70 C the kit's junction current is about 30 times that at 27 C, so the vertical npn of each stage draws from vrect through its deep n-well. Held at 1.65 V, the rail needs 6.8 uA from the hold at ff_hot.

## Fix

None yet. The item stands on the pending list as strong_field_rail. Levers not tried yet are a network that detunes less at strong drive and more stages, for a smaller step across each reversed diode, and a deep n-well bias other than vrect, which would change the plan. Each moves the -10 dBm point, which comes first.
