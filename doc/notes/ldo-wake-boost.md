# LDO wake boost

## What failed

The first boost pulled the pass gate down while the Miller capacitor was left on the high-impedance first-stage output (n1). As creg charged, the capacitor pushed n1 up to vrect, so the driver was off when boost ended. The amplifier then had to recharge 1.5 pF by about 0.9 V from its 20 nA tail, which takes tens of microseconds, and vreg sagged under the load in the meantime.

Two smaller faults were found on the way:

- An nfet switch alone could not connect n1 to the boost diode, because n1 starts at vrect after power-down.
- With the boost switch in the source of the 1 uA mirror (MBS), its 100 um² gate kicked the shared ib_ldo line when boost rose, and the line took about 15 us to recover from 20 nA.

## Fix

While boost is high, n1 is tied to the drain of MBD, a replica of the driver at four times its width, which carries the 1 uA boost pull-down. The driver then carries a quarter of it, and the 4:1 pull-down and the pass mirror turn the pass device on, and the Miller capacitor is charged at the driver operating point. When boost ends the loop already holds vreg. It rises a further 0.1 V or so as n1 follows vreg through the capacitor, and the amplifier then slews the last part to 1.2 V.

The switch is a transmission gate (MBSW, MBSWP) with a local inverter on boost, and the boost switch (MBSE) is placed in the drain of MBS.

## Result

Scratch runs of the ldo, por and wake_ctrl netlists on a 1.5 V rail through 10 Ohm, with cstore, creg, the 2 uA load and an ideal stand-in for the reference (0.6 V, 20 nA currents), gave these figures. They are not yet confirmed by the wake bench on the whole macro.

| Corner | vreg when boost ends | vreg peak | rst_n release after pd falls |
|---|---|---|---|
| tt | 0.99 V | 1.204 V | 7.7 us |
| ss_cold | 1.10 V | 1.215 V | 7.6 us |
| ff_hot | 0.85 V | 1.204 V | 13.2 us |

The ff_hot wake is the slowest because vreg_hi ends the boost earliest there (por-vreg-hi).

## Later change

n1 is no longer pulled to the rail in power-down. It is held on MBD at 5 nA, so a boost now starts from near the driver's operating point (note 'Reset after a short power-down').
