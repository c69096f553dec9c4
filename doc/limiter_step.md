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
STEP_ROWS

STEP_TEXT
