| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| energy per decoded bit | at most 120 | 189 | pJ | tt | 189 | 189 | missed on the schematic (stretch) |
