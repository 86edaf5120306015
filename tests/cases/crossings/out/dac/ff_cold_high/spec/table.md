| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vcm from the bias cell (transistors) | at least 0.62, at most 0.75 | 0.68 | V | ff_cold_high | 0.68 | 0.68 | met on the schematic |
| vcm_floor | at least 0.66 | 0.68 | V | ff_cold_high | 0.68 | 0.68 | met on the schematic |
