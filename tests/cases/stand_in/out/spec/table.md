| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first row \| with a bar | at most 1 | 0.5 |  | tt | 0.5 | 0.5 | met |
| second row | at most 1 | 0.7 |  | tt | 0.7 | 0.7 | met |
| third row | at most 1 | 0.2 |  | tt | 0.2 | 0.2 | met on the schematic |
| delta | at most 1 | 3 |  | tt | 3 | 3 | missed (stretch) |
| epsilon | at most 1 | 2 |  | tt | 2 | 2 | missed |
