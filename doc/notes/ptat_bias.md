# ptat_bias design notes

The bias makes a PTAT current from the difference of two npn13G2 base-emitter voltages. Each side is four unit npn13G2 in parallel, diode connected, under a rppd half of 121 kOhm. One PMOS unit delivers I and ten units deliver 10 I, and the chop phase steers them so that side A and side B take turns at the low current. The amplifier forces the top of the low-current side (X) to the top of the high-current npn (Y), so the voltage across the active resistor is the ΔVBE of a 1:10 current ratio. With I = 0.5 µA at 27 °C, I·R = VT·ln 10 gives R = 121 kOhm.

Because the pair is swapped every chop phase, its mismatch moves the current up in one phase and down in the other. The two-phase mean of the resistor voltage is NF·VT·ln 10 to first order, whatever the pair does. The amplifier offset cancels the same way, as described below.

## Operation

### Core and chopping

| chp | I goes to | 10 I goes to | amplifier input g1 | amplifier input g2 |
|---|---|---|---|---|
| high | xa | xb | xa | yb |
| low | xb | xa | ya | xb |

The steering switches (M5 to M8) sit in series with the cascoded sources, so their resistance carries no error. The sense switches (M9 to M12) carry no current. The 1:10 ratio of M1/M3 is not chopped. Its error only scales the current, which the trim removes.

### Amplifier

The amplifier is a folded cascode with a PMOS input pair (M15, M16) on a 2 µA tail (M13, M14), which suits the 0.45 to 0.85 V level of the X and Y nodes over temperature. The fold sinks (M17, M18) take 1.25 µA each, which leaves 0.25 µA in each output branch. Its inputs swap with chp (see the table above), and the cascoded PMOS mirror swaps its diode side and its output side in step (M25 to M28). In either phase the output has the same sign, and the offset of the input pair, the fold sinks and the mirror changes sign. The output drives the gates of every PMOS source directly (vp). The gate capacitance of the 16 source units on vp sets the dominant pole, so no compensation capacitor is needed.

The mirror transistors M21 and M22 are half units at half the unit current, with L trimmed to 9.3 µm so that the diode node pg sits within 4 mV of vp at the five corners we ran. The node that becomes the output at a toggle is then already near its final voltage.

### Bias and vcm

All currents come from vp. The nb diode (M30, M31) is fed by an uncascoded unit (M29) and has its cascode inside the diode loop, so the fold sinks and the output sinks see the same drain voltage. The PMOS cascode bias vpc comes from a weak diode (M32, W/L a quarter of a unit) sunk by an nb mirror.

A 1 µA reference branch (M35) runs through an NMOS diode (M36), R3 and one npn. The top of R3 sits at VBE plus a PTAT drop, about 1.2 V with almost no temperature slope, and serves as nbc. The follower M37 copies it to vcm with M36 as its matched level shift (M37 runs at M36's current density), and C1 (4 pF MIM) absorbs the switched-capacitor CMFB kickback. The follower sinks 3 µA (M38), because in reset both integrators push a few tenths of a µA into vcm, with spikes of several µA at every phase edge.

### Start-up

With pwr high and sense still low, the NOR of sense and pwr_b turns on M53, which pulls vp down with a few µA. As soon as the sources conduct, M47 charges sense (C2, 37 fF) to VDDA, the kick stops, and M47 is left in triode with no current. In power-down M48 discharges sense again so the next wake-up gets a kick. The start-up draws nothing once the loop conducts.

### Power-down

With pwr low, vp, vpc and pg are pulled to VDDA, nb, follow, vcm and tail to VSSA, and the start-up is held off. The tail pull-down (M60) is needed at start-up as well: a tail left floating near VDDA falls by about 2 V when the sinks turn on and kicks the X and Y nodes below ground through the input pair's gate capacitance.

## Sizes

| Device | Size | Reason |
|---|---|---|
| PMOS unit (M1, M13, M29, M35) | 2u/10u | 0.5 µA, saturates at 0.3 V, 0.12 % current change for 0.5 V of drain swing |
| PMOS cascode | 2u/2u | |
| M13, M14 | two units a side of the tail, m = 4 | 2 µA tail, so the loop settles a chop step before the first sample (see Chop settling) |
| M17, M18 | 2.5u/10u | fold sinks at 1.25 µA, 0.25 µA left in each output branch |
| NMOS unit | 1u/10u | 0.5 µA |
| NMOS cascode | 2u/1u | keeps the sinks at 0.36 V drain or more at ss, −40 °C |
| R1, R2 | rppd 0.5u × 235u | 121 kOhm, equal halves for interdigitation |
| R3 | rppd 0.5u × 103.5u, 9 bends | 535 kOhm, puts nbc and vcm near 1.2 V |
| M32 | 0.5u/10u | smallest saturation margins over the corners are 0.33 V (unit, ss, −40 °C, 3.0 V) and 0.40 V (M23, ff, 125 °C, 3.6 V) |
| M53 | 0.5u/20u | limits the kick to about 7 µA at the output |
| M37, M38 | 24u/1u, 1u/10u m = 6 | 3 µA follower, at the level shift's current density |

## Operating point

From the schematic, operating point, outputs loaded by PMOS diodes.

| Corner | ibc (µA) | vcm (V) | VDDA current with the four outputs (µA) |
|---|---|---|---|
| tt, 27 °C, 3.3 V | 1.026 | 1.218 | 13.9 |
| ss, −40 °C, 3.0 V | 0.724 | 1.180 | 9.8 |
| ff, 125 °C, 3.6 V | 1.507 | 1.271 | 20.4 |
| ss, 125 °C, 3.0 V | 1.231 | 1.277 | |
| ff, −40 °C, 3.6 V | 0.886 | 1.179 | |

The table was taken before the vcm follower's sink went from 0.5 to 3 µA, which adds 2.5 µA, and before the amplifier tail went from 1 to 2 µA. At tt the block now draws 13.5 µA of its own and 4.1 µA through the four output diodes (17.65 µA in all, from a hand operating point of the bias_loop deck), against a budget of 14 µA. The whole sensor stays well inside its 80 µA. The unit current is 0.5 µA and not the 1 µA of a 60 kOhm resistor, because 1 + 10 units at 1 µA alone would take 11 µA. With pwr low the block and its loads draw 1.0 nA at ff, 125 °C, 3.6 V.

Over one chop period the mean of ibc is 1.022 µA at tt against 1.026 µA static. At each toggle the new low-current X node starts from the old high-side level, 0.6 V higher, and settles in about 30 ns. During that time the amplifier steers its whole tail to one side, the mirror gate pg steps by about 0.1 V and vp rises by 13 mV. The current dips by 1.5 % and recovers in about 1 µs, with the same sign at both toggles, so it only scales the mean current and is removed by the trim. It is within 0.1 % of its final value 2 µs after a toggle, where the first sample of the cycle is taken. vcm dips by 10 mV at each toggle for the same reason.

## Results

Every figure is from the schematic, with estimated wire loads.

| Bench | Corner | Figure | Limit | CPU time |
|---|---|---|---|---|
| bias_startup | tt | startup_us = 17.07 | ≤ 50 | 34 s |
| bias_startup | ss_cold | startup_us = 17.18 | ≤ 50 | 36 s |
| bias_startup | ff_hot | startup_us = 18.60 | ≤ 50 | 35 s |
| bias_loop | tt | pm_deg = 80.4, fu 379 kHz | ≥ 45 | 4 s |
| bias_loop | ss_cold | pm_deg = 80.3, fu 365 kHz | ≥ 45 | 4 s |
| bias_loop | ff_hot | pm_deg = 80.6, fu 372 kHz | ≥ 45 | 4 s |
| bias_offset | tt, 30 samples | offset_uv from 313.6 to 360.6, σ 11.4 | mean ± 3σ within ±100 | 1.6 s a sample |

The table above predates the drawn core and the 2 µA tail. With both, on the extracted core and the schematic of bias_amp, `signoff sim` gives:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias_loop, pm_deg (fu) | 78.7 (527 kHz) | 79.0 (507 kHz) | 78.5 (516 kHz) |
| bias_startup, startup_us | 17.20 | 17.32 | 17.56 |
| bias_offset, 30 samples | −16.8 to +12.6 µV (σ 7.3), row −22.6 to +21.0 µV | | |

The start-up figure cannot be much below 16 µs, because the mean is taken over one chop period. The loop settles well inside one clock cycle after a toggle. In a hand run at tt with the mismatch models (seeds 3 and 7) the phase currents differed by up to 7 %, and each phase was within 0.05 % of its final value 2 µs after the toggle and within 1 ppm after 4 µs.

bias_loop breaks the loop at the amplifier inputs. An AC current across each closed sense switch acts as a series voltage injection, so nothing has to be opened inside the cell, and the gain is taken between the differences of the X and Y nodes and of g1 and g2. The source side of that break is about 170 kOhm against a few tens of fF of gate, so the error is small. As a check, a copy of the netlist with a 0 V source between the amplifier output and vp gave 81.7° and 353 kHz at tt by the general feedback theorem (voltage and current injection), against 80.4° and 379 kHz from the bench.

## Chop settling

A toggle reaches the bias through the select latch when `p1` rises, and the first sample of the cycle is taken when `p1` falls, 1.994 µs later. With a mismatched pair the two phases carry different currents, so each toggle is a step of the bias current, and the current must be within 1 % of that step from its settled value at the sampling edge.

A nominal run has no step to speak of, so bias_startup runs a second transient with a stand-in for a 3σ pair. One more unit npn13G2 is joined to side A through `rextra`, which makes the sides 5:4. That is a 25 % area error, against the 21 % that 3σ of four units a side gives at 10 % a unit, and each phase sits about 10 % from the two-phase mean (chop_step_pct is the mean step in percent of the current). The bench takes four toggles after the start-up, both ways twice, and prints the largest distance at the sampling edge in percent of the step as chop_settle_pct. The settled value of a phase is its current 10 ns before the next toggle.

At each toggle the new low-current X node starts 0.6 V high and the amplifier slews for about 30 ns, so the current first moves the wrong way (about 6 % of the step at 0.3 µs on a rising step). The loop then settles with its own time constant. With the first 1 µA tail the loop crossed over at 365 to 379 kHz, a time constant of about 0.43 µs, which the architecture allows only with nothing else in the way. The wrong-way start used up the rest, and the rising step was still 1.29 % short at the sampling edge at ss_cold. The tail now runs at 2 µA, with the fold sinks widened to keep 0.25 µA in each output branch. The loop crosses over at 507 to 527 kHz with a phase margin of 78.5° or more, and the step settles with a slight overshoot.

| Corner | chop_settle_pct, 1 µA tail | chop_settle_pct, 2 µA tail | chop_step_pct | startup_us |
|---|---|---|---|---|
| tt | 0.69 | 0.48 | 19.3 | 17.20 |
| ss_cold | 1.29 | 0.51 | 19.4 | 17.32 |
| ff_hot | 0.63 | 0.47 | 19.3 | 17.56 |

Every figure is from `signoff sim signoff/ondie_thermo.toml bias_startup --corner CORNER` on the extracted core and the schematic of bias_amp. The 1 µA figures at ss_cold and ff_hot are from a hand copy of the same deck with the extra unit joined from the start (not committed). The bench now takes 66 s of CPU at tt for both transients. The limit is 1 %, and the row bias_startup_design holds startup_us at the design's own 30 µs, under the specification's 50 µs.

## Residual offset

The plan took the residual offset against NF·VT·ln(I10/I1). Against that reference every sample sits near +345 µV, although the spread from mismatch is small (3σ = 34 µV). The mean is the npn13G2 model itself. A 1:10 ΔVBE of the model exceeds NF·VT·ln 10 (NF = 1.018) by about 300 µV from its reverse Early effect (VER = 5.3 V acting on the change of the base-emitter depletion charge) and about 32 µV from the emitter resistance (28.5 Ohm per unit). The amplifier contributes less than 1 µV, and the current ratio from the resistor voltages is 10.000 in the nominal run.

That excess is not an offset of the chopped bias. It is there with a perfect amplifier and a perfect pair, chopping can't touch it, and it only moves the PTAT current, which the trim removes and the fit of A and B already contains. So bias_offset now takes its reference from the model's own ΔVBE law: a copy of one side (four unit npn13G2, diode connected) is run at the low and at the high current of each phase, with the currents taken from the resistor voltages and a copy of one resistor half. The offset is the two-phase mean of the resistor voltage minus the two-phase mean of that reference ΔVBE. The bench still prints the plan's figure as ideal_uv. Both phases and the reference are reached by transients from power-up and not by operating points, because about half the samples at ff_hot could not find their operating point (bias_offset_ff_hot.md).

| Attempt | Figure | Run |
|---|---|---|
| Design as built, I = 0.5 µA, reference NF·VT·ln(I10/I1) | mean ± 3σ = 310.7 to 378.9 µV | signoff sim bias_offset, tt, 30 samples |
| Isolated pairs of four units, ideal 1:10 currents, no amplifier, no mismatch | excess 322 µV at 0.05 µA, 332 at 0.25, 348 at 0.5, 381 at 1, 447 at 2 µA | hand run, tt models, 27 °C |
| Design as built, reference from the model's own ΔVBE at the measured currents | mean ± 3σ = −36.6 to +30.0 µV (σ 11.1 µV), ideal_uv 314.6 to 360.8 | signoff sim bias_offset, tt, 30 samples |

The isolated-pair run also shows that the model's emission coefficient rises with temperature (tnf = 1.5e-4 per K). At 0.5 and 5 µA the excess is −0.25 mV at −40 °C and +1.8 mV at 125 °C. That is a curvature of the PTAT current of about 2 % at the hot end. It is part of the bias and core run that the fit of A and B uses, which leaves ±0.02 °C of curvature at typical.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| vcm climbed from 1.22 V to 2.35 V during wake-up in the first run of the whole front end, and the integrators' reset switches stopped passing it | both integrators push about 0.6 µA into vcm in reset, plus charge at every phase edge, and the follower could sink only 0.5 µA | the follower sinks 3 µA (M38 m = 6, M37 24u), which costs 2.5 µA |
| No current after the kick, vp stuck at 0.6 V | the nb feed was cascoded by vpc, and vpc is made from nb | M29 has no cascode |
| X and Y nodes down to −0.64 V at start-up, then "timestep too small" in an npn at ss, −40 °C | the amplifier tail floated at VDDA in power-down and its fall coupled into the inputs | M60 holds tail low in power-down, M53 lengthened from 2u to 20u (start-up peak at the output from 17 µA to 7 µA) |
| M23 in triode (74 mV) at ff, 125 °C | vpc diode of 0.5u/20u too weak, its Vsg rises too fast with temperature | M32 at 0.5u/10u |
| The bias current was 1.29 % of a 3σ chop step away from its settled value at the first sample after a toggle, at ss_cold (limit 1 %) | the loop's time constant of about 0.43 µs, with the slewing at each toggle on top | amplifier tail from 1 to 2 µA, fold sinks 2.5u/10u: 0.51 % |
| "timestep too small" in an npn during the kick, first at tt with a 20 ns step limit, then at ss, −40 °C with 10 ns after M21 and M22 were shortened | npn13G2 self-heating near zero current and at cold | the start-up bench limits the step to 5 ns, which costs about 35 s of CPU a corner |

## Cells

ptat_bias is hand SPICE (spice/ptat_bias.sp) over two leaf schematics, so the core can be drawn on its own. bias_core holds the eight unit npn13G2 (Q1 to Q8), the rppd halves (R1, R2) and the eight chopping switches (M5 to M12). bias_amp holds everything else with the same sizes and connections. The core's ports are c1, c10, g1, g2, chp, chp_b, VSSA and the X and Y nodes (xa, xb, ya, yb), which the benches probe. The estimated wire loads of g1 and g2 sit in spice/ptat_bias.sp, and those of the X and Y nodes went with the drawn core (see bias_core_layout.md). Nets of the amplifier are now reached as xbias.xamp.vp and so on, and the core's ports keep their old names (xbias.xa).

The split changes no figure of a deterministic bench. At tt, before and after:

| Bench | Before the split | After the split |
|---|---|---|
| bias_startup | startup_us = 17.19, ibc_ua = 1.022 | startup_us = 17.19, ibc_ua = 1.022 |
| bias_offset, nominal | offset_uv = 0.021863 | offset_uv = 0.021847 |
| bias_offset, 30 samples | −32.9 to +13.0 µV (σ 11.2), row −37.5 µV | −37.5 to +12.6 µV (σ 9.8), row −34.1 µV |
| core | vbe_mv = 666.6, dvbe_mv = 42.72, iu29_ua = 1.049 | the same |
| frontend | ql_share = 0.45011, qr_share = 0.84144 | ql_share = 0.45011, qr_share = 0.84144 |

The mismatch samples differ one by one, because the draws follow the order of the devices in the flattened netlist, which the split changes. Their spread is the same within the sampling error of 30 samples.

## Integration

- bias_loop and bias_offset probe xa, xb, ya, yb, g1 and g2 inside the cell. The layout must label these nets so that the extracted netlist keeps them.
- The loads in the benches are the bjt_core input diode on ibc (1u/4u, m = 256), a 2u/10u m = 2 PMOS diode on ibi1, ibi2 and ibcmp, and 200 fF on vcm besides the internal 4 pF.
- vcm overshoots to about 2.0 V (2.25 V at ff, 125 °C) during the kick and is back within 10 mV of 1.218 V about 7.5 µs after pwr rises at tt, limited by the 0.5 µA follower sink.
- chp and chp_b are assumed complementary with edges of a few ns. A long overlap or gap leaves the steered sources briefly open and deepens the toggle dip.
- In the CI run at 7042542 signoff noted that one operating point of bias_startup converged only through ngspice's transient fallback. It is the power-down operating point at ss_cold, before the start-up transient. Gmin and source stepping failed there and ngspice's own transient operating point finished (the run log of that corner). With pwr low that run holds the bias off, so it starts the transient from the same power-down state, and the start-up figure (17.32 µs) is the one of the earlier runs. At tt true gmin stepping converged. The bench was not changed for it.
