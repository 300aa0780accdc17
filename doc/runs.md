# Bench run times

CPU time of one run on one core (ngspice with one thread), from the schematic. Times were taken with other runs going on the same machine, so they are upper bounds within about 20 %.

| Bench | Corner | CPU time | Budget | Source |
|---|---|---|---|---|
| bias_startup | tt, ss_cold, ff_hot | 34 to 42 s | 2 min | `signoff sim ... bias_startup` |
| bias_offset | tt, one sample | 1.6 s (30 samples about 1 min) | 2 min | `signoff sim ... bias_offset` |
| bias_loop | tt | 4 s | 2 min | `signoff sim ... bias_loop` |
| core | tt | 8 s | 2 min | `signoff sim ... core` |
| frontend, through switch_drivers | tt, ss_cold, ff_hot | 178 to 211 s, 184 to 204 s, 189 to 210 s, over budget (doc/notes/bjt_core.md) | 2 min | `signoff sim ... frontend` |
| ota1_loop | tt | 14 to 18 s | 2 min | `signoff sim ... ota1_loop` |
| ota1_cm_loop | tt | 16 s | 2 min | `signoff sim ... ota1_cm_loop` |
| ota2_loop | tt | 35 to 41 s | 2 min | `signoff sim ... ota2_loop` |
| integ | tt | about 30 s | 2 min | `signoff sim ... integ` |
| comparator | tt, ss_cold, ff_hot | 53 to 65 s | 2 min | `signoff sim ... comparator` |
| drivers | each of 12 supply and corner points | 53 to 75 s | 2 min | `signoff sim ... drivers` |
| powerdown | ff_hot | 60 s | 2 min | `signoff sim ... powerdown --corner ff_hot` |
| logic_bench | none | 1.5 s | 5 min | `signoff sim ... logic_bench` |
| logic_flow | none | about 3.1 min (OpenROAD on two threads) | 5 min | `signoff sim ... logic_flow` |
| fit of A and B | tt, 12 temperatures | 11 s each, 36 s on 4 cores | | `make coefficients` |
| conversion | tt, ss_cold, ff_hot | see below | 20 min | `signoff sim ... conversion` |
| model | tt, ss_cold, ff_hot | 222 s, 291 s, 279 s | 5 min | `signoff sim ... model`, integrator1 at the trimmed code (four charge runs at ss_cold and ff_hot) |
| model's fast reading for the conversion | ss_cold, −40 °C, 3.0 V | 102 s | part of the conversion's 20 min | hand call of `thermo.model.fast_reading` |

## Whole sensor

A short run of the conversion deck (a scratch copy that stops after 22 cycles, tt, reltol 1e-4 and trtol 7 under XSPICE, schematic) gave these figures with `rusage all`. The window opens in cycle 17.

| Figure | Wake-up cycles | Conversion cycles |
|---|---|---|
| Accepted points a cycle | 570 to 617 | 620 to 707 |
| Rejected points a cycle, over the whole run | about 230 | about 230 |
| Points in the 20 ns after the rising clock edge | | 338 |
| Points in the 30 ns after the falling clock edge | | 264 |
| Points on the two 2 µs plateaus together | | about 50 |
| CPU an accepted point | 37 ms | 37 ms |

The conversion bench prints its own points a cycle and CPU a point at each corner once it finishes. In the `.ci/run` on a clean clone of commit 09e6ac7 (reltol 1e-4, trtol 4 under XSPICE, all benches sharing the machine) it stopped early, and its logs give these figures up to the stop.

| Corner | Stopped at | Accepted points | Points a cycle | CPU | CPU a point | Full run at that rate |
|---|---|---|---|---|---|---|
| tt | 138 µs | 23,529 | about 690 | 1,056 s | 45 ms | about 44 min |
| ss_cold | 126 µs | 21,575 | about 700 | 992 s | 46 ms | about 45 min |
| ff_hot | 126 µs | 20,404 | about 660 | 891 s | 44 ms | about 41 min |

The target of 20 minutes a corner is missed (conversion_cpu on `signoff/pending`).

## Model bench

The model bench's CPU time is its own count of ngspice, Icarus and itself, printed as cpu_s. Of the 236 s at ss_cold, the nine core runs took 8 to 10 s each, and the charge runs 92 s at −40 °C and 27 to 29 s at 27 and 125 °C (times of the run folders, at one full core). The comparator offset run, the compilation and the 37 accurate conversions of the model (about 30 ms each) take a few seconds together.


Hand runs of the conversion deck with the behavioural clock and the marks around its edges (the bias before its split, 100 ns limit, eight runs sharing the machine) finished at every corner. The trim codes came from the trim tool on the ideal density at 27 °C: 18 at ss_cold (μ = 0.400446 on the split bias at commit a8da20a) and 36 at ff_hot, with the nominal 29 at tt. Their readings are in `doc/notes/stall.md`. The run at tt took 3,026 s of CPU for 65,151 accepted and 25,687 rejected points, about 775 points a cycle at 46 ms a point.

The conversion bench alone at commit add430a (`signoff sim signoff/ondie_thermo.toml conversion -j 3`, three corners sharing the machine, bias_core extracted, 50 ns limit, no self-heating) printed 812 points a cycle at tt and 830 at ss_cold, 308 and 322 rejected, at 31.5 ms a point, about 36 and 37 minutes of CPU; ff_hot took 1,977 s (65,148 accepted points). The CI run on a clean clone of 7ce7c20 gave 2,147 s (tt), 2,176 s (ss_cold) and 2,097 s (ff_hot) for the transient.

With the trim code taken from the model and a time point every 10 ns from 22 to 26 µs, the conversion bench at commit 87e43e0 (`signoff sim signoff/ondie_thermo.toml conversion -j 3`, with three to seven other runs on the machine) took 2,454 s (tt), 2,483 s (ss_cold) and 2,296 s (ff_hot) for the transient, at 830, 849 and 796 accepted points a cycle and 35.4, 35.0 and 34.5 ms a point. The trim and model runs of its own (bias and core, integrator1's charge, and the Icarus model) add about 1.5 minutes each. Its figures are in the datasheet's run C.

The CI run on a clean clone of 7042542 gave the same figures to the printed digit, with 2,178 s (tt), 2,317 s (ss_cold) and 2,088 s (ff_hot) of CPU for the transient at 31.4 to 32.7 ms a point, and the whole `.ci/run` took 52 minutes.

With power_switch in the macro and the controller on its gated clock and power-on reset, the conversion bench at commit bf4f3f8 (`signoff sim signoff/ondie_thermo.toml conversion -j 3`, with up to seven other runs on the machine) printed 873 (tt), 902 (ss_cold) and 840 (ff_hot) accepted points a cycle, 322 to 348 rejected, at 58 to 60 ms a point, and took 78 minutes of wall time for the three corners with their trim and model runs (219 minutes of CPU). The same figures as the CI run at 7042542 came out of it, with data-ready at 312.0 µs. A short copy of the deck at tt that stopped after 8 cycles (bias_core schematic, not committed) gave 694 points a cycle through the wake-up at 42 ms a point on a less loaded machine.

| Bench | Corner | CPU time | Budget | Source |
|---|---|---|---|---|
| powerdown, whole IP with the controller's gates on transistors | tt, ss_cold, ff_hot | 2.7 to 3.5 min (three runs at once) | 2 min | `signoff sim ... powerdown --corner tt,ss_cold,ff_hot -j 3` at 99eeaed |
| frontend, with power_switch and the isolation | tt | 347 s, with seven other runs on the machine | 2 min | `signoff sim ... frontend --corner tt` at bf4f3f8 |
| wakeup, power_switch, switch_drivers and the controller's gates on transistors | tt, ss_cold, ff_hot | 946 to 1045 s, 4,904 to 5,036 accepted points | 2 min | `signoff sim ... wakeup -j 3` at 3000344 |
