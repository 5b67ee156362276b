| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, worst of the mismatch run of one cell, every corner (schematic) | at least 150 | 589.9 | mV | ss temp=70.0 sample 2 | 589.9 | 683.2 | met on the schematic |
