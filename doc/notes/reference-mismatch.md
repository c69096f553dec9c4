# Reference and LDO pair sized for mismatch

The kit draws each device's threshold with a sigma of A/sqrt(WL), where A is 10.89 mV·um for pfet_01v8_lvt, 5.86 for pfet_01v8 and 5.46 for nfet_01v8_lvt. A current mirror then errs by gm/I times the pair's threshold difference. In the first cut the mirrors were single pfet_01v8_lvt devices of W/L 1/20, which run at a gm/I of 11.4 /V at 20 nA, so a pair erred by 3.9 % of current. The copy that feeds the vref branch (Mp3 against Mp2) moves vref by about 0.28 V times that error, and the 30-sample run at ss_cold gave a sigma of vreg of 31 mV (2.58 %).

## Sizing

Each reference mirror (Mp1, Mp2, Mp3 and the copies Mp5, Mp6, Mp7, Mp11) is four pfet_01v8_lvt of W/L 0.42/20 in series. The long, narrow stack runs at a gm/I of 5.0 /V (tt) and 5.3 /V (ss, 0 C), so with 33.6 um² a pair errs by 1.3 % of current. Its source-gate drop is 0.88 V at tt and 1.01 V at ss_cold, which still leaves 0.3 V across Mn2 on a 1.40 V rail. The pfet_01v8 with its lower coefficient was not used, because its 1.1 V drop at ss_cold would stop the core near the bottom of the regulation range.

| Term | Device | Share of vref (mV, one sigma) |
|---|---|---|
| vref copy against the core diode | Mp3, Mp2 | 3.7 |
| core mirror | Mp1, Mp2 | 1.6 |
| core pair, added to 70 mV on R1 | Mn1 4/16, Mn2 32/16 | 2.5 |
| CTAT device | Mn3 4/16 | 0.7 |
| LDO input pair and load, referred to vref | M1, M2 6/6 lvt, M3, M4 6/6 | 1.7 |

These add to about 5 mV on a 0.59 V vref, 0.9 % of vreg. The mirrors of one stack go on pg, whose capacitance grew from 1.2 to 2.0 pF, and ng carries 5.7 pF. The detector copies Mn9 and Mn4 are half the size of before (2/16 and 4/16) with R3 doubled, so they draw 10 nA.

## Result

`signoff sim signoff/junco_wake.toml mc --corner ss_cold --samples 30` (schematic, 2026-12-24, 5 min 11 s on two cores) gives a sigma of vreg of 9.12 mV (0.76 %). The samples span 1.1987 to 1.2321 V, so the worst error is 2.67 %, and every sample releases reset. No sample moves by more than 0.03 mV between its last two windows. The trim code is chosen at 27 C, and the samples at 0 C sit about 1.2 % above it on average. Every sample picks code 4, because the trim search runs on the nominal models at 27 C. The project row mismatch_sigma holds the sigma to 13.2 mV, the 1.1 % that the error budget leaves for mismatch.

## What failed on the way

- Mn3 at L = 16 um raised vref by about 3.5 % at every corner (0.613 V at tt), which would have moved the untrimmed limiter and POR thresholds with it. R2 is 8.6 % shorter (0.35 x 10780 um), which brings vref back to about 0.59 V at tt.

- The mirrors as four W/L 1/20 devices (80 um², 1.2 % of current) put 4.7 pF on pg. The core then settled with a time constant of about 30 us, ref_ok came 72 us after the ramp, and the trim search found vreg still moving by 2.3 mV in 10 us at 140 us.
- Mn1 and Mn2 back at L = 8 um, to take capacitance off ng, made it worse: start ended with the core at 70 % of its current and the core crept up for tens of microseconds.

- With R3 at 5000 um the detector tripped near half the core current. In two samples det sat near 0.96 V on the 1.40 V rail, start ended only after about 90 us, and vreg still moved by 2 mV in the last 20 us of a 300 us run. R3 is 8000 um, which puts the trip near a third of the core current.

The trim search runs for 300 us and the mc sample for 400 us, and the mc bench fails a sample whose vreg moves by more than 1.2 mV between its last two 20 us windows.
