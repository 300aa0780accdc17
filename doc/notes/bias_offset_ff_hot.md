# bias_offset at ff_hot on the extracted core

## What was seen

With bias_core extracted, 14 of the 30 mismatch samples of bias_offset at ff_hot stop in their first operating point, so the row bias_offset has no figure at that corner. The run was `signoff sim signoff/ondie_thermo.toml bias_startup bias_offset bias_loop ota1_loop ota1_cm_loop ota2_loop powerdown --corner tt,ss_cold,ff_hot -j 2` at commit c946c61 (seed 1). The failing samples are 3, 5, 6, 11, 13, 15, 16, 19, 20, 21, 22, 23, 29 and 30. Sample 3 fails again in a run of four samples alone (`--samples 4`), so it is not an effect of the machine's load.

| Corner | Samples that ran | offset_uv | σ |
|---|---|---|---|
| tt | 30 of 30 | −16.8 to +12.6 µV | 7.28 µV |
| ss_cold | 30 of 30 | −17.1 to +10.3 µV | 7.31 µV |
| ff_hot | 16 of 30 | −14.7 to +16.4 µV | |

In every failing log the npn13G2 self-heating model prints "The temperature limiting function received NaN" on the first iteration, and dynamic gmin stepping, true gmin stepping and source stepping all fail. ngspice then stops with "timestep too small" at x30, a dummy npn13G2 of the extracted core with all four terminals on VSSA. The nominal bias_loop at ff_hot, which starts from the same nodesets, passes (78.5°).

The schematic core fails as well. With `--schematic --samples 4` at ff_hot, samples 1, 2 and 3 stop in the same way, at xq1 of the pair, so the extraction is not the cause.

## Cause

This is the failure of doc/notes/crossings.md at a locked corner. ptat_bias is self-biased, so zero current is a dc solution as good as the running one, and the self-heating model returns NaN there. The bench starts Newton from nodesets near the running bias at 27 °C. At ff and 125 °C some mismatch draws move the running state far enough from them that Newton and gmin stepping lose it, and source stepping heads for the zero-current state. The transient start-up itself passes at ff_hot (bias_startup, 17.56 µs).

## Fix

None yet. Two ways are open, as in the crossings note: the bench reaches each chop phase by a transient from power-up, as bench/bias_core.sp already does for its second phase, or the start-up acts in dc as well, which changes a reviewed circuit and needs its own review. The row stands on signoff/pending until one of them lands.
