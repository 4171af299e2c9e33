# Trim over mismatch

Copied from a case table of 2026-01-02 (run K), 2 samples a corner. The next run replaces it. A value outside a limit of the specification is marked with the row that it misses.

| Corner | Sample | Untrimmed bandwidth (kHz) | Code | Trimmed f0 (kHz) | Trimmed bandwidth (kHz) | Trimmed peak gain (dB) |
|---|---|---|---|---|---|---|
| slow | nominal | 531.3 | 5 | 998.9 | 509.2 | 0.64 |
| slow | 1 | 532.4 | 5 | 999.2 | 508.8 | 0.82 |
| slow | 2 | 513.6 | 5 | 998.8 | 492.2 | 1.39 (miss: peak_gain) |
| fast | nominal | 496.7 | 4 | 1002.7 | 496.7 | 0.06 |
| fast | 1 | 487.3 | 3 | 1002.8 | 513.7 | -0.29 |
| fast | 2 | 413.6 | 1 | 1001.6 | 494.8 | 0.10 |

| Row | Figure | Limit | Judges |
|---|---|---|---|
| peak_gain | Trimmed peak gain (dB) | -1 to 1 | every run at every corner |

1 of 6 runs miss a limit.
