| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise \| 10 Hz to 1 kHz (schematic) | at most 60 | 43.45 | pA | ss_hot_low | 43.45 | 43.45 | met on the schematic |
| Input-referred noise, stretch | at most 45 | 43.45 | pA | ss_hot_low | 43.45 | 43.45 | met on the schematic (stretch) |
