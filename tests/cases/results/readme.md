# Project

## Results

| Figure | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Bench |
|---|---|---|---|---|---|---|---|---|
| Quench time, avalanche to 0.1 V below breakdown | at most 2.5 ns | 0.82 | 1.01 | 0.77 | 0.91 | 1.16 | 0.84 | frontend |
| Dead time at code 0 | at most 16 ns | 3.12 | 4.38 | 2.58 | 3.52 | 4.92 | 2.89 | channel |
| Average power, code 0, 10 Mcps | at most 150 uW |  |  |  | 115.1 |  |  | power |
| A figure no row holds |  | 1 | 2 | 3 | 4 | 5 | 6 | frontend |

Text after the table.
