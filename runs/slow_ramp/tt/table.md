| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset after the search on a 1 ms supply ramp, read with the supply at its final value | at most 500 | 67.932 | uV | tt | 67.932 | 67.932 | met on the schematic |
| First strobe after ready rose (1) on a 1 ms supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
