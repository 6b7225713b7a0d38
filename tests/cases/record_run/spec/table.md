| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential phase margin | at least 50 | 46.5 | deg | fast_hot_low | 46.5 | 79.951 | missed on the schematic |
| worst bias output current error | at most 5 | 2.1816 | % | fast_hot_low | 1.7014 | 2.1816 | met on the schematic |
