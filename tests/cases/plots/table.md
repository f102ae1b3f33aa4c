| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 10 kHz | at most -60 | -99.5 | dB | tt | -99.5 | -99.5 | met on the schematic |
| Closed-loop gain under mismatch | at least 15.84, at most 16.16 | 16.02 | V/V | ff_hot sample 1 | 15.98 | 16.02 | met on the schematic |
| Comparator offset, sigma | at most 2 | 0.61 | mV | tt, sigma of 2 samples | 0.61 | 0.61 | met on the schematic |
| bandwidth | at least 250 |  | kHz |  |  |  | not measured |
| Logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
