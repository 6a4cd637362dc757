| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| I_B / (IA1 + IA2) of one slice against n / 2 under mismatch, legs held at both ends of the ECCII pins' ranges | at least -1, at most 1 | -0.7263 | % | tt code=1 sample 17 | -0.7263 | 0.55281 | met on the schematic |
