| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current at 3.3 V | at least 0.95, at most 1.05 | 1.04 | uA | tt temp=125 vdd=3.3 | 0.97 | 1.04 | met |
| Line sensitivity from 2.7 to 3.6 V | at most 3 | 2.5 | %/V | ff temp=-40 | 1.2 | 2.5 | met |
| Start-up after a supply ramp | at most 50 |  | us |  |  |  | not measured |
| Mismatch of the sink output | at most 0.03 | 0.01 |  | tt temp=27 vdd=3.3, sigma/mean of 3 samples | 0.01 | 0.01 | met |
| Mismatch of the source output | at most 0.03 | 0.02 |  | tt temp=27 vdd=3.3, sigma/mean of 3 samples | 0.02 | 0.02 | met |
| Area of the reference | at most 10000 | 22031 | um2 | the bounding box of iref | 22031 | 22031 | missed (stretch) |
