| Row | Limit | Worst |
|---|---|---|
| S21 | at least 10 | 11.5 |
