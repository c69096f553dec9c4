# vreg_hi threshold

vreg_hi is a two-transistor stack (MV1 with its gate on vreg, MV2 diode-connected) against a 2.5 nA pull-up mirrored from ib_por, followed by a long inverter. It runs in power-down as well and draws about 5 nA.

## What failed

- The inverter's nfet returned to vss while its input never fell below the stack midpoint (0.34 V at ff_hot), so it conducted in operation. It now returns to the midpoint hs.
- With W/L 2/4 stack devices the static threshold was 0.79 V at ff_hot and 1.02 V at ss_cold. At ss_cold boost ran on until vreg reached 1.19 V, and the wake peaked at 1.28 V, above the 1.26 V limit. In the short power-down case it reached 1.29 V.

## Fix

The stack devices are W/L 4/2, which lowers the threshold by about 90 mV. Boost now ends at 1.10 V at ss_cold (peak 1.215 V, 1.221 V in the short power-down case) and at 0.85 V at ff_hot, where the wake takes 13.2 us.

## Open point

The threshold follows two weak-inversion gate voltages and spreads by about 0.25 V over the corners. A threshold taken from vref would be tighter, but vref is compared by a comparator that must then run in power-down too. The spread has to be checked again with the reference's own ib_por, whose temperature coefficient was not part of these runs.
