| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First row, met | at most 1 | 0.5 | | tt | 0.5 | 0.5 | met |
| Row whose records stop the judge | at most 1 | 2 | | tt | 2 | 2 | missed on the schematic |
| Row after the stop | at least 25, at most 64 | 24.1 | MHz | ss_cold | 24.1 | 49.9 | missed on the schematic |
| Project row after the stop | at most 0.05 | 0.03 | % | ss_cold | 0.01 | 0.03 | met |
