# Block benches at the crossed corners

The locked corners pair each process with one temperature end, one pair of supplies and one set of passives: ss with −40 °C, 3.0 V, 1.08 V and wcs passives, ff with 125 °C, 3.6 V, 1.32 V and bcs passives. The specification allows every other combination too, so we run each block's shortest benches once at the crossings below, outside CI. `make crossings` runs bench/crossings.py, which builds each crossing's model header with thermo/spice.py, hands each deck the same cells that signoff would (the xschem netlists, the extracted bias_core from `signoff extract` and the hand SPICE of spice/), runs every bench in its own folder under build/crossings/ with one ngspice thread and seed 1, and judges the printed figures against the rows of signoff/ondie_thermo.toml and its locked limits. The results are in doc/crossings.md.

| Crossing | Process | Passives | Temperature | VDDA, VDDD | Benches |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | wcs | −40 °C | 3.6 V, 1.08 V | all eleven |
| ff_hot_3v0 | ff | bcs | 125 °C | 3.0 V, 1.32 V | all eleven |
| sf_cold, sf_typ, sf_hot | sf | typ | −40, 27, 125 °C | 3.0/1.08, 3.3/1.2, 3.6/1.32 V | drivers, comparator |
| fs_cold, fs_typ, fs_hot | fs | typ | −40, 27, 125 °C | 3.0/1.08, 3.3/1.2, 3.6/1.32 V | drivers, comparator |
| ff_hot_wcs | ff | wcs | 125 °C | 3.6 V, 1.32 V | all eleven |
| ss_cold_bcs | ss | bcs | −40 °C | 3.0 V, 1.08 V | all eleven |

The eleven benches are bias_startup, bias_loop, core, ota1_loop, ota1_cm_loop, ota2_loop, integ, comparator, drivers, frontend and powerdown. The conversion bench is not run.

A few choices need a word:

- The supply crossings keep the passives of the locked corner they start from, so only the supplies move.
- The passive crossings keep the MOS corner's own temperature end and supplies (ff at 125 °C and 3.6 V, ss at −40 °C and 3.0 V). Each then differs from ff_hot or ss_cold in its passives alone, and the MOS corner stays at the end where it is worst (leakage and headroom hot, gain and speed cold).
- The skewed corners take the supplies that the locked corners pair with each temperature. The drivers rows sweep VDDA over 3.0 and 3.6 V and VDDD over 1.08 and 1.32 V (`at`), and the script honours that as signoff does, so the drivers run at all four supply points of every crossing and the worst figure is shown. The level shifters therefore see sf with 3.6 V against 1.08 V, their weakest case.
- Rows that the configuration holds at one corner (the powerdown rows at ff_hot) are judged at every crossing against the same limit. At a crossing that is colder or lower in supply the limit only gets easier to meet.

## Results

In the run of `make crossings` at commit 96ca61a (schematics, with bias_core extracted wherever ptat_bias is used), 52 of the 56 rows pass and four fail. bias_loop at ff_hot_wcs finds no operating point (see Failures). The other three are the loop benches of the integrators, which now carry bjt_core as their load and find no operating point at two crossings (see Loop benches with the real loads). The run before them, at 3ffea33, had 55 of 56, with the loop benches still on stand-in loads, and the first run, at e05bc38, had four failures of the bias's operating point. Nothing that the rows judge comes close to its limit where the bench ran, and no circuit change was made.

| Figure | Worst at a crossing | Where | tt |
|---|---|---|---|
| drivers gap_ns (≥ 1 ns) | 2.50 ns | fs_cold, 3.6/1.32 V | 3.28 ns |
| comparator wrong (0) | 0 | every crossing | 0 |
| frontend ql_share (≥ 0.10) | 0.281 | ss_cold_bcs | 0.450 |
| bias_startup startup_us (≤ 50 µs) | 17.9 µs | ff_hot_wcs | 17.2 µs |
| ota1_loop pm_deg (≥ 55°), where it ran | 97.9° | ss_cold_bcs | 98.7° |
| powerdown idd_na (≤ 200 nA) | 29.4 nA | ff_hot_wcs | 0.07 nA |

The tt column is from `signoff sim signoff/ondie_thermo.toml BENCH --corner tt` on the same netlists. The skewed corners at −40 °C give the smallest non-overlap gap of all, 2.50 ns at fs_cold and 2.52 ns at sf_cold, against 2.75 ns at ss_cold in doc/notes/switch_drivers.md. At 27 °C the skew moves it by less than 0.05 ns. Every level shifter toggled at every crossing and supply point. The power-down current is largest at ff_hot_wcs (29 nA), far inside 200 nA and inside the 50 nA stretch row.

## Failures

In the run at e05bc38 four rows failed, and all four failures were the same one: the operating point that a bench starts from does not converge, and ngspice stops with "timestep too small" in an npn13G2 after the model prints "The temperature limiting function received NaN". The device named in the log is one of the dummy npn13G2 of the extracted bias_core (x30, all four terminals on VSSA), because it is the first one evaluated at zero current.

| Bench | Crossing | What stopped | At 3ffea33 |
|---|---|---|---|
| bias_startup | ff_hot_3v0 | the power-down operating point before the transient | passes, startup_us 17.37, bench unchanged |
| bias_loop | ff_hot_wcs | the operating point before the ac analysis | fails the same way |
| core | ff_hot_wcs | the first operating point | passes, dvbe_mv 57.63 |
| frontend | ff_hot_wcs | the initial operating point of the transient | passes, ql_share 0.631, qr_share 0.826 |

### Cause

ptat_bias is a self-biased loop, and its start-up only kicks it in a transient (the kick lasts until `sense` charges). In a dc operating point, zero current is a solution as good as the running one, and the npn13G2 self-heating model returns NaN there. The benches start Newton from nodesets near the running bias at 27 °C. At the locked corners Newton or dynamic gmin stepping still finds the running state (even at tt the model prints the NaN message on the first iteration and gmin stepping recovers). At these crossings both gmin stepping and source stepping fail, and source stepping, which starts all sources from zero, heads straight for the zero-current state.

We checked the cause with copies of the failing decks in a scratch folder (not committed), all at ff_hot_wcs unless noted:

| Copy | Result |
|---|---|
| bias_startup at ff_hot_3v0 with `uic` on the transient | starts, startup_us 17.3 µs, ibc 1.50 µA |
| bias_loop with the 16 dummy npn13G2 removed from the extraction | stops at an active npn13G2 of the pair (x46) |
| bias_loop on the bias_core schematic (no dummies) | stops at xq1 of the pair |
| bias_loop with nodesets taken from a 60 µs transient at this crossing (vp 2.563 V, ya 0.466 V, xa 0.548 V) | stops at x30 |
| bias_loop with self-heating off in every npn13G2 (`selft=0`) | source stepping completes, in the zero-current state, so no loop gain is measured |
| bias_loop with the rppd corner, the hbt corner or both set back to bcs (in the last only the MIM stays at wcs) | stops at x30 in each, so no single passive is the cause |

The transient bench at ff_hot_wcs itself passes (19.8 µs, ibc 1.23 µA), so the bias does start at this crossing. The failures lie in the dc solution that the benches rely on, not in the circuit's behaviour, and at the locked corners that solution converges with little margin.

### Fix

The benches that only need an operating point, or that start a transient from one, now reach the running bias the way the sensor does, from a supply ramp. bias_loop needs a true dc operating point for its ac analysis, and none of the attempts gave it one at ff_hot_wcs, so that row is still open.

| Bench | Change |
|---|---|
| core | `optran 1 0 0 5n 30u 5u` at the top of the control block. Newton still starts from the nodesets, and where it fails ngspice runs a 30 µs transient with every source ramped up in 5 µs and takes its last point as the operating point. Gmin and source stepping are switched off. |
| frontend | `optran 0 1 0 5n 15u 3u`. The bench now runs the front end through the real switch drivers and starts with `noopiter`, so the first field stays 0 and gmin stepping comes first, ahead of the transient. Gmin stepping stays, because the front end is large and the transient alone doubled the run at ss_cold (row 10). |
| bias_offset | No operating point at all. Both chop phases come from one transient from power-up (VDDA and pwr ramped in 5 µs, chp falling at 12 µs), and the reference npn13G2 run at the measured currents in a second transient with the bias in power-down. See bias_offset_ff_hot.md. |
| bias_startup | None. Its power-down operating point at ff_hot_3v0 now converges by dynamic gmin stepping, so the row passes as the bench stands. |

Gmin stepping is left out of core on purpose. In one attempt below it converged without complaint in the zero-current state, which printed a ΔVBE of −541 mV and unit currents of zero. Newton from the nodesets stays first, because where it converges the result is the one it always was. The frontend keeps gmin stepping, and with it that risk, for its run time. At every corner and crossing we ran, its figures are those of a running bias.

Every attempt, in order. "Hand copy" means a copy of build/crossings/CROSSING/BENCH with the line added at the top of the control block, run with `ngspice -b run.sp` in a scratch folder. The optran fields are Newton, gmin stepping, source stepping, step, length and ramp.

| # | What was tried | Result | Run |
|---|---|---|---|
| 1 | bias_loop and core with `optran 1 1 0 5n 50u 10u` | both run at ff_hot_wcs: pm_deg 79.06 (fu 445 kHz), core as in row 3, but core took 128 s of CPU because every one of its five operating points failed gmin stepping first | hand copy, ff_hot_wcs |
| 2 | core with `optran 1 1 0 10n 30u 5u` | the second operating point "converged" by gmin stepping in the zero-current state (dvbe_mv −541.4, iu29_ua 0) | hand copy, ff_hot_wcs |
| 3 | core with `optran 1 0 0 10n 30u 5u` | runs in 41 s of CPU, figures equal to row 1 to six digits (vbe_mv 541.36, dvbe_mv 57.63, iu29_ua 1.271) | hand copy, ff_hot_wcs |
| 4 | row 3 in the bench at the locked corners | tt and ff_hot run, ss_cold stops at trim code 0 with "timestep too small" at x46 in the transient | `signoff sim signoff/ondie_thermo.toml core --corner tt,ss_cold,ff_hot` |
| 5 | step cut to 5 ns, `optran 1 0 0 5n 30u 5u` | core and frontend run at tt, ss_cold and ff_hot, figures in the table below | `signoff sim signoff/ondie_thermo.toml core frontend --corner tt,ss_cold,ff_hot -j 1` |
| 6 | bias_loop at ff_hot with the optran line of row 3, then of row 5 | the operating point agrees with the dc one within 1 µV at every node, but the loop gain does not: fu0 516 kHz from the dc operating point, 500 kHz (10 ns) and 449 kHz (5 ns) after optran, and fu1 moved to 420 kHz. An ac analysis after an optran operating point is not trusted, so bias_loop keeps its dc operating point | hand copies at ff_hot and ff_hot_wcs |
| 7 | bias_loop with nodesets on all 154 named nodes, taken from the optran state at ff_hot_wcs | Newton and gmin stepping fail even from there, source stepping ends in the zero-current state (dc_db −53.9) | hand copy, ff_hot_wcs |
| 8 | bias_loop with `.option rshunt=1e12`, `.option gmin=1e-10`, `.option klu`, or a 10 nA bench sink on sense (so that zero current is no dc solution) | each stops at x30 as before | hand copies, ff_hot_wcs |
| 9 | bias_offset with the optran line of row 5, 30 samples at ff_hot | the two phase operating points ran, but the four reference operating points stopped in each of the first six samples | `signoff sim signoff/ondie_thermo.toml bias_offset --corner ff_hot` |
| 10 | frontend with row 5, timed one corner at a time | 186 s of CPU at ss_cold against 87 s on main, over the 2 minutes a bench may take | `signoff sim signoff/ondie_thermo.toml frontend --corner ss_cold` |
| 11 | frontend with `optran 1 0 0 10n 20u 5u` or `10n 15u 3u` | the transient operating point stops with "timestep too small" at ss_cold | hand copies at ss_cold |
| 12 | frontend with `optran 1 1 0 5n 15u 3u` | figures equal to main's to the printed digit at tt, ss_cold and ff_hot, where gmin stepping converges, and it runs at ff_hot_wcs in 67 s | `signoff sim signoff/ondie_thermo.toml frontend --corner tt,ss_cold,ff_hot`, `python3 bench/crossings.py --bench frontend` |
| 13 | the frontend bench through the real switch drivers (noopiter, `.ic` on the run latch), without and with `optran 0 1 0 5n 15u 3u` | without it the run stops at ff_hot_wcs with "timestep too small" at x30 of the extracted bias core; with it ff_hot_wcs passes (ql_share 0.6313, qr_share 0.8324) and so does ff_hot_3v0 (0.6247, 0.8562), and the locked corners give the figures of the deck without it (ql_share 0.4511, 0.29494, 0.62721) | `python3 bench/crossings.py --bench frontend --crossing ff_hot_wcs` in a copy without the line and in main with it (`--crossing ff_hot_3v0` too), `signoff sim signoff/ondie_thermo.toml frontend --corner tt,ss_cold,ff_hot -j 3` at 7042542 |
| 13 | bias_offset by transients, as in bias_offset_ff_hot.md | 30 of 30 samples run at tt, ss_cold and ff_hot | `signoff sim signoff/ondie_thermo.toml bias_offset --corner tt,ss_cold,ff_hot -j 2` |

Core and frontend at the locked corners, on main (dfaf06b) and with row 5, from `signoff sim signoff/ondie_thermo.toml core frontend --corner tt,ss_cold,ff_hot` (schematic, bias_core extracted). The frontend now runs as in row 12 and gives main's figures, so its optran columns only show how little the transient operating point moves it.

| Figure | tt, main | tt, optran | ss_cold, main | ss_cold, optran | ff_hot, main | ff_hot, optran |
|---|---|---|---|---|---|---|
| core vbe_mv | 666.605 | 666.605 | 756.834 | 756.834 | 529.446 | 529.446 |
| core dvbe_mv | 42.7199 | 42.7199 | 32.8304 | 32.8304 | stopped | 57.5841 |
| core iu29_ua | 1.04907 | 1.04907 | 0.738108 | 0.738107 | 1.54485 | 1.54485 |
| core iu0_ua | 0.576776 | 0.576776 | 0.40568 | 0.40568 | 0.851564 | 0.851564 |
| core iu63_ua | 1.60099 | 1.60099 | 1.12669 | 1.12669 | 2.35598 | 2.35598 |
| frontend ql_share | 0.450528 | 0.450525 | 0.295273 | 0.295283 | 0.626711 | 0.626709 |
| frontend qr_share | 0.841832 | 0.841816 | 0.834461 | 0.834468 | 0.837118 | 0.837109 |
| frontend vr_exc_mv | 4.45328 | 4.45379 | 4.67395 | 4.67367 | 6.09996 | 6.10032 |

The core figures are the same to the printed digit wherever main ran. With row 5 the front end moved in the fifth digit, because its transient started from the optran state where Newton had failed. Core takes 71, 104 and 80 s of CPU at tt, ss_cold and ff_hot, and the frontend 154 s for the three corners together (row 12).

Note that core at ff_hot, a locked corner, also stopped on main, at the five-unit operating point (dvbe_mv), with the same NaN. No row reads the core bench, so signoff did not show it.

### What is still open

bias_loop at ff_hot_wcs. ngspice can't find its dc operating point there even from nodesets taken from the running state, and the only path that gets through, the transient operating point, leaves a small-signal model that depends on the transient's step. The best figure is pm_deg = 79.06 at fu 445 kHz from row 1, far above the 45° limit, but it is not counted as a pass. On its dc operating point the same bench gives 78.5° to 79.1° at the locked corners and at every other crossing. The row stays on signoff/pending.

## Loop benches with the real loads

Once ota1_loop, ota1_cm_loop and ota2_loop carried bjt_core with its hold capacitors and diodes on vl and vr (doc/notes/integrator1.md), three of their rows failed in the run at 96ca61a. The operating point before the ac analysis stops with "timestep too small" at xq1 of the core after the npn13G2 self-heating model returns NaN, and each later ac analysis repeats the failing search, so the run hits the script's time-out of 240 s.

| Bench | Crossing | At 3ffea33, stand-in loads |
|---|---|---|
| ota1_loop | ff_hot_3v0 | 91.9° |
| ota1_cm_loop | ff_hot_3v0 | passed |
| ota2_loop | ff_hot_wcs | passed |

Attempts, each on a hand copy of the run folder under build/crossings (`ngspice -b run.sp`):

| Attempt | Result |
|---|---|
| nodesets on vl (0.62 V), vr (0.66 V) and the core's input diode (VDDA − 1.1 V) | all three still fail, gmin stepping, source stepping and ngspice's own transient operating point included |
| `optran 1 0 0 5n 30u 5u` | the operating point converges, but the output common mode reads 0.59 V (ota1_loop) and 0.38 V (ota2_loop) against 1.2 V, because the 1 GH inductors that give the summing nodes their dc path are open in a transient; the bench's own cm print shows it, and the figure is not used |
| `gmin=1e-10` with the nodesets above | ota2_loop at ff_hot_wcs runs, with its common mode at 1.206 V and pm_deg 87.09°; ota1_loop at ff_hot_3v0 still fails |

The benches were not changed, because the gmin that gets ota2_loop through leaves ota1_loop failing and would move every locked figure. The three rows stay on signoff/pending with the figures of the stand-in loads above.

## What signoff can and cannot run

`signoff sim ... --at` sets supplies, temperature and parameters, but not a process or passives corner. The two supply crossings could be written as rows of the project's configuration with `at = { vdd = 3.6, vddd = 1.08 }` at ss_cold and `at = { vdd = 3.0, vddd = 1.32 }` at ff_hot. The skewed and passive crossings need their own corners, and a corner added to the configuration would run every locked row there, the conversion included. Since no crossing needed a circuit fix, none was added as a row. That bench/crossings.py stands in for signoff here is recorded under crossings_outside_signoff on signoff/pending.
