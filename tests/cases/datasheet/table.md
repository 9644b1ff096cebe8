| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 10 | 12.25 | dB | slow_hot | 12.25 | 18 | met on the schematic |
| mean plus three sigma of the DC power | at most 90 | 84 | mW | tt, 3sigma of 4 samples | 60 | 84 | met on the schematic |
| highest \|S22\| in band | at most -8 | -7.5 | dB | fast_cold | -9.5 | -7.5 | missed (stretch) |
| ringing after a VCC step | at most 0.1 | 3e-05 |  | fast_cold | 3e-05 | 3e-05 | met on the schematic |
