| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LP f0, untrimmed, 150 kHz within 25 % | at least 112.5, at most 187.5 |  | kHz |  |  |  | not measured |
| ECCII current gain over I_B / I_A, within 3 % | at least 0.97, at most 1.03 | 0.9912 |  | tt kratio=0.5 ydc=0.0 | 0.9912 | 1.0004 | met on the schematic |
| ECCII current gain over I_B / I_A under mismatch, Y at VCM | at least 0.97, at most 1.03 | 0.9947 |  | tt kratio=1.0 ydc=0.0 sample 3 | 0.9947 | 0.9981 | met on the schematic |
| largest \|v(x) / i_x\| from 1 kHz to 500 kHz | at most 100 |  | ohm |  |  |  | not measured |
| ECCII delay from the phase of i_z / i_x at 150 kHz | no limit | 14.2 | ns | tt | 14.2 | 14.2 | measured on the schematic (stretch) |
| k at k = 1 within 0.5 % | at least 0.995, at most 1.005 | 0.99643 |  | tt kratio=1.0 ydc=0.0 | 0.99643 | 0.99643 | met on the schematic |
| sigma of k over 3 samples | at most 0.01 | 0.0017 |  | tt kratio=1.0 ydc=0.0, sigma of 3 samples | 0.0017 | 0.0017 | met on the schematic |
