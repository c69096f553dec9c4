# Limiter start-up hold

## Design

The limiter compares a third of the rail (six res_xhigh_po units, 40 MOhm in total) with vref in a PMOS-input OTA. The OTA drives the gate of a 40/0.5 nfet_01v8 clamp. A 3 pF Miller capacitor from the clamp gate to vrect makes the OTA output the dominant pole. The OTA tail is five times a bias branch that carries half of ib_lim (10 nA) plus the current of a 0.42/16 replica of the clamp, so the tail has a 50 nA floor and grows to about 3 uA at 1 mA of clamp current. 0.5 pF across the top four units and 1 pF from the tap to vss hold the tap ratio above the divider pole.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| onset, rail at 1 uA of clamp current (V) | 1.795 | 1.865 | 1.728 |
| rail at 1 mA (V) | 1.801 | 1.870 | 1.736 |
| phase margin, worst of 10 uA, 100 uA and 1 mA (deg) | 61.0 | 63.9 | 54.2 |

The onset window is 1.70 to 1.90 V. The spread comes from vref, which is 0.597, 0.621 and 0.575 V on the regulated rail at the three corners. The input pair (8/4 lvt) leaves about 8 mV of rail offset (1 sigma) on top.

## Failure: clamp held on by the OTA at a 0.6 V rail

In the first cut the hold was an nfet_01v8 on the clamp gate, driven by an inverter of ref_ok built from 0.42/1 devices. With cstore charged from 5 uA at ss_cold, the rail parked at 0.595 V with the clamp gate at 0.586 V. Three things combined:
- vref was near 0.06 V, below the tap, so the OTA drove the clamp gate high.
- The replica of the clamp current raised the tail current, so the OTA held itself on.
- At ss_cold on a 0.6 V rail neither the nfet_01v8 hold device nor the pfet_01v8 of its inverter turns on, and ref_ok sat at a middle level.

The hold is now a 2/0.5 nfet_01v8_lvt, driven by an inverter with a 1/0.5 pfet_01v8_lvt pull-up and a 0.42/8 pull-down, so hold stays high unless ref_ok is fully asserted. With the hold working, the replica sees no gate drive and the tail falls back to its floor.

## Overshoot after release

At tt the rail overshoots to 1.97 V when charged from 5 uA, because the clamp gate must move about 0.5 V from the hold level before the clamp conducts, and the OTA slews 3 pF with its 50 nA floor. This exceeds 1.95 V. The clamp bench starts from a settled 1.95 V rail and does not cover it. A clamp gate that idles near its threshold, or a smaller Miller capacitor with more floor current, would shorten the delay.

Since the top-leg capacitor went from 0.5 to 2.1 pF (note 'Limiter: loop notch from the rail coupled into vref'), the tap carries more of a fast rail edge and the clamp acts sooner. The peak of the rail in startup case 3, which charges an empty cstore from 5 uA, is 1.865 V at tt, 1.924 V at ss_cold and 1.797 V at ff_hot. These come from the startup decks of the CI run, run again by ngspice with the peak measured. No row holds this peak, and ss_cold leaves only 26 mV to 1.95 V, so it stays on the pending list.

The phase margins in the table above were not reproduced by the limiter_loop bench under signoff, which gave 28.5 degrees at tt before the top-leg capacitor was raised. That note gives the figures that stand.
