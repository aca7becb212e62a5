| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after calibration | at least 1.15, at most 1.29 | 1.2376 | V | tt | 1.2357 | 1.2376 | met on the schematic |
| flat current drift | at most 20 | 36.4 | ppm/C | tt | 36.1 | 36.4 | missed on the schematic |
| untrimmed offset | no limit | 1.4 | mV | tt sample 1 | 0.2 | 3.5 | measured on the schematic (stretch) |
