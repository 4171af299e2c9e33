# Design notes

## Mismatch samples

- Not the crossings.

## Crossings of the ranges

`make crossings` runs every bench once at two crossings. Its run on 2026-01-03 on the case core gave the figures below. The other rows were met.

| Crossing | Trimmed bandwidth (kHz) | Settling (%) |
|---|---|---|
| ff, 1.08 V, 85 C | 521.6 | 0.132 (missed) |
| ss, 1.08 V, 85 C | 516.0 | 0.074 |

- Settling misses at one crossing.

## Run time

A case run took 1 s.
