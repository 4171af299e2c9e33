| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier incremental gain deviation over +-200 mV differential input, on the extracted core | at most 2 | 1.46 | % | slow | 0.82 | 1.46 | met |
