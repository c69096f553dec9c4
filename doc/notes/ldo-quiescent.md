# LDO and POR quiescent current

The macro's own current at a 1.40 V rail sets the draw at the sensitivity point, and every 0.1 uA saved is worth about 0.12 dB. The first cut drew 0.97, 0.93 and 1.13 uA at tt, ss_cold and ff_hot, 0.70 uA of it through the LDO and the two dividers on vreg.

## Changes

- The LDO divider is 30 MOhm of res_high_po (40 nA), against 6.45 MOhm before.
- The POR divider is 36 MOhm (33 nA), three times the first cut.
- The pass device is W/L 100/0.5 against a 1/0.5 mirror diode, and the pass-gate pull-down MNM is four times MND, so the driver MDRV runs at about 19 nA at a 2 uA load. It ran at 190 nA before.
- The boost replica MBD is four times MDRV, so the 1 uA boost pull-down still empties n1 from the rail in about 2 us while the pass device sees a quarter of it through the driver.

## What failed on the way

- With the 30 MOhm divider, the pole of the divider on the M1 gate (about 0.3 pF) moved near the unity-gain frequency. The light-load phase margin fell to 32, 34 and 28 degrees at tt, ss_cold and ff_hot. A 1 pF MIM capacitor across the top leg (XCF) cancels that pole, and the Miller capacitor grew from 1.5 to 1.8 pF because the light-load pass current, and with it gm(pass)/creg, fell with the divider current.
- A boost pull-down cut to 0.12 uA took 13 us to bring n1 down from the rail, and reset was not released within 60 us at tt and ss_cold. MBS is back at 1 uA, with MBD widened instead.
- Across the POR divider the poly's own capacitance to substrate (0.106 fF/um², about 1.3 pF for 36 mm) would delay the assert tap by microseconds on a falling vreg. XCT and XCB (3.9 and 2.0 pF) hold the tap at the resistive ratio.

## Result

From `signoff sim signoff/junco_wake.toml iq --corner CORNER` (schematic, 2026-12-24, code 8), the macro's own current, the 2 uA load excluded:

| Corner | iq_ua at 1.5 V | iq_1v4_ua at 1.40 V |
|---|---|---|
| tt | 0.487 | 0.482 |
| ss_cold | 0.443 | 0.440 |
| ff_hot | 0.632 | 0.619 |

At tt and 1.40 V the split is reference 0.137 (its three 20 nA outputs included), limiter 0.071, LDO 0.159 (driver chain 0.100, divider 0.040, tail 0.019), POR 0.078 and its divider 0.034 uA. The POR grew by 30 nA when it was made faster for the falling rail (note 'POR on a falling rail'). The limiter's 0.118 uA at ff_hot is most of the excess there.

The LDO loop keeps 62.0, 65.8 and 56.0 degrees at tt, ss_cold and ff_hot (`ldo_loop`), worst at the 0.2 uA load. The wake takes 5.0, 6.6 and 3.6 us and vreg peaks at 1.184, 1.215 and 1.171 V (`wake`). Before the POR change the wake took up to 17 us at ff_hot, where vreg_hi ends the boost earliest and the LDO then slews at about 11 mV/us, the tail current over the Miller capacitor.
