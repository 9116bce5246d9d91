| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Set pulse width after a 10 us trigger | at least 1.5, at most 4 | 2.5516 | ns | tt | 2.5516 | 2.5516 | met |
| rearm_delay | at least 20 | 34.787 | ns | tt | 34.787 | 34.787 | met |
