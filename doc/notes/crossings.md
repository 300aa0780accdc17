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

In the run of `make crossings` at commit e05bc38 (schematics, with bias_core extracted wherever ptat_bias is used), 52 of the 56 rows pass and 4 fail. Nothing that the rows judge comes close to its limit where the bench ran, and no circuit change was made.

| Figure | Worst at a crossing | Where | tt |
|---|---|---|---|
| drivers gap_ns (≥ 1 ns) | 2.50 ns | fs_cold, 3.6/1.32 V | 3.28 ns |
| comparator wrong (0) | 0 | every crossing | 0 |
| frontend ql_share (≥ 0.10) | 0.281 | ss_cold_bcs | 0.450 |
| bias_startup startup_us (≤ 50 µs) | 19.8 µs | ff_hot_wcs | 17.2 µs |
| ota1_loop pm_deg (≥ 55°) | 91.9° | ff_hot_3v0 | 92.5° |
| powerdown idd_na (≤ 200 nA) | 29.3 nA | ff_hot_wcs | 0.07 nA |

The tt column is from `signoff sim signoff/ondie_thermo.toml BENCH --corner tt` on the same netlists. The skewed corners at −40 °C give the smallest non-overlap gap of all, 2.50 ns at fs_cold and 2.52 ns at sf_cold, against 2.75 ns at ss_cold in doc/notes/switch_drivers.md. At 27 °C the skew moves it by less than 0.05 ns. Every level shifter toggled at every crossing and supply point. The power-down current is largest at ff_hot_wcs (29 nA), far inside 200 nA and inside the 50 nA stretch row.

## Failures

All four failures are the same one: the operating point that a bench starts from does not converge, and ngspice stops with "timestep too small" in an npn13G2 after the model prints "The temperature limiting function received NaN". The device named in the log is one of the dummy npn13G2 of the extracted bias_core (x30, all four terminals on VSSA), because it is the first one evaluated at zero current.

| Bench | Crossing | What stops |
|---|---|---|
| bias_startup | ff_hot_3v0 | the power-down operating point before the transient |
| bias_loop | ff_hot_wcs | the operating point before the ac analysis |
| core | ff_hot_wcs | the first operating point |
| frontend | ff_hot_wcs | the initial operating point of the transient |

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

### Why it stays open

There is no small, clear circuit change for it. A start-up that also acts in dc (a weak pull-down on `sense`, so that a loop with no current always kicks) would make the zero-current state no longer a dc solution, but it costs standing current in the running bias and changes a reviewed start-up, so it needs its own review. Changing the benches (nodesets per corner, `uic`, another convergence path) is the other way out and is left to the bench owners. The four rows stand on signoff/pending (crossing_bias_startup_ff_hot_3v0, crossing_bias_loop_ff_hot_wcs, crossing_core_ff_hot_wcs, crossing_frontend_ff_hot_wcs).

## What signoff can and cannot run

`signoff sim ... --at` sets supplies, temperature and parameters, but not a process or passives corner. The two supply crossings could be written as rows of the project's configuration with `at = { vdd = 3.6, vddd = 1.08 }` at ss_cold and `at = { vdd = 3.0, vddd = 1.32 }` at ff_hot. The skewed and passive crossings need their own corners, and a corner added to the configuration would run every locked row there, the conversion included. Since no crossing needed a circuit fix, none was added as a row. That bench/crossings.py stands in for signoff here is recorded under crossings_outside_signoff on signoff/pending.
