# Field range

| Corner | Source power (dBm) | Alive | Rail (V) | Lowest vreg (V) | Highest vreg (V) | Pin power (dBm) | Run |
|---|---|---|---|---|---|---|---|
| tt | -12 | 1 | starved below 0.80 | | | | 2026-12-24 23:10 817ab06 |
