| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset after the search on a 1 ms supply ramp, read with the supply at its final value | at most 500 | 69.943 | uV | ss_cold | 69.943 | 69.943 | met on the schematic |
| First strobe after ready rose (1) on a 1 ms supply ramp | at least 1 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
