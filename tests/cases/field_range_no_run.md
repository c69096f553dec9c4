# Field range

| Corner | Source power (dBm) | Alive | Rail (V) | Lowest vreg (V) | Highest vreg (V) | Pin power (dBm) | Run |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1 | 1.537 | 1.1886 | 1.1886 | -2.14 | |
