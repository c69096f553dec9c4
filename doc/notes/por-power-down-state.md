# POR power-down state

## What failed

- In the first cut the comparator output (c1) was pulled to vss while en was low. The input pair, with its tail cut, then conducted in reverse from the load diode through both pair devices into that pull-down, and the POR drew 6.9 uA from vrect in power-down at ff_hot.
- Pulling c1 to vrect instead removed that path, but with the comparator's original polarity a high c1 meant vreg good. When en rose, por_ok followed the preset state and could pulse high before the comparator had decided.
- The output inverter's pfet (MOKP, W/L 1/0.15) leaked 15 nA at ff_hot while off.

## Fix

The comparator inputs are swapped, so that c1 is high while vreg is below the threshold. In power-down c1 is pulled to vrect (MC1) and c2 to vss (MC2L), which is the reset state, so por_ok can only rise after a real decision. MOKP and MC1 are long devices.

## Result

In runs of the POR alone on the schematic, with an ideal 0.6 V vref and a slow ramp (decks that are not kept, and made before the comparator load moved to lvt devices as the note on the POR at a low rail describes), the POR releases at 1.039 V (tt), 1.041 V (ss_cold) and 1.041 V (ff_hot) and asserts at 0.920 V, 0.921 V and 0.922 V. In power-down at ff_hot and 1.65 V it draws 3.6 nA with vreg collapsed and 7.2 nA with vreg still at 1.2 V, ib_por excluded. The real vref spread adds to these thresholds directly, about 1.7 mV of vreg for each mV of vref.
