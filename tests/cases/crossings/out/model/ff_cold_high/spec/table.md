| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR (model) | at least 76 | 82.9 | dB | ff_cold_high | 82.9 | 82.9 | met on the schematic |
| Worst harmonic (model) | at least 87 | 91.4 | dB | ff_cold_high | 91.4 | 91.4 | met on the schematic |
