| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charge amplifier loop, 2 and 20 pF detector | at least 60 | 58.274 | deg | fast_cold cdet=2p | 58.274 | 71.04 | missed on the schematic |
| power-down analog supply current, clock stopped | at most 5 |  | uA |  |  |  | not measured |
