| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LP f0, untrimmed, 150 kHz within 25 % | at least 112.5, at most 187.5 |  | kHz |  |  |  | not measured |
| ECCII current gain over I_B / I_A, within 3 % | at least 0.97, at most 1.03 | 0.9871 |  | tt kratio=1.0 ydc=0.0 | 0.9871 | 1.0123 | met on the schematic |
| ECCII current gain over I_B / I_A under mismatch, Y at VCM | at least 0.97, at most 1.03 | 0.9903 |  | tt kratio=1.0 ydc=0.0 sample 1 | 0.9903 | 1.0021 | met on the schematic |
| largest \|v(x) / i_x\| from 1 kHz to 500 kHz | at most 100 |  | ohm |  |  |  | not measured |
| ECCII delay from the phase of i_z / i_x at 150 kHz | no limit |  | ns |  |  |  | not measured (stretch) |
| k at k = 1 within 0.5 % | at least 0.995, at most 1.005 |  |  |  |  |  | not measured |
| sigma of k over 3 samples | at most 0.01 |  |  |  |  |  | not measured |
