# Field range

| Corner | Source power (dBm) | Alive | Rail (V) | Lowest vreg (V) | Highest vreg (V) | Pin power (dBm) |
|---|---|---|---|---|---|---|
| tt | -12 | 1 | starved below 0.80 | | | |
