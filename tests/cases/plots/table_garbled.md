| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 10 kHz | at most -60 | -99.5 | dB | tt
