| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset after the search on a 1 ms supply ramp, read with the supply at its final value | at most 500 | 68.165 | uV | ff_hot | 68.165 | 68.165 | met on the schematic |
| First strobe after ready rose (1) on a 1 ms supply ramp | at least 1 | 1 |  | ff_hot | 1 | 1 | met on the schematic |
