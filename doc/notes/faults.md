# Planted faults

We keep four deliberate design slips under tests/faults/, one in the controller, two in circuits and one in the bias_core layout. Each is a patch for `patch -p1` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project and its build, remakes what the patch touches, and runs the one check that should catch it. The product itself never carries a switch for any of them.

| Fault | Patch | What it imitates | Configuration | Caught by |
|---|---|---|---|---|
| first_decision_unforced | first_decision_unforced.patch | the controller passes the first comparator decision after the reset release to sel_vbe instead of forcing a dVBE cycle | ondie_thermo | spec:logic_bench |
| integrator1_dvbe_unit_missing | integrator1_dvbe_unit_missing.patch | one of the 21 dVBE units on vl (C27) left off integrator1, so the charge of a dVBE cycle falls to about 41/42 | ondie_thermo | spec:accurate_error |
| comparator_set_reset_swapped | comparator_set_reset_swapped.patch | lp_buf and ln_buf swapped at the comparator's SR latch, so comp is inverted | ondie_thermo | spec:comparator_decisions |
| npn_track_short | npn_track_short.patch | the pair tracks of each npn row in layout/bias_core.tcl start one pitch too far right, so one unit of side A and one of side B float | bias_core | lvs |

The integrator1 fault is the one that moves a figure of the model. The model bench takes gain_dvbe from a transistor run of integrator1 (thermo/charge.py), and the trim at 27 °C can only shift VBE, so a loop ratio that is a few percent low leaves an error that grows with the distance from 27 °C.

## Results

| Fault | Corner | Figure with the fault | Clean figure | Limit |
|---|---|---|---|---|
| first_decision_unforced | no analog corner | logic_bench failures = 36 | 0 | at most 0 |
| integrator1_dvbe_unit_missing | tt | error_c −1.077 to +3.794 °C, trim code 0 | −0.088 to +0.051 °C, code 29 | ±2.0 °C |
| integrator1_dvbe_unit_missing | ss_cold | error_c −1.912 to +1.059 °C, trim code 0 | −0.131 to +0.105 °C, code 18 | ±2.0 °C |
| integrator1_dvbe_unit_missing | ff_hot | error_c −0.950 to +4.339 °C, trim code 3 | −0.069 to +0.201 °C, code 36 | ±2.0 °C |
| comparator_set_reset_swapped | tt, ss_cold, ff_hot | wrong = 31 at each corner | 0 | at most 0 |
| npn_track_short | no analog corner | LVS: 4 npn13G2 in the layout against 2 in the schematic (parallel ones as one), two unmatched nets, each holding one npn13G2 base and collector | a match (`signoff extract signoff/bias_core.toml`) | a match |

The accurate_error figures are from the model, with the transistor runs on the schematics and the extracted bias_core. With the fault the charge runs give gain_dvbe 2.0426 at tt and 27 °C, against 2.0905 clean (−2.3 %). The row is missed at tt (+3.79 °C at 125 °C) and at ff_hot (+4.34 °C at 125 °C). It is met at ss_cold, where the worst reading is −1.91 °C at −40 °C. Note that the trim code is pinned at 0 at tt and ss_cold, so part of that error is a trim DAC at the end of its range. The comparator figures are from the schematic.

## Commands

The layout fault ran through the faults check itself and passed (the fault was caught):

    signoff run signoff/bias_core.toml --only faults -j 2

For ondie_thermo, `signoff run signoff/ondie_thermo.toml --only faults -j 2` first starts a clean copy with `--only =spec --items=` (an empty list), which runs every bench of the configuration, the conversion bench included, at about 45 minutes of CPU a corner. That run was stopped at the conversion bench, so the check gave no verdict by hand. The faults check's verdict for ondie_thermo is therefore the one of the CI run, which runs `signoff run` whole. Before it was stopped, the fault runs of the logic and integrator1 faults had finished, each with `--items=` naming its row, and each missed that row with the figures above. The comparator fault did not start. It was shown on a copy with its patch applied and `make netlists`:

    signoff sim -j 2 signoff/ondie_thermo.toml comparator

The clean figures come from the worktree without patches:

    signoff sim -j 2 signoff/ondie_thermo.toml comparator logic_bench model

The controller fault's patch was written again for the controller on the switched rail. Applied to a copy of commit 7a03d0a, `make logic-bench` printed failures = 36, the figure in the table.
