# Quiescent current and the LDO's steps

The macro's own current from the rail sets the draw at the sensitivity point, so row quiescent_low holds it at 0.25 uA or less from a 1.40 V rail at every corner, the 2 uA load excluded. The current goes into the reference (a 20 nA core, the vref branch, the ref_ok detector and the 10, 10 and 20 nA outputs), the limiter (a 10 nA OTA floor and its 80 MOhm divider), the LDO (a 10 nA tail, the driver chain and a 30 MOhm divider on vreg) and the POR (a 20 nA comparator, its second stage, the power-good comparator, the vreg_hi detector and a 36 MOhm divider on vreg).

## Quiescent current

From `signoff sim signoff/junco_wake.toml iq --corner CORNER` and `iq_split` on commit ca904cc (2026-12-24, schematic of the reference, LDO, POR and logic with the extracted multiplier and limiter). iq runs at trim code 8 and reads the current 280 to 300 us after power-up with pd lifted at 20 us. iq_split meters every instance's pins on vrect and vreg in the same state on a 1.40 V rail.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| iq_ua, 1.5 V rail (row quiescent, tt only) | 0.310 | 0.278 | 0.378 | at most 2.5 |
| iq_1v4_ua, 1.40 V rail (row quiescent_low) | 0.307 | 0.275 | 0.373 | at most 0.25 |
| reference (nA) | 115.4 | 99.2 | 146.8 | |
| limiter (nA) | 16.2 | 14.1 | 19.6 | |
| LDO, rail less what it delivers (nA) | 74.1 | 72.0 | 79.5 | |
| POR with its divider (nA) | 99.8 | 87.9 | 124.5 | |
| of which drawn from vreg, the divider and the rst_n latch (nA) | 34.1 | 32.6 | 37.5 | |
| multiplier, logic, creg (nA) | 1.6 | 2.2 | 2.4 | |
| sum of the meters, 1.40 V (nA) | 307.1 | 275.3 | 372.8 | |

quiescent_low is missed at every corner, by 57, 25 and 123 nA. On the merged design before this branch (the same benches on commit 2eab78b) the 1.40 V figures were 0.308, 0.275 and 0.409 uA.

### Where it goes

Device currents read from a probed copy of the iq_split deck at tt and ff_hot (1.40 V rail, scratch runs, 2026-12-24) show these shares at ff_hot:

- The reference's core, vref branch and the POR's copy of it carry 24 nA each, and the ref_ok detector about 25 nA more.
- The LDO's divider carries 43 nA, its pass mirror 20 nA, its tail 12 nA and its driver 4 nA.
- The POR's second stage carries 35 nA (29 nA at tt). Its load follows M1, the vref side of the comparator, on the idea that M1 carries almost nothing once vreg is well above the threshold. With a mirror load the pair splits its tail evenly in steady state whatever the input, so M1 carries 12 nA and the second stage twice that. Its comparator tail is 24 nA.
- Short logic pfets leaked about 9 nA each at ff_hot while off: the POR's enable inverter MENP and output nand MNAP1 and MNAP2, and the LDO's enable inverter MIEP. They are now 1 um and 0.5 um long, which took 37 nA off the ff_hot figure and under 1 nA off tt.

A second-stage load that no longer follows M1 and a longer POR divider are the next levers, up to about 20 nA and 16 nA at tt. Both slow the POR's assert on a falling rail, which already misses at ff_hot (note 'POR: late assert on the rail's ramp down at ff_hot'), so neither was made here. The LDO divider at 60 MOhm failed before (note 'LDO on a 10 nA tail').

## Power-down

From `signoff sim signoff/junco_wake.toml pd --corner CORNER` on commit cedd1c3 (2026-12-24, schematic), rail at 1.65 V, pd high, vreg unloaded.

| Figure | tt | ss_cold | ff_hot | Row and limit |
|---|---|---|---|---|
| ipd_ua (uA) | 0.191 | 0.164 | 0.258 | powerdown, at most 0.5 |

In power-down rst is high, so the power-good comparator draws its raised tail, 40 nA in all.

## LDO line and load steps

From `signoff sim signoff/junco_wake.toml ldo_step --corner CORNER` on commits 2c1aadb (tt) and cedd1c3 (ss_cold, ff_hot), which differ only in the power-good comparator (2026-12-24, schematic). The bench trims at its own search, settles the awake macro on a 1.55 V rail with the 2 uA load, then steps the rail to 1.45 V and back in 1 us, and the load from 2 to 0.2 uA and back in 0.1 us. The LDO's circuit is that of the merged design except for the length of its enable inverter, and the figures agree with the merged design's within 2 mV.

| Figure | tt | ss_cold | ff_hot | Row and limit |
|---|---|---|---|---|
| trim code | 6 | 4 | 8 | |
| settled vreg (V) | 1.200 | 1.219 | 1.182 | |
| lowest after the rail falls (V) | 1.083 | 1.105 | 1.062 | ldo_line_low, at least 1.14 |
| highest after the rail rises (V) | 1.312 | 1.324 | 1.301 | ldo_line_high, at most 1.26 |
| highest after the load falls (V) | 1.296 | 1.316 | 1.275 | ldo_load_high, at most 1.26 |
| lowest after the load rises (V) | 1.100 | 1.115 | 1.084 | ldo_load_low, at least 1.14 |

All four rows are missed at every corner. The amplifier runs on 10 nA, so its output slews at about 8 mV/us through the 1.27 pF Miller capacitor, and creg (50 pF) takes a 1.8 uA load change at 36 mV/us. Note 'LDO on a 10 nA tail' has the capacitor tried from n1 to the rail, which helped the line step and spoiled the load step.

## Loops

From `signoff sim signoff/junco_wake.toml ldo_loop --corner CORNER` on commit 2c1aadb and `limiter_loop` on commit 2eab78b (2026-12-24, schematic). ldo_loop now also runs with rst high (note 'LDO: the held state'), and those margins are printed apart from pm_deg, which row ldo_stability reads. The limiter was not changed on this branch.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| LDO phase margin, 0.2 uA (deg) | 64.7 | 68.6 | 56.2 | at least 45 |
| LDO phase margin, 2 uA (deg) | 85.3 | 85.4 | 85.3 | at least 45 |
| LDO gain margin (dB) | 7.2 | 9.4 | 5.5 | |
| LDO unity gain, 0.2 uA (kHz) | 9.2 | 7.3 | 11.9 | |
| LDO phase margin with rst high, 0.2 uA (deg) | -29.7 | -11.6 | -40.1 | no row |
| LDO phase margin with rst high, 2 uA (deg) | 71.8 | 76.2 | 65.2 | no row |
| limiter phase margin, worst of 10 uA to 1 mA (deg) | 78.2 | 79.5 | 73.1 | at least 45 |

## Mismatch

From `signoff sim signoff/junco_wake.toml mc --corner ss_cold` on commit cedd1c3 (2026-12-24, schematic, 30 fixed-seed samples, 1.40 V rail, 2 uA load, trim code 4 from the search at 27 C). pd falls 20 us after the rail comes up, so each sample wakes while its reference is still starting.

| Row | Figure | Limit |
|---|---|---|
| mismatch_vreg | 2.66 % (sample 26) | at most 5 % |
| mismatch_sigma | 7.61 mV | at most 13.2 mV |
| mismatch_reset | released in 30 of 30 | every sample |
| reset_in_window_mismatch | 1.194 V (sample 7), samples from 1.194 to 1.223 V | at least 1.14 V |

vreg settles between 1.2025 and 1.2319 V. With the power-good mirror on regular pfets (commit 2c1aadb) the same run gave 1.115 V for reset_in_window_mismatch, 18 samples below 1.14 V (note 'POR: power-good release on mismatch').
