# Multiplier: drain junction of the reversed diode

## What failed

With the body of each diode-connected nfet_01v8_lvt on its source (the cathode), the multiplier misses 10 % efficiency at 1.5 V into 150 kOhm at every corner. The twelve-stage cell (W/L 40/0.35, two fingers) gives the following in the eff bench.

| Corner | eff_pct | pin_dbm |
|---|---|---|
| ss_cold | 7.2 | -6.80 |
| tt | 7.3 | -6.90 |
| ff_hot | 5.2 | -5.39 |

More carrier does not help, because the net output current peaks at about 0.8 V of pin amplitude and the input power grows much faster than the load current beyond it.

## Cause

In the half-cycle where a diode is off, its anode sits below its cathode by the node amplitude plus the stage step (Vd + Vout/2N), while the conducting diode sees only Vd - Vout/2N. With the body on the cathode, the off diode's drain (its anode) to p-well junction is then forward biased by Vd + Vout/2N. DC sweeps at tt of one W = 20 um device with two fingers separate the currents as follows. The forward column is at L = 0.35 um and the reverse split at L = 0.15 um, where the junction is the same.

| Bias (V) | Forward channel current | Reverse, body (junction) current | Reverse, channel current |
|---|---|---|---|
| 0.5 | 9.4 uA | 18 nA | 1.7 nA |
| 0.6 | 70 uA | 0.36 uA | 6.6 nA |
| 0.7 | not used | 7.1 uA | 32 nA |

The junction is the kit's n+ to p-well diode (jss 2.75e-3 A/m², njs 1.29), which rises e-fold every 33 mV, faster than the subthreshold channel (about 43 mV). The channel leads by a factor of about 500 at 0.5 V, but the junction sees Vout/N more bias, which costs exp(Vout/N / 33 mV), a factor of 95 at N = 10. Both currents scale with W, so a wider device helps only because it runs at a lower Vd where the lead is larger.

Each lever was tried on the same DC data:

- Two fingers with the anode on the inner strip halve the drain junction (the kit's symbol formulas), which halves the reverse current at 0.6 to 0.7 V. Four or eight fingers add nothing.
- L = 0.35 um gives 1.6 times the subthreshold current of L = 0.15 um at 0.4 to 0.5 V (the short device has the higher threshold in this kit), and the junction does not depend on L.
- A class-C estimate from the tabulated forward and reverse currents (no PWL fit) gives the following efficiency at tt, before any capacitive or well loss.

| N | W for 10 uA at 10 % | W at 9 % | W at 7 % |
|---|---|---|---|
| 8 | none | none | none below 400 um |
| 10 | about 230 um | about 140 um | about 55 um |
| 12 | about 280 um | about 100 um | about 40 um |
| 14 | about 390 um | about 220 um | about 30 um |

On transistors at W = 40 um, held at 1.5 V from a 1 Ohm source, N = 10, 11, 12 and 14 reach 5.3, 6.5, 6.9 and 7.0 %, close to the estimate. A device of several hundred um would put several pF on every pump node and several pF at the pin, against a budget of 0.5 pF, and ff_hot multiplies the junction current by about 30. The 10 % row therefore cannot be met with the body on the cathode at any size that fits the input capacitance.

## Fix

None within the architecture as specified. Tying the body to the anode instead (`-body anode` in the cell generator) reverse-biases both junctions of the off diode and gives about four times the forward current at 0.5 to 0.6 V. At the same ten-stage sizes it reached 9.8 % at tt in the eff bench, against 4.5 % with the body on the cathode, although both of those runs used the earlier settling that the note on the efficiency bench describes. The specification ties the body to the source, so that change is not taken.

The cell was later narrowed to W = 14 um for the sensitivity point, as the note on the coil loss explains. At the efficiency point the narrow device runs at a higher forward voltage and the eff bench gives 4.9 % at tt (`signoff sim signoff/junco_wake.toml eff --corner tt`, schematic). The efficiency row stays unmet.

With the pin capacitances in, the cell was narrowed again to W = 9 um for the -10 dBm point at the outer corners (doc/multiplier.md). That cell holds 1.5 V into 150 kOhm at no corner, and the three efficiency attempts in doc/attempts/ record what each size gives.
