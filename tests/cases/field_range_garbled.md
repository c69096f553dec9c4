# Field range

| Corner | Source power (dBm) | Alive | Rail (V) | Lowest vreg (V) | Highest vreg (V) | Pin power (dBm) | Run |
|---|---|---|---|---|---|---|---|
| tt | 0 | yes | 1.537 | 1.1886 | 1.1886 | -2.14 | 2026-12-24 23:10 817ab06 |
