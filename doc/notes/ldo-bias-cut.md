# LDO on a 10 nA tail

## Design

At tt on a 1.40 V rail the LDO drew 160 nA beside its 2 uA load: 100 nA in the driver chain, 40 nA in the divider and 20 nA in the tail. The chain was the surprise. The pass mirror diode MPD (1/0.5) ran at 1/25 of MPASS, not 1/100, so MPD carried 82 nA and the driver 19 nA at a 2 uA load.

- MPD is 0.42/1. A DC sweep of MPASS at 0.18 V of drain against candidate diodes at their own gate voltage gave these ratios of MPASS to the diode (hand deck, 2026-12-24, not kept):

| Diode | tt, 2 uA | tt, 0.27 uA | ff_hot, 2 uA | ff_hot, 0.27 uA |
|---|---|---|---|---|
| 1/0.5 (before) | 25.4 | 20.8 | 25.8 | 19.8 |
| 0.42/0.5 | 27.8 | 20.8 | 26.1 | 17.3 |
| 0.42/1 (now) | 105 | 81 | 102 | 69 |
| 1/2 | 242 | 213 | 290 | 257 |

  The diode sits at its gate voltage of about 0.75 V and MPASS at 0.18 V, so the short diode gains from the drain-induced shift, and a 0.42 um pfet_01v8 at L = 0.5 um has the threshold of a much wider one. 1/2 was not tried in the loop, because its pass-gate pole would sit another 2.4 times lower.
- ib_ldo is 10 nA and the tail runs 1:1 with it. The mirrors from MB0 doubled their ratios to keep their currents: the raised tail MTB (40 nA while rst is high), the bleed MBL (0.2 uA) and the power-down hold MHS (5 nA).
- The Miller capacitor XCC is 1.27 pF (25 x 25 um). The truer pass mirror brings the pass-gate pole down by four, which puts the phase crossing of the light load near 23 kHz, so the unity-gain frequency has to stay near 9 kHz.
- The divider stays at 30 MOhm with its 0.74 pF XCF.

## Failure: the boost four times stronger

The boost drives the pass through the replica, the 4:1 pull-down and the pass mirror, so the truer mirror made the 1 uA boost put about 100 uA into creg. In a scratch copy of the iq_split deck at tt, vreg reached 1.349 V at 100 us, after ref_ok had started the wake, and swung down to 1.213 V at 200 us before it settled near 1.220 V. MBS is 25x MB0 (0.25 uA), which gives the 25 uA that the boost had before.

## Failure: a 60 MOhm divider

A divider twice as long (20 nA) was tried first. With the 0.74 pF XCF the model's LDO run in the wake bench failed with "vreg has not settled: 1.246 V then 1.217 V". In a scratch copy of that deck fb followed vreg about 7 us late after the boost, and vreg ran to 1.42 V while rst held the raised tail. The poly's own capacitance to vss is spread along the divider and grows with its length, which no lumped capacitor cancels, so the divider's lag grows nearly as the square of its resistance. A larger XCF moved the fault from corner to corner (wake bench decks, scratch copies, 2026-12-24):

| XCF | ss_cold, highest vreg after the wake | ff_hot, vreg at the end of the 60 us run |
|---|---|---|
| 24 x 24 um, 1.18 pF | 1.2616 V, row wake_peak missed | 1.168 V |
| 25 x 25 um, 1.27 pF | 1.227 V | 1.153 V, still 3 mV/us |
| 26 x 26 um, 1.38 pF | 1.203 V, still rising | not run |

With so little room between the corners the divider went back to 30 MOhm.

## Failure: slow climb after the release at ff_hot

With XCC at 1.8 pF on the 10 nA tail the amplifier slewed at 5.5 mV/us once rst fell. On the wake bench at ff_hot the POR released with vreg at 0.945 V, vreg was only 1.157 V at the end of the 60 us run, and the model, which reads the held approach from the first microseconds after boost, never released, so model_wake, model_release and model_assert had no value. XCC at 0.9 pF passed the wake bench at ff_hot but left 26 degrees in ldo_loop at ff_hot. 1.27 pF gave 53.6 degrees there and a wake of 5.6 us with all model rows met (60 MOhm divider, 2026-12-24).

## Failure: line and load steps

A capacitor of 3.6 pF from n1 to vrect was tried so that the driver's gate follows a rail step. On the ldo_step deck at tt (scratch copy) it raised the lowest vreg after the rail step from 1.079 to 1.100 V, but the load step then took vreg to 1.390 and 0.961 V, because n1 no longer followed vreg through the Miller capacitor alone. It was not kept. The step figures of the design as it stands are in doc/quiescent.md. The rows miss, as they did before the cut.
