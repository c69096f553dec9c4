# Reference outputs cut, core kept

## Design

The reference drew 137 nA at tt on a 1.40 V rail: 40 nA in the core, 20 nA in the vref branch, about 16 nA in the ref_ok detector and three 20 nA outputs. The outputs to the LDO (ib_ldo) and the limiter (ib_lim) are now 10 nA each. Each is a double stack, eight pfet_01v8_lvt of 0.42/20 in series, so it keeps the core mirror's density and tracks it over the corners. vref, ib_por and ref_ok's timing are as before.

XCR (5 x 5 um MIM, 50 fF) holds ref_ok low while the rail ramps from zero. Without it ref_ok sat near half the rail below 0.4 V at ff_hot, set by the leakage of its output inverter, and the model's reference run read a crossing of half the rail at 0.12 us as ref_ok.

## Failure: the core at 10 nA

Halving the core (R1 at 7200 um, vref and ib_por from two stacks in parallel, the detector's R3 doubled) saved another 30 nA at tt. It was not kept. The core then charges pg (now ten stacks) and ng with half the current, and 150 us after power-up, where the wake bench takes its settled power-down state, vref was still 0.578 V at tt against about 0.596 V. The POR released with vreg at 1.038 V at tt and 0.936 V at ff_hot, against 1.114 and 1.027 V before, and at ff_hot the model never released and case 2 of the startup bench released rst_n with vreg below 0.93 V (scratch runs of `signoff sim signoff/junco_wake.toml wake` and `startup`, 2026-12-24, schematic). The POR works against vref's settled value and timing, so the core stays at 20 nA until ref_ok waits for vref itself.
