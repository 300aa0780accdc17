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

bias_offset no longer takes an operating point of the running bias. One transient from power-up gives both chop phases: VDDA and pwr ramp up in 5 µs with chp high, chp falls at 12 µs, and the resistor voltages are read 10 ns before 12 µs and before 24 µs. The start-up kicks the loop as it does in the sensor, so the zero-current state is never a candidate. The reference side (four unit npn13G2 at the low and high current of each phase) then runs in a second transient of 20 µs, 5 µs at each current, with the bias held in power-down, and its VBE is read at the end of each step. The arithmetic of the offset is unchanged. The bench also prints drift_uv, the largest change of any reading over the 3 µs before it. It is 0.11 µV at most, in two samples at ss_cold, and 0.02 µV or less in 85 of the 90 samples below.

The first transient is limited to 15 ns steps and the second to 100 ns. Longer steps lose the start-up kick now and then (see the attempts), because the npn13G2 self-heating model stalls while a branch passes through near-zero current, mostly in the cold.

| Attempt | Result | Run |
|---|---|---|
| ngspice's transient operating point, `optran 1 0 0 5n 30u 5u`, for every operating point | the two phase operating points ran, but the four reference operating points stopped in each of the first six samples, so the run was stopped there | `signoff sim signoff/ondie_thermo.toml bias_offset --corner ff_hot` |
| phases from a transient, reference from operating points with the bias powered down | ran, but at ss_cold the power-down operating points failed gmin and source stepping, fell back on ngspice's default transient operating point, and moved the offset by 0.7 to 0.8 µV against main | `signoff sim ... bias_offset --corner tt,ss_cold --samples 2` |
| phases and reference by transients, 10 ns, chp falling at 20 µs | same offsets as the next row in every sample compared, about 11 s of CPU a sample | `signoff sim ... --corner tt,ss_cold,ff_hot --samples 3` |
| 20 ns, chp falling at 15 µs | 90 of 90 samples ran at tt and ff_hot, about 4.7 s a sample | `signoff sim ... --corner tt,ff_hot` |
| 25 ns, chp falling at 12 µs | 7 of the 30 samples at tt stopped with "timestep too small" at xq9 of bias_amp during the ramp | `signoff sim ... --corner tt,ff_hot` |
| 20 ns, chp falling at 12 µs | 60 of 60 ran at tt and ff_hot with the same row figures to every digit, but sample 14 at ss_cold stopped the same way | `signoff sim ... --corner ss_cold` |
| 15 ns, chp falling at 12 µs (the bench now) | 90 of 90 ran at tt, ss_cold and ff_hot | `signoff sim ... --corner tt,ss_cold,ff_hot -j 2` |

The transient bench against main (dfaf06b), sample by sample, from `signoff sim signoff/ondie_thermo.toml bias_offset --corner tt,ss_cold,ff_hot --samples 3 -j 2` (offset_uv, bias_core extracted). The three transient versions above gave the same figures.

| Sample | tt, main | tt, new | ss_cold, main | ss_cold, new | ff_hot, main | ff_hot, new |
|---|---|---|---|---|---|---|
| 1 | −0.260 | −0.260 | 0.354 | 0.330 | 1.195 | 1.170 |
| 2 | −1.909 | −1.835 | −1.129 | −1.085 | −1.588 | −1.615 |
| 3 | 5.368 | 5.365 | 4.524 | 4.525 | stopped | 9.320 |

The phase voltages agree to the printed digit (for example 59.8638 and 62.4038 mV in sample 1 at tt), and the offsets agree within 0.08 µV, against a spread of 7 µV.

With 30 samples, from `signoff sim signoff/ondie_thermo.toml bias_offset --corner tt,ss_cold,ff_hot -j 2` (extracted core):

| Corner | Samples that ran | offset_uv | σ | Row (mean ± 3σ) |
|---|---|---|---|---|
| tt | 30 of 30 | −16.8 to +12.6 µV | 7.28 µV | −22.6 to +21.0 µV |
| ss_cold | 30 of 30 | −17.0 to +10.3 µV | 7.32 µV | −23.2 to +20.7 µV |
| ff_hot | 30 of 30 | −17.7 to +16.4 µV | 7.42 µV | −21.1 to +23.4 µV |

The tt and ss_cold figures are those of main above (tt −16.8 to +12.6 µV with σ 7.28 µV, ss_cold −17.1 to +10.3 µV with σ 7.31 µV). The run took 370 s of CPU for the 90 samples, about 4.1 s a sample with signoff's own work, or a little over 2 minutes a corner, against 1.6 s a sample before. The row bias_offset_ff_hot_samples has left signoff/pending.
