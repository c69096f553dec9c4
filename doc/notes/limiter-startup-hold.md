# Limiter start-up hold

## Design

The limiter compares a third of the rail (six res_xhigh_po units, 40 MOhm in total) with vref in a PMOS-input OTA. The OTA drives the gate of a 40/0.5 nfet_01v8 clamp. A 3 pF Miller capacitor from the clamp gate to vrect makes the OTA output the dominant pole. The OTA tail is five times a bias branch that carries half of ib_lim (10 nA) plus the current of a 0.42/16 replica of the clamp, so the tail has a 50 nA floor and grows to about 3 uA at 1 mA of clamp current. 2.1 pF across the top four units and 1 pF from the tap to vss hold the tap ratio above the divider pole.

While cstore is empty the reference has not started and vref is near zero, so the OTA would drive the clamp on, and the Miller capacitor lifts the clamp gate with the rail. A hold device (Mn8, 2/0.5 lvt) therefore pulls the clamp gate to vss. The hold is released by either of two pull-downs on its node:
- Mn7 (0.42/8) on a full ref_ok, as before.
- Mn9 (4/1 nfet_01v8), whose gate is the divider's midpoint, once the rail passes 1.23 V (tt), 1.28 V (ss_cold) or 1.15 V (ff_hot).

The hold's pull-up Mp5 is a 0.42/4 pfet_01v8_lvt driven by ref_ok. It still wins over Mn7 on a 0.6 V rail at ss_cold while ref_ok sits at a middle level, and against Mn9 it draws 2.9, 2.1 and 3.6 uA at a 1.4 V rail (tt, ss_cold, ff_hot) until ref_ok, and nothing after. The thresholds and currents are from a DC sweep of the three hold devices with ref_ok low and the midpoint at half the rail. They track the thresholds of the nfets, as the reference's start-up voltage does. On a fast rail the divider's capacitors lift the midpoint, and in the recorded run at tt the hold let go with the rail between 0.62 and 0.80 V, while vref was rising through 0.09 to 0.15 V.

A weaker pull-up (0.42/20, 0.4 to 0.7 uA at 1.4 V) lost the clamp gate on a fast rail: on the stand-in below at ss_cold the gate followed the rail and the clamp parked it at 0.67 to 0.69 V from 6 to 15 us, the failure the hold exists for. With 0.42/4 the gate is back below 0.04 V by 6 us at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| onset, limiter alone, vref at 0.6 V, 1 uA of clamp current (V) | 1.803 | 1.804 | 1.803 |
| phase margin, worst of 10 uA, 100 uA and 1 mA (deg) | 64.9 | 69.1 | 59.2 |

Both rows are from the extracted limiter, 2026-12-24: the onset from `signoff run signoff/limiter.toml` (row onset) and the margins from `signoff sim signoff/junco_wake.toml limiter_loop --corner CORNER`. In the macro the onset is three times vref, which is 0.597, 0.621 and 0.575 V on the regulated rail, and the input pair (8/4 lvt) leaves about 8 mV of rail offset (1 sigma) on top.

## Failure: clamp held on by the OTA at a 0.6 V rail

In the first cut the hold was an nfet_01v8 on the clamp gate, driven by an inverter of ref_ok built from 0.42/1 devices. With cstore charged from 5 uA at ss_cold, the rail parked at 0.595 V with the clamp gate at 0.586 V. Three things combined:
- vref was near 0.06 V, below the tap, so the OTA drove the clamp gate high.
- The replica of the clamp current raised the tail current, so the OTA held itself on.
- At ss_cold on a 0.6 V rail neither the nfet_01v8 hold device nor the pfet_01v8 of its inverter turns on, and ref_ok sat at a middle level.

The hold device became a 2/0.5 nfet_01v8_lvt with an lvt pull-up, so the hold stays high unless ref_ok is fully asserted.

## Failure: rail unguarded until ref_ok and the gate's slew

ref_ok comes about 28 us after the reference core starts. A field step at 0 dBm from an empty cstore, run on a stand-in for the multiplier (2.02 V behind 41 kOhm, as the multiplier measures at 0 dBm near 1.8 V, note 'Limiter: the clamp bench read the clamp's own collapse'), gave ref_ok at 51, 57 and 44 us (tt, ss_cold, ff_hot). From ref_ok on, the OTA slews the clamp gate from vss at its 50 nA floor into the 3 pF Miller capacitor, about 14 mV/us, so the clamp acts only about 40 us later. The rail peaked at 1.857, 1.886 and 1.796 V, and with a slower reference or a stronger field it would run on towards the multiplier's 2.02 to 2.05 V.

With Mn9 the hold is released while the rail is still rising, once vref is close to its final value (0.58 V by 20 us on the same stand-in). The rising rail then lifts the clamp gate through the Miller capacitor, so the clamp is already conducting when the tap reaches vref. On the same stand-in the rail stayed at or below 1.68 V over 150 us at every corner, climbing at the rate at which the OTA discharges the Miller capacitor. These stand-in runs were scratch decks outside the project, 2026-12-24. The recorded run on transistors is in 'Limiter: field step at 0 dBm'.

If the hold is released before the reference has settled, the clamp pulls the rail to three times the present vref. When that is below the release level the hold takes the gate back, so the rail is held near the release level, above the reference's start-up voltage, until vref has risen.

## Overshoot on a slow rail

Charging an empty cstore from 5 uA, the rail passes the onset long after ref_ok, and the clamp gate has to move about 0.5 V from the hold level before the clamp conducts. The row limiter_overshoot (bench limiter_start, case 1, macro awake with 2 uA) holds the peak to 1.95 V.

| Corner | rail peak (V) |
|---|---|
| tt | 1.870 |
| ss_cold | 1.927 |
| ff_hot | 1.801 |

`signoff sim signoff/junco_wake.toml limiter_start --corner CORNER`, extracted limiter, 2026-12-24. ss_cold keeps 23 mV to the limit, and the crossed cases at ss with nominal or low passives miss it (doc/crossings.md). A clamp gate that idles nearer its threshold, or a smaller Miller capacitor with more floor current, would shorten the delay, and both cost quiescent current or phase margin.
