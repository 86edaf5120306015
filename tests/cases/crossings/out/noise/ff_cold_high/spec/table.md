| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise \| 10 Hz to 1 kHz (schematic) | at most 60 | 47.1 | pA | ff_cold_high | 47.1 | 47.1 | met on the schematic |
| Input-referred noise, stretch | at most 45 | 47.1 | pA | ff_cold_high | 47.1 | 47.1 | missed on the schematic (stretch) |
