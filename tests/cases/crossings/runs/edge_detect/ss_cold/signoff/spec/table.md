| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Set pulse width after a 10 us trigger | at least 1.5, at most 4 | 4.25 | ns | ss_cold | 4.25 | 4.25 | missed |
| rearm_delay | at least 20 | 42.2 | ns | ss_cold | 42.2 | 42.2 | met |
