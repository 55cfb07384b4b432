| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the replica pull-down leg after the search (extracted) | at least 216, at most 264 | 248.5 | ohm | fast | 240.75 | 248.5 | met |
| the same over 16 mismatch samples (extracted) | at least 216, at most 264 | 247.5 | ohm | tt, 3sigma of 16 samples | 240.5 | 247.5 | met |
