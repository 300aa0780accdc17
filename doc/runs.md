# Bench run times

CPU time of one run on one core (ngspice with one thread), from the schematic. Times were taken with other runs going on the same machine, so they are upper bounds within about 20 %.

| Bench | Corner | CPU time | Budget | Source |
|---|---|---|---|---|
| bias_startup | tt, ss_cold, ff_hot | 34 to 42 s | 2 min | `signoff sim ... bias_startup` |
| bias_offset | tt, one sample | 1.6 s (30 samples about 1 min) | 2 min | `signoff sim ... bias_offset` |
| bias_loop | tt | 4 s | 2 min | `signoff sim ... bias_loop` |
| core | tt | 8 s | 2 min | `signoff sim ... core` |
| ota1_loop | tt | 14 to 18 s | 2 min | `signoff sim ... ota1_loop` |
| ota1_cm_loop | tt | 16 s | 2 min | `signoff sim ... ota1_cm_loop` |
| ota2_loop | tt | 35 to 41 s | 2 min | `signoff sim ... ota2_loop` |
| integ | tt | 53 to 61 s | 2 min | `signoff sim ... integ` |
| comparator | tt, ss_cold, ff_hot | 47 to 53 s | 2 min | `signoff sim ... comparator` |
| drivers | each of 12 supply and corner points | 80 to 105 s | 2 min | `signoff sim ... drivers` |
| powerdown | ff_hot | 60 s | 2 min | `signoff sim ... powerdown --corner ff_hot` |
| logic_bench | none | 1.5 s | 5 min | `signoff sim ... logic_bench` |
| fit of A and B | tt, 12 temperatures | 11 s each, 36 s on 4 cores | | `make coefficients` |
| conversion | tt, ff_hot | about 50 min to 126 µs, where the run stopped | 15 min | `.ci/run` on a clean clone at commit 845f6b4 |

The conversion misses its budget. The reasons and three attempts at a shorter run are in `doc/notes/integration.md`.
