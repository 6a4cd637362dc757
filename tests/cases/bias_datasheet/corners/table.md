| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference current (IA1 of slice 1) at the end of a VDD ramp from a discharged 0 V, against its DC value | at least -2, at most 2 | 0.0026449 | % | fast_cold ramp=1e-06 | -0.0013232 | 0.0026449 | met on the schematic |
| time from the end of the VDD ramp until the reference current stays within 5 % of its DC value | at most 50 | 12.129 | us | slow_hot ramp=1e-06 | 0 | 12.129 | met on the schematic |
| I_A, IA1 + IA2 of one slice, 50 uA within 15 % | at least 42.5, at most 57.5 | 54.05 | uA | slow_cold | 46.631 | 54.05 | met on the schematic |
| I_C / I_A, with I_C four times IF, 2 within 1 % | at least 1.98, at most 2.02 | 2.0005 |  | slow_cold | 2.0004 | 2.0005 | met on the schematic |
| the bias block's own supply current: VDD less the currents that the PMOS legs source | at most 250 | 188.79 | uA | slow_cold | 161.91 | 188.79 | met on the schematic |
| current of the start-up circuit once the reference runs | at most 1 | 0.72615 | uA | fast_cold | 0.33676 | 0.72615 | met on the schematic |
| I_B / (IA1 + IA2) of one slice against n / 2, legs held at both ends of the ECCII pins' ranges | at least -0.5, at most 0.5 | -0.20186 | % | fast_hot code=4 | -0.20186 | -0.13554 | met on the schematic |
| largest current of any leg of a slice at code 0 | at most 10 | 0.9837 | nA | fast_hot code=0 | 9.4305e-06 | 0.9837 | met on the schematic |
| IB of a slice stepped from code 0 to 2 and back, settling to 1 % of its on value, the worse edge | at most 50 | 7.4425 | us | fast_hot | 6.4501 | 7.4425 | met on the schematic |
| largest relative move of any leg of the other seven slices while one slice is stepped, every leg held by a source at a fixed pin voltage | at most 0.5 | 0.45292 | % | fast_hot | 0.28877 | 0.45292 | met on the schematic |
