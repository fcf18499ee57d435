| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold-off at code 1 | at least 1200, at most 2000 | 1927.4 | ns | ff_hot_high | 1881.9 | 1927.4 | met on the schematic |
| hold-off at code 15 | at least 80, at most 133.333 | 131.6 | ns | ff_hot_high | 128.64 | 131.6 | met on the schematic |
