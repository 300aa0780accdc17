# Stall of the whole-sensor run at 126 µs

## What was seen

The fast conversion of the whole sensor stopped at 126 µs, in cycle 26 and about 24 µs after the integrators left reset, with "timestep too small" in QR of bjt_core (`.ci/run` on a clean clone at commit 845f6b4, tt and ff_hot, about 50 minutes of CPU). Just before the stop the npn13G2 self-heating model printed "The temperature limiting function received NaN". The waveforms show vl and vr thrown far below their settled levels at three kinds of event.

| Event | What moved | Effect |
|---|---|---|
| Start of φ2 in a VBE cycle | bvp fell from vl (0.667 V) to VSSA, about 200 fC onto sb, while bvn took its charge from vl | sb fell 0.25 V, vl fell from 0.667 to 0.391 V |
| Gap before φ1 | vbe changed while OTA1's inputs floated, and bvn went from vl to VSSA through the vbe_b switch | sa fell 0.36 V, vr fell from 0.709 to 0.370 V |
| Every 90 ns gap | OTA1 had no feedback and its outputs drifted about 0.1 V, which closing p2 shared onto fb | smaller steps on sa and sb every cycle |

An npn13G2 whose VBE sits 0.3 V short carries almost nothing, and that is where its self-heating model fails.

## Cause

vl and vr had only about 60 fF of their own, while each is tied to an input of OTA1 (sb and sa) by a 21-unit dVBE group of 3.2 pF. So vl and vr followed every jump of sa and sb almost in full. A VBE group's bottom plate steps by a full VBE within a 1 ns edge, far faster than OTA1 can answer (its output slews at 3 µA), so the summing node takes the step in the ratio of its own capacitances. Some of these steps also came in the gaps, while OTA1 had no feedback at all, because the VSSA switches of the VBE groups were driven by vbe_b alone.

The rebuilt switch drivers make the gaps a few ns long, which removes the drift. The other two events remain in any phase timing, so they had to be fixed in the front end.

## Fix

- integrator1: every VBE bottom-plate move is gated by p1d or p2d, so the groups float in the gaps. The paths to VSSA that used vbe_b alone now have p1d or p2d in series (M57, M58).
- integrator1: 400 kΩ of rppd in series with each VBE group (R1, R2), which spreads each move over about 120 ns, so OTA1 follows it and sa and sb hardly move.
- bjt_core: a 4 pF MIM capacitor from vl and from vr to VSSA (C5, C6), which makes vl and vr stiff against sa and sb and against the charge a VBE group draws. The size is the largest that still lets the one-unit side settle to 7e-5 of dVBE at ss, −40 °C (see doc/notes/bjt_core.md).
- integrator2: the summing nodes are cleared on p1d instead of p1, so the sum holds for a few ns into φ1 while the comparator latch regenerates.

The gating alone did not help. The trials below are from the frontend bench at ss_cold on the schematic. The first row is `signoff sim signoff/ondie_thermo.toml frontend --corner ss_cold` with only the gating in place, the last row is the same command on the committed schematic, and the rows between are hand runs of a copy of that deck with the capacitors and resistors added to its netlist (not committed).

| Hold capacitors on vl, vr | Series resistor on each VBE group | vl_exc_mv | ql_share |
|---|---|---|---|
| none | none | 442 | 3e-10 |
| 2 pF | none | 133 | 0.001 |
| 4 pF | none | 80 | 0.018 |
| 6 pF | none | 58 | 0.056 |
| 4 pF, and 3 pF from sa to sb | none | 56 | 0.062 |
| 4 pF | 200 kΩ | 36 | 0.164 |
| 3 pF | 400 kΩ | 29 | 0.242 |
| 4 pF | 800 kΩ | 18 | 0.401 |
| 4 pF | 400 kΩ | 24.6 | 0.295 |

800 kΩ was not taken, because the bottom plates would then settle with up to 300 ns at ss, −40 °C and keep about 1e-3 of VBE at the end of a phase. With 400 kΩ they settle to 1e-6.

## Result

From the schematic, `signoff sim signoff/ondie_thermo.toml frontend --corner tt` (ss_cold, ff_hot). The bench and its definitions are described in doc/notes/bjt_core.md.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ql_share, limit 0.10, before the fix | 6e-7 | 3e-10 | 4e-4 |
| ql_share, limit 0.10 | 0.450 | 0.295 | 0.626 |
| qr_share, limit 0.10 | 0.841 | 0.835 | 0.837 |
| vl_exc_mv | 20.6 | 24.6 | 16.1 |
| vr_exc_mv | 4.5 | 4.7 | 6.1 |
| sa_exc_mv | 18.9 | 13.7 | 26.8 |
| sb_exc_mv | 22.8 | 27.8 | 20.1 |

The "before" row is the gating alone, which gave the same figures at tt as the schematic before any change (ql_share 6e-7, vl_exc_mv 369). The whole-sensor conversion has not been run again. It needs the rebuilt switch drivers.

## The stop at 126 µs is still there

With the front end mended and the gate-delay drivers in place, the whole-sensor run still stops at 126 µs with "timestep too small" in QR, at tt, ss_cold and ff_hot alike (`signoff sim signoff/ondie_thermo.toml conversion`, schematic, trtol 7 under XSPICE, and at ss_cold with trtol 4). In the `.ci/run` on a clean clone of commit 09e6ac7 (trtol 4) it stopped at 126 µs at ss_cold and ff_hot and at 138 µs, the 34th rising clock edge, at tt. Up to that point the waveforms are clean: vl and vr stay within about 20 mV of their settled levels, and at the stop nothing in the front end is moving. In the `signoff sim` runs the stop is exactly at the 31st rising clock edge. It stays on that edge when the clock is shifted by 1.37 ns and when the step limit is 80 ns instead of 100 ns (hand runs of a scratch copy of the conversion deck, all three corners). In the one run whose time points were read (tt), the last accepted step before the edge was 2.7e-20 s, one unit in the last place of the time, after which the self-heating node of QR read NaN. The same stop at 126 µs in the first whole-sensor run was therefore most likely this event and not the dragged core, although the dragged core was real and would have stopped a run by itself (QL at 6e-7 of its current in the frontend bench).

The edge count is the same whatever the corner, so the cause is in the sequence of the run and not in a slow analog node. Hand runs of the scratch copy at tt, each stopped at 130 µs, show that some changes pass the edge and some do not:

| Run | trtol under XSPICE | Other change | Result at 126 µs |
|---|---|---|---|
| `signoff sim ... conversion --corner tt` | 7 | none | stop |
| scratch copy | 7 | waveforms kept only from 110 µs | stop |
| scratch copy | 4 | clock shifted by 1.37 ns, or a step limit of 80 ns (three corners each) | stop |
| scratch copy | 4 | waveforms kept only from 110 µs, or from 118 µs with every controller output printed | passed |
| scratch copy | 4 | QL and QR of bjt_core without self-heating (selft=0), waveforms from 118 µs | passed |

So the npn13G2 self-heating is where the run breaks, but what leads to the tiny step is not known, and a change that only moves the time points can take the run past the edge or not. The self-heating stays on in the design.

A behavioural trapezoid with no breakpoints was tried as the bench clock, to take the pulse source's edges out of the run. In the `.ci/run` on a clean clone of commit b574a4d the conversion then stopped earlier at every corner, at 23.9 µs (tt), 22.8 µs (ss_cold) and 23.9 µs (ff_hot), again with NaN in the self-heating node of QR. A scratch run with trtol 1 under XSPICE stopped there as well (23.9 to 24.0 µs at all three corners), just before the first falling clock edge after pwr rises, which the simulator crosses with no breakpoint to slow it down while QR still carries almost no current. The bench therefore keeps the pulse clock.

## Power-up

pwr rises at 22 µs. Within 0.3 µs the vcm follower of ptat_bias takes vcm to about 1.8 V, well above its settled 1.22 V, before the bias loop has started, and integrator1's reset switches take sa and sb with it. Through the 3.2 pF dVBE groups vl and vr rise from 0 to about 0.78 V while the core's unit sources are still off, so QL and QR discharge the 7 pF on each node through their own base-emitter junctions with a current that falls towards zero (a scratch run at ss_cold with the pulse clock and trtol 7, waveforms from 0 to 22.8 µs, where it stopped). The stops at power-up fall in this discharge: 22.8 µs in that run, and about 23.9 µs, just before the first falling clock edge after pwr rises, with the behavioural clock at all three corners. With the pulse clock and trtol 4 the runs pass this point at every corner (CI at 09e6ac7). With the behavioural clock, a scratch run with 100 pF added on vcm still stopped at 23.9 µs at every corner, so a slower vcm alone does not remove it. Nor did a clamp: with vl and vr held to VSSA through 10 kΩ until the unit sources conduct (a behavioural switch on the core's pu node, in a scratch deck for diagnosis only), the runs stopped at 23.9 µs (tt, ff_hot) and 22.8 µs (ss_cold) as before. So the failing state is QR near zero current itself, whatever holds it there, and the remedy to try next is to give QL and QR a current as soon as pwr rises, before the bias loop has started. It is not done yet.

The cause of the stops is therefore not removed, and the conversion rows stay on `signoff/pending`.

## Third round of attempts

These are hand runs of a scratch copy of the conversion deck as `signoff sim ... conversion` wrote it for main at commit 13d5778 (schematic, the bias before its split), each run to the point named and stopped there. Each row changes one thing against the deck; "all npn13G2 selft=0" means that every npn13G2 instance of the netlist was given selft=0 in the copy.

| Corner | Change against the deck | Result |
|---|---|---|
| tt | none | stop at 138 µs (QR), as in CI |
| tt, ss_cold, ff_hot | `.options minbreak=1e-12` or `1e-10` | stop at 126 µs (QR) at every corner; ss_cold with 1e-10 stopped at power-up, 22.8 µs |
| tt | minbreak 1e-12 and `itl4=40` | stop at 126 µs (QR) |
| tt | minbreak 1e-12 and `method=trap` | stop at 126 µs (QR) |
| tt | minbreak 1e-12, QL and QR selft=0 | passed 126 µs (run ended at 130 µs) |
| tt, ff_hot | QL and QR selft=0 | stop at 138 µs (tt) and 126 µs (ff_hot), now in Q9 of the bias, with NaN in its self-heating node |
| ss_cold | QL and QR selft=0 | stop at power-up, 22.8 µs, in Q9 of the bias |
| tt, ss_cold, ff_hot | all npn13G2 selft=0 | stop at 126 µs (tt, ff_hot) in Q1 of the bias pair with no NaN; ss_cold at power-up, 22.8 µs, Q1 |
| tt, ss_cold, ff_hot | all npn13G2 selft=0 and xtrtol 7 | stop at 138 µs (tt) and 126 µs (ss_cold, ff_hot), Q1 of the bias pair |
| ss_cold, to 23.5 µs | all npn13G2 selft=0 and xtrtol 1, xtrtol 7, a 20 ns step limit, or method=trap | the first three pass power-up, trap stops at 22.8 µs |
| tt, ss_cold, ff_hot | all npn13G2 selft=0 and the behavioural clock | stop at 23.9 µs, just before the first falling clock edge after pwr rises, in Q1 of the bias or QL |
| tt | all npn13G2 selft=0 and `.options klu` | stop at 126 µs, Q1 of the bias; with the behavioural clock at 23.9 µs |
| tt | all npn13G2 selft=0 and `.options newtrunc` | stop at 126 µs, Q1 of the bias |
| tt | all npn13G2 selft=0, the controller and its bridges replaced by PWL sources that replay its outputs from the run above (no XSPICE device left), trtol 4 | stop at 126 µs, Q1 of the bias |
| tt | the replay with `itl4=100`, or with newtrunc | stop at 126 µs, Q1 of the bias |

What this shows:
- The stop does not need the co-simulation. With the controller's outputs replayed from PWL sources the run stops at the same edge, so neither d_cosim nor the bridges cause it.
- It does not need self-heating. Self-heating only decides which npn13G2 reports it: with every npn13G2 at selft=0 the same edges fail, without any NaN. The self-heating stays on in the design and in every bench.
- It is not the step control or the solver. Neither a looser truncation test (newtrunc), more Newton iterations (itl4 100), trapezoidal integration nor KLU gets past the edge.
- At 126 µs every node of the run with all nodes saved is within its rails and nothing moves, and the accepted point lands exactly on the pulse source's breakpoint. The step after it fails at every size down to the minimum, which points at the Newton iterations of a retried step starting from the failed iterate: the PSP models (OSDI) take their voltages from the last iterate without prediction, and the VBIC model takes its terminal voltages from it too, so one failed attempt is never recovered by a smaller step.
- Which edge fails depends on the time points before it, not on the corner: the same option set stops at the same edge at all three corners, with different bitstreams.

## What got the run through

Two changes to the bench and none to the circuit. Both take away the long steps after which a failed Newton attempt could not be recovered.
- The clock is a behavioural trapezoid again, with the same 5 ns edges through 1 kΩ, and a separate PWL source (vmark, 1 MΩ to ground) puts a breakpoint 2 ns before and 2 ns and 12 ns after every clock edge. No source breakpoint falls on an edge, and no step crosses an edge whole.
- The step limit is 50 ns. With 100 ns the run at ss_cold on the split bias (commit a8da20a) stopped at power-up, at 23.0 µs in an npn13G2 of the extracted bias core, without any NaN. Hand runs of that deck to 30 µs: xtrtol 4 and 7 stopped there, a 50 ns limit passed.

Every npn13G2 of this run is also without self-heating (selft=0 given by the bench to a copy of the netlist), because near zero current and cold the kit's self-heating model returns NaN, and one NaN ends a run of 330 µs. The core bench with and without self-heating on QL gives the dVBE that this leaves out, at trim code 29 (hand runs of the bench's deck):

| Corner | dVBE with self-heating | without | difference |
|---|---|---|---|
| tt | 42.7199 mV | 42.7617 mV | +41.8 µV (0.098 %) |
| ss_cold | 32.8303 mV | 32.8622 mV | +31.9 µV (0.097 %) |
| ff_hot | 57.5840 mV | 57.6374 mV | +53.4 µV (0.093 %) |

Full hand runs of the scratch deck with the behavioural clock, the marks and the 100 ns limit (the bias before its split, 81 cycles) finished at every corner:

| Corner | Self-heating | ready_us | idd_ua | Result D | Reading | Error |
|---|---|---|---|---|---|---|
| tt | on | 316.0 | 53.91 | 411 | 26.35 °C | −0.65 °C |
| tt | off | 316.0 | 53.92 | 412 | 27.09 °C | +0.09 °C |
| ss_cold, code 18 | on | 316.0 | 37.36 | 322 | −39.66 °C | +0.34 °C |
| ff_hot, code 36 | on | 316.0 | 79.93 | 543 | 124.25 °C | −0.75 °C |
| ff_hot, code 36 | off | 316.0 | 79.94 | 544 | 124.99 °C | −0.01 °C |

So self-heating moved the reading by one count (0.74 °C) at tt and at ff_hot. The bench's figures are those of the CI run on the committed design.

## Start-up at ss_cold with the model's trim code

Once the conversion bench took its trim code from the model (code 19 at ss_cold, where the ideal density had given 18), the run at ss_cold stopped again at 23.0 µs ("timestep too small" at x46, an npn13G2 of the extracted bias core, no NaN). pwr_on rises at the clock edge at 22 µs, and about 1 µs later the bias amplifier's second stage (o2) slews from 0.3 to 1.4 V while the collector node c10 of the pair falls from 2.7 V, on its way back from the overshoot of the start-up kick. The waveforms of both codes are the same to 1 mV up to that point, so the circuit did nothing new. The step there failed its Newton iterations and, as before, no shorter retry recovered.

Hand runs of the bench's deck to 30 µs at ss_cold, with every node written (scratch copies, not committed):

| Copy | Result |
|---|---|
| code 18, as committed | passes |
| code 19, as committed (50 ns limit) | stops at 23.009 µs, x46 |
| code 19, 20 ns limit | stops at 23.010 µs, x46 |
| code 19, gmin 1e-11 | passes |
| code 17, gmin 1e-11 | stops at 23.008 µs |
| code 19, a forced time point every 10 ns from 22 to 25 µs | passes |
| the same at codes 17, 20 and 21 | pass |

A shorter step limit is not enough, because ngspice can still take one 20 ns step across the slew. A forced time point is also a breakpoint, after which ngspice restarts with a short first order step, and every one of the runs with them passed. The bench now forces a time point every 10 ns from 22 to 26 µs, about 400 points a run.

