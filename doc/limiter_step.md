# Limiter: field step at 0 dBm

A field of 0 dBm available from the 50 ohm source is switched on at t = 0 with every node of the macro at zero, so cstore starts empty. The whole macro runs on transistors (the schematic multiplier through the L-network of bench/lnet.inc, the extracted limiter, the schematic reference, LDO, POR and wake_ctrl cells), awake with pd low, loaded with 2 uA and trimmed at code 8. The run is in segments of 3 us (6 us for the first three), each started from the node voltages and coil current where the last one stopped, at reltol 1e-4 with a step of at most 1/40 of a carrier period. 48 us of carrier is twelve times the RF budget of 4 us. It is needed because ref_ok comes some 40 us after the field, and the run is outside CI.

Command (tt, 2026-12-24):

    SIGNOFF_STOP_US=48 signoff sim signoff/crossings/limiter.toml limiter_step --corner tt

`make limiter-step` runs the same at tt and ss_cold. The tt run was stopped after 18 us, when its 6 us segments neared 10 minutes each on the loaded machine, and went on in 3 us segments from the three finished ones with SIGNOFF_RESUME naming their raw files.

| Time (us) | Rail lowest to highest (V) | Rail at the end (V) | VREG (V) | ref_ok (V) | vref (V) | Clamp gate (V) | Hold (V) |
|---|---|---|---|---|---|---|---|
| 0 to 6 | 0.002 to 0.615 | 0.615 | 0.000 | 0.000 | 0.085 | 0.003 | 0.586 |
| 6 to 12 | 0.615 to 0.918 | 0.918 | 0.013 | 0.000 | 0.151 | 0.143 | 0.016 |
| 12 to 18 | 0.918 to 1.128 | 1.128 | 0.165 | 0.000 | 0.428 | 0.381 | 0.009 |
| 18 to 21 | 1.128 to 1.163 | 1.163 | 0.785 | 0.000 | 0.512 | 0.446 | 0.009 |
| 21 to 24 | 1.163 to 1.198 | 1.198 | 1.153 | 0.000 | 0.575 | 0.505 | 0.010 |
| 24 to 27 | 1.198 to 1.240 | 1.240 | 1.203 | 0.000 | 0.598 | 0.566 | 0.010 |
| 27 to 30 | 1.240 to 1.246 | 1.244 | 1.211 | 0.000 | 0.599 | 0.588 | 0.010 |
| 30 to 33 | 1.236 to 1.244 | 1.236 | 1.201 | 0.000 | 0.594 | 0.589 | 0.012 |
| 33 to 36 | 1.234 to 1.236 | 1.234 | 1.194 | 0.000 | 0.590 | 0.584 | 0.013 |
| 36 to 39 | 1.234 to 1.240 | 1.240 | 1.195 | 0.000 | 0.590 | 0.578 | 0.014 |
| 39 to 42 | 1.240 to 1.251 | 1.251 | 1.201 | 0.000 | 0.590 | 0.573 | 0.015 |
| 42 to 45 | 1.251 to 1.272 | 1.272 | 1.217 | 1.272 | 0.600 | 0.572 | 0.000 |
| 45 to 48 | 1.272 to 1.293 | 1.293 | 1.235 | 1.293 | 0.599 | 0.572 | 0.000 |

Figures printed by the run: rail_peak_v = 1.2928 V (at 48 us, the end of the run), ref_ok_us = 42.4, hold_release_us = 9.47 with hold_release_rail_v = 0.800 V, rail_end_v = 1.2928 V, vreg_end_v = 1.2352 V. The release time is the first point with the hold below 0.3 V and the rail above 0.8 V, so the hold had already let go at a lower rail, between 0.62 V (6 us) and 0.80 V.

What the run shows at tt:
- The hold lets go well below its DC threshold of 1.23 V, because the divider's capacitors lift the midpoint on a rail rising at 50 to 100 mV/us. vref was still 0.09 to 0.15 V.
- The rising rail then lifts the clamp gate through the Miller capacitor (0.14 V at 12 us, 0.50 V at 24 us), so the clamp conducts from about 1.1 V on. From 24 us to ref_ok the clamp holds the rail at 1.23 to 1.25 V, while vref is already at 0.59 V. The rail never drops back, and the reference keeps running (vref 0.59 to 0.60 V, ref_ok at 42.4 us, rst_n released by 45 us).
- After ref_ok the rail climbs at about 7 mV/us, the rate at which the OTA discharges the 3 pF Miller capacitor with the few tens of nanoamps it has at this rail. The run ends at 1.293 V, far below 1.95 V. The approach to the limiter's own level near 1.80 V would take some 70 us more and is not in the run.

The review's run of the old hold, with a behavioural multiplier, peaked at 1.83 V at tt with ref_ok at 51 us. With the new hold the rail is guarded from about 1 V on, at the cost of a slow climb. At 0 dBm the rail then sits only 40 to 60 mV above VREG for about 20 us, where the LDO is near its dropout. A faster pull-down of the clamp gate (note 'Limiter: undershoot after a hard clamp') would end that climb sooner.

## ss_cold, first 21 us

Command (ss_cold, 2026-12-24), stopped for lack of time once the hold had let go and the rail had passed 1.1 V:

    SIGNOFF_STOP_US=24 signoff sim signoff/crossings/limiter.toml limiter_step --corner ss_cold

| Time (us) | Rail lowest to highest (V) | Rail at the end (V) | VREG (V) | ref_ok (V) | vref (V) | Clamp gate (V) | Hold (V) |
|---|---|---|---|---|---|---|---|
| 0 to 3 | 0.002 to 0.430 | 0.430 | 0.000 | 0.160 | 0.070 | 0.416 | 0.164 |
| 3 to 6 | 0.430 to 0.623 | 0.623 | 0.000 | 0.000 | 0.085 | 0.591 | 0.497 |
| 6 to 9 | 0.624 to 0.776 | 0.776 | 0.000 | 0.000 | 0.094 | 0.009 | 0.514 |
| 9 to 12 | 0.777 to 0.918 | 0.918 | 0.000 | 0.000 | 0.107 | 0.143 | 0.013 |
| 12 to 15 | 0.919 to 1.041 | 1.041 | 0.033 | 0.000 | 0.168 | 0.262 | 0.007 |
| 15 to 18 | 1.041 to 1.140 | 1.140 | 0.114 | 0.000 | 0.273 | 0.362 | 0.006 |
| 18 to 21 | 1.140 to 1.225 | 1.225 | 0.201 | 0.000 | 0.396 | 0.471 | 0.006 |

While the rail rises through 0.4 to 0.6 V the hold node lags it, and the clamp gate follows the rail to 0.59 V at 6 us. The hold has the gate back at 0.009 V by 9 us, so the rail does not park near 0.65 V, the failure the hold exists for, although that margin is thinner than at tt. The hold lets go between 9 and 12 us with the rail between 0.78 and 0.92 V and vref rising through 0.11 V, and the gate then follows the rail up as at tt. The run did not reach ref_ok.


