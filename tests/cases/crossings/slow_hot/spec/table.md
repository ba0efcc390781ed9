| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charge amplifier loop, 2 and 20 pF detector | at least 60 | 87.511 | deg | slow_hot cdet=2p | 87.511 | 89.609 | met on the schematic |
| peaking time, 100 fC | at least 375, at most 650 | 601.25 | ns | slow_hot | 601.25 | 601.25 | met on the schematic |
