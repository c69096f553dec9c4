# Reset after a short power-down

After a short power-down the LDO's amplifier restarted from the rail, and vreg sagged before it regulated again. rst_n was released early in that sag and then asserted a second time.

## What failed

The logic bench failed its short power-down sequence. The same case on transistors was run as a scratch copy of the wake bench's pulse case (tt, 1.5 V rail through 10 Ohm, extracted multiplier and limiter, schematic reference, LDO and POR, on 2026-12-24). pd is high from 2.01 us to 3.01 us with creg charged, and the following was seen.

| Event | Time after pd falls |
|---|---|
| rst_n released | 1.57 us |
| rst_n asserted again | 6.3 us |
| vreg at its lowest, 0.478 V | 17.0 us |
| rst_n released for good | 22.5 us |

The wake bench did not see it. It read the last release of rst_n, and the row wake read only the long power-down.

## Cause

In power-down the amplifier's bias was cut and its output n1 was pulled to the rail. When pd fell, vreg was still near 1.15 V, so por_ok returned within the POR's own decision time, vreg_hi stayed high and boost never ran. n1 then had to slew back from the rail on the 20 nA tail, and the load discharged creg at about 40 mV/us meanwhile. vreg fell through the POR's assert level and reached its lowest about when the amplifier had slewed back.

Removing vreg_hi from boost is no fix. Boost then runs into a charged creg until por_ok returns, which is the overshoot that vreg_hi was added to stop.

## Fix

We keep the amplifier near its operating point through a power-down, and speed it up while reset is asserted.

- n1 is no longer pulled to the rail. In power-down an nfet (MHSW) ties it to the boost replica MBD, which a 5 nA sink (MHS, MHSE) biases. n1 then sits where the driver would give the pass device about 0.5 uA, and it follows the rail. A 1 us power-down hardly moves it, because the Miller capacitor holds it.
- An nfet in the driver's drain (MDS) cuts the driver in power-down, so the held n1 draws nothing through the pass mirror. The pass gate is still pulled to the rail.
- The LDO gets rst from wake_ctrl. While rst is high and en is high, MTB adds 100 nA to the 20 nA tail, and MBL draws 1 uA from vreg.

The hold alone fixed the 1 us case, but it made a middle range of power-downs worse. After 2 to 18 us vreg ends between the POR's release level and vreg_hi's falling level (0.64 V at tt). There the LDO now holds vreg instead of letting it collapse until boost runs, and the amplifier climbed at 11 mV/us. A 10 us power-down took 25 us to release at tt. The raised tail brings that climb to about 55 mV/us, and it ends when reset is released. The raised tail alone moved the unity-gain frequency above gm(pass)/creg at light load, and with rst held high the ldo_loop bench gave 6 degrees at tt and a loop gain of +0.4 dB at 180 degrees at ff_hot, at the 0.2 uA load. The 1 uA bleed raises the pass current for that time, and the margin with rst held high is then 44.7, 47.9 and 41.9 degrees at the 0.2 uA load (66.4, 71.3 and 61.9 at 2 uA) at tt, ss_cold and ff_hot.

## Results

Wake bench, `signoff sim signoff/junco_wake.toml wake --corner CORNER` on 2026-12-24, extracted multiplier and limiter, schematic for the other blocks. The bench now reports the later release of its two cases as wake_us, and counts assertions of rst_n after a first release as reasserts.

| Corner | Long power-down | 1 us power-down | reasserts | vreg peak |
|---|---|---|---|---|
| tt | 3.26 us | 1.65 us | 0 | 1.195 V |
| ss_cold | 4.12 us | 1.95 us | 0 | 1.215 V |
| ff_hot | 2.50 us | 1.35 us | 0 | 1.178 V |

The same bench on the LDO before the fix gives 21.84 us and 1 reassert at tt, so both rows wake and wake_reset_once catch the failure.

Scratch copies of the pulse case with other widths (same setup, 2 uA load) all released once.

| Width | tt: vreg at pd fall, release | ss_cold | ff_hot |
|---|---|---|---|
| 1 us | 1.147 V, 1.65 us | 1.171 V, 1.95 us | 1.126 V, 1.35 us |
| 3 us | 1.070 V, 1.95 us | 1.094 V, 2.30 us | 1.047 V, 1.59 us |
| 6 us | 0.953 V, 3.35 us | 0.980 V, 4.07 us | 0.929 V, 2.58 us |
| 10 us | 0.796 V, 5.67 us | 0.825 V, 6.77 us | 0.768 V, 4.53 us |
| 14 us | 0.631 V, 7.87 us | 0.665 V, 9.41 us | 0.600 V, 6.26 us |
| 16 us | 0.542 V, 9.04 us | 0.578 V, 10.81 us | 0.509 V, 7.18 us |
| 20 us | 0.317 V, 2.60 us | 0.358 V, 4.64 us | 0.285 V, 2.18 us |

vreg peaked at 1.212 V at most. Before the fix the same widths took 20.1 us (3 us, with a second assertion), 17.6 us (6 us) and 14.2 us (10 us) at tt.

Other rows on the same netlists: powerdown 0.227, 0.194 and 0.304 uA at tt, ss_cold and ff_hot (0.296 uA at ff_hot before), quiescent 0.486 uA at tt, ldo_stability 61.8, 65.6 and 55.4 degrees, and reference_startup met at all three.

## Open points

- A load step from 2 uA to 0.2 uA on the awake LDO overshoots to 1.286 V at ss_cold (scratch run of the wake bench's awake state, no power-down). The amplifier must raise n1 by about 80 mV, and n1 follows vreg through the Miller capacitor while it does. The same step inside a 1 us power-down gave 1.267 V at ss_cold, before the bleed was added. No row covers a load step.
- The hold follows the rail only as fast as MBD can move n1. A rail rise of 0.2 V within the 1 us power-down gave a peak of 1.287 V at tt, before the bleed was added. The rail in the field moves by a few mV/us.
- In the startup bench at ss_cold, vreg of case 3 (rail charged from a current feed) reads 1.360 V at 395 us with the bleed, against 1.243 V without it. The row reads only the release and is met, and the cause has not been found yet.
