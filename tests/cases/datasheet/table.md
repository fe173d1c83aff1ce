| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest S21 over 57 to 64 GHz, transistors | at least 10 | 14.5 | dB | slow temp=85 | 14.5 | 24.1 | met on the schematic |
| first-stage current error after calibration | at most 5 | 0.35 | % | slow temp=85 | 0.2 | 0.35 | met on the schematic |
| stretch: coupler insertion loss at 60.5 GHz | at most 2.3 | 2.06 | dB | slow | 1.83 | 2.06 | met |
