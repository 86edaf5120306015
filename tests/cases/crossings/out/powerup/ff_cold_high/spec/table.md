| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias settling after vdd reaches 1.08 V (transistors) | at most 80 | 85.3 | us | ff_cold_high | 85.3 | 85.3 | missed on the schematic |
