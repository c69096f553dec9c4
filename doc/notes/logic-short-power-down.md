# Reset after a short power-down

After a short power-down the LDO's amplifier restarts from the rail, and vreg sags before it regulates again. rst_n is released early in that sag and then asserted a second time.

## What failed

The logic bench fails its short power-down sequence. The same case on transistors was run as a scratch copy of the wake bench's pulse case (tt, 1.5 V rail through 10 Ohm, trim code 8, extracted multiplier and limiter, schematic reference, LDO and POR, on 2026-12-24). pd is high from 2.01 us to 3.01 us with creg charged, and the following was seen.

| Event | Time after pd falls |
|---|---|
| rst_n released | 1.57 us |
| rst_n asserted again | 6.3 us |
| vreg at its lowest, 0.478 V | 17.0 us |
| rst_n released for good | 22.5 us |

The model, with the LDO restart that blocks::characterise measures (17.1 us, vreg down to 0.481 V with boost held off), shows the same order of events.

## Cause

In power-down the amplifier's bias is cut and the pass gate is pulled to the rail. When pd falls, vreg is still near 1.17 V, so por_ok returns within the POR's own decision time and vreg_hi stays high, and boost never runs. The amplifier's output must then slew back from the rail on its 20 nA tail, and the load discharges creg at about 40 mV/us meanwhile. vreg falls through the POR's assert level (0.97 V at tt), so reset is asserted again, and reaches its lowest about when the amplifier has slewed back.

Removing vreg_hi from boost is no fix. Boost then runs into a charged creg at about 0.3 V/us until por_ok returns, which is the overshoot that vreg_hi was added to stop.

## Fix

Not made yet. The restart has to be removed in the LDO, for example by holding the amplifier's output near its operating point through a power-down instead of at the rail. Holding por_ok low until the LDO has restarted would avoid the second reset, but vreg would still sag and the release would come after about 22 us, beyond the specification's 20 us.

The logic bench's short power-down sequence covers the case. It fails on a second assertion of rst_n, on boost coming on after the pulse, and on vreg leaving its window.
