| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read eye height at the slicer input (transistors) | at least 250 | 450.0 | mV | slow | 450.0 | 520.0 | met on the schematic |
| write energy per DQ pin (transistors) | at most 21 | 9.5 | pJ/bit | tt | 9.5 | 9.5 | met on the schematic |
| exit from idle, word clocks (model) | at most 32 |  | word clocks |  |  |  | not measured |
| checks the logic bench made | at least 1 | 120 |  | slow | 120 | 200 | met |
| worst setup slack after route | at least 0 |  | ns |  |  |  | not measured |
| timing margin at BER 1e-12 \| an estimate | at least 0.25 | 0.71 | UI | fast | 0.71 | 0.79 | met on the schematic (stretch) |
