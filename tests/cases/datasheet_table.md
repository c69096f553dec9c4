| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 40 | 41.5 | dB | ss_cold | 41.5 | 52 | met on the schematic |
| input offset, 30 samples | at most 5 | 3.1 | mV | ss_cold sample 2 | 1 | 3.1 | met on the schematic |
| settle | at most 2 | 2.4 | us | ff_hot | 0.8 | 2.4 | missed on the schematic |
