| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| one leg of the extracted array (extracted) | at least 216, at most 264 | 250.5 | ohm | fast | 241.25 | 250.5 | met |
