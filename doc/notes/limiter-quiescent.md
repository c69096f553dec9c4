# Limiter on a 10 nA floor

## Design

The limiter drew 71 nA at tt on a 1.40 V rail (118 nA at ff_hot), and the reference spent 20 nA more on ib_lim. About half went into the 40 MOhm divider and the rest into the OTA's 50 nA floor, which a 10 nA bias branch set through the Mp1 to Mp2 mirror.

- ib_lim now feeds the OTA tail directly and is the floor (10 nA, a double stack in the reference). Mn1 and Mn2 are gone. The replica of the clamp (Mn3) still adds five times its current to the tail through Mp1 and Mp2, so the tail follows the clamp as before.
- The divider is six units of 1960 um (13.4 MOhm each, 80 MOhm in all), 17 nA at 1.40 V.
- C1 across the top leg and C2 to vss are halved with the doubled resistance (1.05 and 0.5 pF), so the divider's lead keeps its time constant and the tap still takes about half of the rail at high frequency.
- The layout keeps its plan, with 490 um strips and the smaller MIM units.

Below the onset the clamp gate is now pulled down by 10 nA against the Miller current of the rising rail, so the gate starts closer to the clamp's threshold and the peak on a slow rail fell at every corner.

## Failure: a 120 MOhm divider with the old capacitors

A first cut used 2940 um units (120 MOhm, 12 nA) and kept C1 at 2.1 pF and C2 at 1 pF. The limiter passed its own onset and loop rows, but the model's clamp run (the rail fed with 10 uA in power-down) failed with "the rail on the low feed has not settled: 1.587 V then 1.599 V" in the wake bench at tt. The over-compensated divider holds the tap above a third of the rail by (C1 - (C1 + C2)/3) dV/dt times its Thevenin resistance, so with the rail creeping at 2 mV/us the tap sat 55 mV high and the rail 0.16 V below the onset, and the lead's time constant had grown to about 85 us. With the doubled divider and halved capacitors the lag term is smaller than the original's and the time constant near it (about 36 us against 28 us).

## Result

See doc/quiescent.md for the split. The limiter's own rows at every corner are there too.
