| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ECCII current gain over I_B / I_A, within 3 % | at least 0.97, at most 1.03 | 0.9912 |  | tt kratio=0.5 ydc=0.0 | 0.9912 | 1.0004 | met on the schematic |
| k at k = 1 within 0.5 % | at least 0.995, at most 1.005 | 0.99643 |  | tt kratio=1.0 ydc=0.0 | 0.99643 | 0.99643 | met on the schematic |
