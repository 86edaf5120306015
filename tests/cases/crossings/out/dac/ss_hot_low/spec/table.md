| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vcm from the bias cell (transistors) | at least 0.62, at most 0.75 | 0.76 | V | ss_hot_low vdd=1.08 | 0.7 | 0.76 | missed on the schematic |
| vcm_floor | at least 0.66 | 0.7 | V | ss_hot_low | 0.7 | 0.76 | met on the schematic |
