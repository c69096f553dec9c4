# LDO: the held state

While rst is high the LDO runs on its raised tail (50 nA) and carries the 0.2 uA bleed on vreg. Two faults of that state were found on the merged design and are not fixed.

## Loop margin at a light load

ldo_loop now runs the loop a second time with rst high and prints the margins of that state apart from pm_deg (pm_reset_light_deg and pm_reset_heavy_deg). At a 0.2 uA load the held loop has no phase margin: its unity-gain frequency is about five times that of the awake loop, while the pass-gate pole moves up only with the bleed.

| Corner | awake, 0.2 uA (deg) | held, 0.2 uA (deg) | held, 2 uA (deg) |
|---|---|---|---|
| tt | 64.7 | -29.7 | 71.8 |
| ss_cold | 68.6 | -11.6 | 76.2 |
| ff_hot | 56.2 | -40.1 | 65.2 |

From `signoff sim signoff/junco_wake.toml ldo_loop --corner CORNER` on commit 2c1aadb, 2026-12-24 (schematic). The LDO's loop bench holds no POR, and the LDO has not changed since. Every bench of the project loads vreg with 2 uA during a wake, where the held loop keeps 65 degrees or more, so none of them holds the light-load state. Held in that state at a 0.2 uA load, in transients on the schematic from decks that are not kept, vreg rings, as it would in a tag whose logic draws little while it is held in reset. A raised tail of about 20 nA, or a larger bleed, would restore the margin, but either slows the climb after boost (see below) or costs current that the field at -10 dBm does not spare.

## Overshoot of the climb after boost

After boost the raised tail slews the amplifier, and vreg climbs at 28 mV/us (tt), 22 mV/us (ss_cold) and 38 mV/us (ff_hot) past its settled level. In the model's LDO run (rst held high for 30 us, wake bench on commit 94fdaf4) vreg is 1.256, 1.300 and 1.225 V 12 us after boost, against settled levels of 1.199, 1.218 and 1.180 V. If reset is released during the climb, the tail falls to 10 nA and vreg runs on. On the wake bench at ss_cold the peak is 1.279 V on the merged design and 1.297 V with the power-good comparator of note 'POR: power-good release on mismatch', against the 1.26 V of row wake_peak. The faster comparator releases during the climb, at 1.270 V, and vreg then takes some 40 us to come back to 1.219 V on the 10 nA tail, which is why the wake bench now runs for 80 us. The climb itself is the LDO's, but the new comparator raised the 12 us reading of the LDO run at ss_cold from 1.279 to 1.300 V and at ff_hot from 1.197 to 1.225 V. Its larger pair and tail sit on the shared vref, which is the likely path, and this was not probed further. wake_peak at ss_cold is listed as a miss.
