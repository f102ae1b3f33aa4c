| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain under mismatch, core extracted with its wiring resistance | at least 15.84, at most 16.16 | 16.044 | V/V | ff_hot sample 8 | 15.99 | 16.044 | met on the schematic |
