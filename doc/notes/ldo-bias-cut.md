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
- The divider is 60 MOhm of res_high_po (20 nA), every segment twice as long, so the trim steps keep their ratios.
- The halved tail puts the unity-gain frequency near 5 kHz, which keeps the margin with the pass-gate pole that the truer mirror brings down by four.

## Failure: the boost four times stronger

The boost drives the pass through the replica, the 4:1 pull-down and the pass mirror, so the truer mirror made the 1 uA boost put about 100 uA into creg. In a scratch copy of the iq_split deck at tt, vreg reached 1.349 V at 100 us, after ref_ok had started the wake, and swung down to 1.213 V at 200 us before it settled near 1.220 V. MBS is 25x MB0 (0.25 uA), which gives the 25 uA that the boost had before.

## Failure: fb behind vreg with the 60 MOhm divider

With the 0.74 pF XCF that matched the 30 MOhm divider, the model's LDO run in the wake bench failed with "vreg has not settled: 1.246 V then 1.217 V". In a scratch copy of that deck fb followed vreg about 7 us late after the boost, and vreg ran to 1.42 V while rst held the raised tail. The poly's own capacitance to vss is spread along the divider and grows with its length, which no lumped capacitor cancels, so the divider's lag grows nearly as the square of its resistance. XCF is 24 x 24 um (1.18 pF). In the same deck vreg then settled within 1.4 mV over the 20 us before 320 us. A 45 MOhm divider with 0.9 pF also settled and was not kept.

## Failure: line and load steps slower

A capacitor of 3.6 pF from n1 to vrect was tried so that the driver's gate follows a rail step. On the ldo_step deck at tt (scratch copy) it raised the lowest vreg after the rail step from 1.079 to 1.100 V, but the load step then took vreg to 1.390 and 0.961 V, because n1 no longer followed vreg through the Miller capacitor alone. It was not kept. The figures of the design as it stands are in doc/quiescent.md, and the rows miss, as they did before the cut.
