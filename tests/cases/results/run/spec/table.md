| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean output at 10 uA | at least 3.1 | 3.2 | V | slow vdd=1.71 | 3.2 | 3.6 | met on the schematic |
| supply current while powered down | at most 300 | 9 | nA | fast | 9 | 9 | met |
| mean output at 10 uA, typical corner | at least 3.45 | 3.4 | V | tt | 3.4 | 3.4 | missed (stretch) |
