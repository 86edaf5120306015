| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR (model) | at least 76 | 81.5 | dB | ss_hot_low | 81.5 | 81.5 | met on the schematic |
| Worst harmonic (model) | at least 87 | 86.2 | dB | ss_hot_low | 86.2 | 86.2 | missed on the schematic |
