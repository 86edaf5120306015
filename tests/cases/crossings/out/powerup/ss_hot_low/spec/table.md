| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias settling after vdd reaches 1.08 V (transistors) | at most 80 | 61.84 | us | ss_hot_low | 61.84 | 61.84 | met on the schematic |
