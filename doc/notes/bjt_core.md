# bjt_core design notes

The core makes VBE and ΔVBE for the modulator. Six PMOS unit sources of Iu are steered one by one to QL or QR, which are single npn13G2 devices with base tied to collector, so VCE = VBE and never exceeds about 0.8 V. A unit npn at 1 µA gives VBE of about 0.665 V at 27 °C, as the architecture assumes, so each side is one unit device.

## Operation

The 1 µA from ibc enters a PMOS diode (M1) made of 256 cells of 1u/4u. The trim DAC is built from the same cell, so each cell carries Iu/256. A fixed group of 35 cells (M2) and binary groups of 1 to 32 cells (M3 to M8), switched by M9 to M14, add into the NMOS diode trim. This current, Iu/4·(35 + code)/64, is mirrored 1:1 (M15, M16) into the PMOS diode pu (M17), and each unit source (M18 to M23) is four times pu. With ibc = Iu the unit current is

    Iu·(35 + code)/64

which is 0.55, 1.00 and 1.53 Iu at codes 0, 29 and 63, matching Iu·(0.55 + 0.98·code/63) to within 0.5 %. One code step moves the unit current by 1/64 of its nominal value, or 0.40 mV of VBE at code 29.

The DAC switches (PMOS, gate trk_b) and the steering switches (NMOS, gate slk to QL and slk_b to QR) all sit in series with a current source, so their resistance adds no error. NMOS is used for steering because the collectors sit at 0.45 to 0.85 V, where a PMOS switch with its gate at VSSA would barely turn on.

With pwr low, ibc and pu are pulled to VDDA, trim to VSSA, and vl and vr to VSSA.

### Hold capacitors

vl and vr each carry a 4 pF MIM capacitor to VSSA (C5, C6). Without them the only thing holding vl is the unit current through QL, and the 21-unit dVBE group of integrator1 (3.2 pF) ties vl to OTA1's input sb. vl then follows every step of sb almost in full, and any charge that a VBE group of integrator1 draws from vl comes out of about 3.5 pF. With the hold capacitor the coupling from sb falls to 0.44, and the 250 fC that a VBE group draws at ss, −40 °C (0.76 V on 333 fF) costs about 30 mV of VBE instead of 65 mV. The unit current returns that charge within a few hundred ns.

The size is set by the settling of the one-unit side. In φ2 of a dVBE cycle vr falls from the five-unit level to the one-unit level, and in φ1 vl does, so each node must settle at one unit current with the hold capacitor, the dVBE group and its wiring (about 7.3 pF, 8 pF in the wcs capacitor models). For a diode fed by a current source the step starts large-signal and ends as an exponential with τ = C·VT/Iu, which is 215 ns at ss, −40 °C and code 29 (Iu 0.74 µA). Larger capacitors would cut the VBE dip further, but 8 pF would leave 0.1 % of dVBE at code 29.

### Settling of the one-unit side

Because Iu is PTAT, τ = C·VT/Iu hardly changes with temperature, so what the one-unit side leaves at the sampling edge acts as a fixed gain error on dVBE. It does depend on the trim code, since the code sets Iu. We measured it on the schematic at ss_cold (−40 °C, 3.0 V) with a hand copy of the old frontend deck (phases through 1 kΩ with 1 ns edges, not committed) whose last dVBE cycle, a dVBE cycle after a dVBE cycle, has phases of 20 µs instead of 2 µs. Up to the normal sampling edge such a cycle runs exactly like a normal one, so the value at 2 µs against the value at 20 µs is what is left at the edge. Between 10 and 20 µs neither node moved by the 0.1 µV that the measures resolve.

| Trim code | Iu at −40 °C | Left on vl at the φ1 edge | Left on vr at the φ2 edge | Sampled dVBE short, mean of both phases |
|---|---|---|---|---|
| 0 | 0.41 µA | 4.0e-3 | 2.7e-3 | 3.4e-3 |
| 18 (the ss_cold trim) | 0.61 µA | 3.7e-4 | 1.7e-4 | 2.8e-4 |
| 29 (nominal) | 0.74 µA | 8.5e-5 | 2.4e-5 | 5.6e-5 |
| 63 | 1.13 µA | below 3e-6 | below 3e-6 | below 3e-6 |

The figures are fractions of the settled dVBE (32.78 to 32.89 mV). vl, which settles in φ1, keeps more than vr, which settles in φ2. A dVBE cycle that follows a VBE cycle starts from the dip that the VBE group left on vl, so its residue differs. The model's charge runs hold that case in their after_vbe term.

The charge runs of the model see the same error. integrator1's step per cycle over the settled dVBE and VBE of a core run at the same code (gain_dvbe and gain_vbe of thermo/charge.py), from hand calls of `model.core_run` and `model.charge_run` at ss_cold, −40 °C and 3.3 V on the schematic, falls with the code by about as much as the table says:

| Trim code | dVBE of the core run | gain_dvbe | Against code 29 | gain_vbe | Against code 29 |
|---|---|---|---|---|---|
| 29 | 32.831 mV | 2.088844 | | 0.198830 | |
| 18 | 32.812 mV | 2.088303 | −2.6e-4 | 0.198662 | −8.4e-4 |
| 0 | 32.782 mV | 2.081239 | −3.6e-3 | 0.197781 | −5.3e-3 |

The VBE step loses more than the dVBE step, because a VBE group draws its charge from vl and the unit current returns it more slowly at a lower code. The settled dVBE of the core also falls a little with the unit current (5.8e-4 from code 29 to 18). A charge run at the code in use therefore holds all of it, so the model bench now takes integrator1 at the trimmed code (doc/notes/model.md). With that, its accurate-mode error at ss_cold (code 18, model, `signoff sim signoff/ondie_thermo.toml model --corner ss_cold`) moved from −0.131 to +0.105 °C to −0.262 to +0.004 °C, which still meets ±2.0 °C and the ±1.0 °C stretch target by a wide margin. The settling part alone is at most 3e-4 of dVBE at the codes that the corners need (18 at ss_cold, 29 at tt and 36 at ff_hot), so C5 and C6 stay at 4 pF.

## Sizes

| Device | Size | Reason |
|---|---|---|
| M1 | 1u/4u, m = 256 | same cell as the DAC, so the code sets the ratio exactly |
| M2 to M8 | 1u/4u, m = 35, 1, 2, 4, 8, 16, 32 | fixed part and bits |
| M15, M16 | 1u/10u | 1:1 NMOS mirror |
| M17 | 2u/10u | a quarter of one unit source |
| M18 to M23 | 2u/10u, m = 4 | Iu, long L for matching |
| QL, QR | npn13G2, Nx = 1 | 1 µA for VBE of 0.665 V |
| C5, C6 | cap_cmim 51.6 × 51.6 µm, 4.0 pF | holds vl and vr against OTA1's inputs, sized by the one-unit settling |

The unit sources are not cascoded. Their drains sit 2 V or more below VDDA, where a 2u/10u source changes by about 0.1 % for 0.5 V, and the DEM of the modulator averages the unit-to-unit errors.

## Results

From the schematic, `signoff sim signoff/ondie_thermo.toml core --corner tt` (ss_cold, ff_hot), with ptat_bias supplying ibc, chop phase held, and 23 MIM units on vl and vr for the sampling capacitors of integrator1. idd_ua is the VDDA current of bjt_core alone at code 29 and includes the 1 µA input branch. The hold capacitors change none of these figures.

| Corner | vbe_mv | dvbe_mv | iu0_ua | iu29_ua | iu63_ua | idd_ua |
|---|---|---|---|---|---|---|
| tt, 27 °C, 3.3 V | 666.6 | 42.72 | 0.577 | 1.049 | 1.601 | 7.84 |
| ss_cold, −40 °C, 3.0 V | 756.8 | 32.83 | 0.406 | 0.738 | 1.126 | 5.51 |
| ff_hot, 125 °C, 3.6 V | 529.4 | 57.58 | 0.851 | 1.545 | 2.355 | 11.55 |

The core takes 7.84 µA at tt against a budget of 8 µA. Iu at code 29 is 2 % above ibc (1.026 µA), from the two mirrors. With pwr low it draws 3.0 nA at ff, 125 °C, 3.6 V (hand operating point).

The bench runs five operating points and takes 8 s of CPU at tt. vbe_mv is vl with unit 0 on QL. dvbe_mv is the VBE of QL with five units minus that with one, so QL's own mismatch drops out. For the unit currents vl is held at 0.3 V through vforce, which keeps QL off, and the current of unit 0 flows out through vforce.

### Core in the running front end

The frontend bench runs the analog part of the sensor as spice/ondie_thermo.sp wires it: switch_drivers, ptat_bias, bjt_core, both integrators and the comparator, with the wire loads of the phase lines, at trim code 29. The controller is not in the run. Its outputs (pwr_on, run, int_rst, sel_vbe, unit0 to unit5 and chop) come from PWL sources at VDDD with 150 ps edges, like the output bridges of the co-simulated controller, and each passes a kit buffer (sg13g2_buf_1) on its way to switch_drivers, as in the conversion bench. Reset, unit and chop move 3 ns after the rising clock edge and sel_vbe 15 ns after it. So every phase, the strobe, the core steering and vbe and vbe_b reach the front end with the drivers' own edges, skews and gaps.

The run starts from an operating point in φ1 of the first of two reset cycles, because a start-up of the bias from power-down would cost more CPU than the six cycles that follow. Those run dVBE, dVBE, VBE, dVBE, VBE, VBE, which holds both kinds of cycle and both transitions, with the DEM unit moving after each dVBE cycle and chop toggling every second cycle. Every change of sel_vbe passes the select latch and the vbe and vbe_b gates of switch_drivers, so a vbe_b that overlapped vbe while `p1d` is high would join vl to VSSA through integrator1's VBE switches in φ1 of the cycles at 16, 20 and 24 µs.

Every phase is taken from one clock edge to the next, which is about 5 ns before the drivers open its top-plate switches. The values of a node at those two ends are its settled levels, and its excursion is how far it goes outside the range they span. The current share of QL or QR is exp(−dV/VT), where dV is how far vl or vr falls below the lower settled level, so it is the smallest current against the smaller of the settled currents before and after a step. It is an estimate from VBE, because signoff renumbers the devices and their currents can't be probed.

Figures are from the schematic, `signoff sim signoff/ondie_thermo.toml frontend --corner tt` (ss_cold, ff_hot). The first columns are the bench before it took switch_drivers, with every phase and select as a clean complementary edge of 1 ns through 1 kΩ, at commit dfaf06b. The others are the bench as it is now. CPU is the time of one corner's ngspice run, with other runs on the machine. A second run of the committed deck gave the same figures in 211, 204 and 189 s. The clean-edge CPU at ss_cold and ff_hot is that of the earlier note.

| Figure | tt, clean edges | ss_cold, clean edges | ff_hot, clean edges | tt, drivers | ss_cold, drivers | ff_hot, drivers |
|---|---|---|---|---|---|---|
| ql_share, limit 0.10 | 0.451 | 0.295 | 0.627 | 0.451 | 0.295 | 0.627 |
| qr_share, limit 0.10 | 0.842 | 0.834 | 0.837 | 0.846 | 0.842 | 0.843 |
| vl_exc_mv | 20.6 | 24.5 | 16.0 | 20.6 | 24.5 | 16.0 |
| vr_exc_mv | 4.5 | 4.7 | 6.1 | 4.3 | 5.1 | 5.9 |
| sa_exc_mv | 18.9 | 13.7 | 26.8 | 17.7 | 13.3 | 25.4 |
| sb_exc_mv | 22.8 | 27.9 | 20.1 | 22.6 | 27.7 | 20.3 |
| CPU | 39 s | 81 s | 48 s | 178 s | 184 s | 210 s |

The smallest share of QL comes at the start of φ2 in a VBE cycle, when the negative VBE group of integrator1 charges to vl from VSSA. QR dips less, because no VBE group draws charge from vr, which only follows sa. The real drivers change the shares by less than 1 %, so the break-before-make of vbe and vbe_b leaves no overlap that the core sees.

To see that the bench catches the overlap, a hand run at tt took the bench's own netlist with vbe and vbe_b made again by two plain inverters on the select latch nodes (M298 to M301 removed, not committed). vl then fell by 145 mV in φ1 of the ΔVBE cycle at 20 µs, which follows a VBE cycle, and by 61 mV in φ1 of each cycle where sel_vbe rises. ql_share read 0.0037 against the limit of 0.10, with vl_exc_mv 144.8 and sb_exc_mv 122.4.

The drivers cost the bench most of its time. switch_drivers alone takes about 700 time points a running cycle in its own bench (doc/notes/switch_drivers.md), and here its edges hold the step of the whole front end short. The bench therefore takes 3 to 3.5 minutes of CPU a corner, four times as long as with clean edges, against the 2 minutes that the architecture gives a block bench, and its time-out in signoff/ondie_thermo.toml is 10 minutes. Fewer cycles would drop one of the transitions, so we keep all six.

The deck sets `noopiter`, because with the drivers' latches the plain Newton start did not converge at ss_cold, and with a nodeset on every driver output it took about 2,000 iterations. With `noopiter` the operating point takes 14 to 17 s at each corner. The run latch of the clock gate (`phi1_en`) is closed while the clock is high, so the operating point holds it set with `.ic`. As a nodeset it fell to reset at ff_hot, every phase stayed low, and the operating point failed in a dummy npn13G2 of the bias core. A plain pulse clock stopped the run at tt with "timestep too small" in the bias pair 8 ns after the rising edge at 32 µs, so the clock is a behavioural trapezoid with forced time points around each edge as in the conversion bench (doc/notes/stall.md), and the run ends 1 ns after 32 µs.

## Ratio over one DEM rotation

In a ΔVBE cycle the one-unit side and the five-unit side swap between φ1 and φ2, so each of QL and QR gives VT·ln of (sum of the other five)/(unit k), and their own mismatch drops out. Over the six steps of the DEM pointer the first-order errors of the units cancel, and what is left is of second order in the unit mismatch.

The mismatch model draws each MOS instance once, with a threshold and mobility σ scaled by 1/√(m·W·L). The six unit sources M18 to M23 are separate instances of m = 4, so each unit draws its own value with the σ of four fingers in parallel, which is what four separate fingers would give for their sum. Only the width and length draws (3 nm each) are not scaled by m, so they are twice what four fingers would average to. They are 0.15 % of the width against about 0.8 % of current from the threshold, so the figure is a little pessimistic and the schematic stays as it is. QL and QR are single npn13G2 instances and draw their own 10 % of emitter area each.

### Limit

A ratio error δ in the rotation average is a fixed fraction ε = δ/ΔVBE of ΔVBE at every temperature, because it comes from current ratios. It acts like an error of α, and moves μ by ε·μ·(1 − μ). The trim at 27 °C moves VBE by a PTAT amount and removes the error there, which leaves A·ε·μ·(μ0 − μ), with μ0 = 0.40 at 27 °C. That is largest at 125 °C, where μ is 0.53: 758 K × 0.53 × 0.13 × ε = 52 ε °C. The budget row "Spread that a one-point trim does not remove" is ±0.3 °C, and we give the core ratio a third of it, since the capacitor ratio of α and the process spread of VBE share the rest. That gives ε ≤ 1.9e-3, or 82 µV of the 42.72 mV of ΔVBE at 27 °C, and the row core_ratio holds the mean ± 3σ within ±80 µV.

### Testbench

core_ratio.sp runs the core at trim code 29 from a cascoded 1 µA PTAT sink, with the 23 sampling capacitors of integrator1 on vl and vr. Two DC sweeps of a pointer source steer unit k alone to QL, then alone to QR, as switch_drivers decodes it, and the bench averages the ΔVBE of QL and QR over the six units. The reference is the same QL and QR, each driven alone by a bench current at the mean unit current and at five times it, with every unit steered to the other side. The mean unit current is taken with vl held at 0.3 V and all six units on QL. So error_uv is the rotation average against the same core with ideal matching, not against the mean over samples. spread_uv is the range of ΔVBE over the six pointer positions, before the rotation averages it. A sample takes about 1.5 s of CPU.

### Results

From `signoff sim signoff/ondie_thermo.toml core_ratio --corner CORNER`, schematic, 30 mismatch samples (seeds 1 to 30) at each corner. The row runs at tt only.

| Corner | error_uv, least to greatest | σ | Mean ± 3σ | spread_uv | dvbe_mv |
|---|---|---|---|---|---|
| tt | −1.8 to −0.5 | 0.32 | −1.95 to −0.03 | 126 to 440 | 42.70 to 42.74 |
| ss_cold | −1.2 to +0.1 | 0.29 | −1.50 to +0.26 | 110 to 382 | 32.82 to 32.86 |
| ff_hot | −3.6 to −2.3 | 0.29 | −3.80 to −2.04 | 127 to 522 | 57.55 to 57.59 |

The nominal run at tt gives −1.2 µV, which is the drain voltage of the uncascoded units (the one unit sits about ΔVBE lower than the five) and not matching. The rotation leaves well under 1 % of the limit. Before it, one pointer position can differ from another by up to 0.5 mV, about 1.2 % of ΔVBE. In fast mode the 63 samples hold 30 to 43 ΔVBE cycles, five to seven rotations, and what an unfinished rotation leaves is not covered here.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Operating points after the first failed to converge, or fell back to a transient operating point that failed | `alterparam` with `reset` rebuilds the circuit and the solver starts from zero, where the self-biased ptat_bias is hard to find | code and steering are changed with `alter` on the sources, and `.nodeset` starts each point near the running bias |
| The first DAC with 0.5u cells and a 4u/4u input diode gave 1.47 µA at code 29 | narrow-width effect between cells of different width | input diode and DAC use one cell size |
| The frontend bench through switch_drivers stopped at tt 8 ns after the rising clock edge at 32 µs with "timestep too small" in the bias pair | the pulse clock put a source breakpoint on the edge, the failure seen in the whole-sensor run (doc/notes/stall.md) | behavioural clock with forced time points around each edge, and the run ends 1 ns after 32 µs |
| Its operating point failed at ss_cold and ff_hot, at ff_hot in a dummy npn13G2 of the bias core | at ff_hot the run latch of the clock gate, given only as a nodeset, fell to reset, so no phase was high and several capacitor nodes had no dc path. At ss_cold the plain Newton start and the gmin stepping after it did not converge | `.ic` holds the run latch set during the operating point, and `noopiter` goes straight to gmin stepping |
| QL was cut off in the whole-sensor run, which stopped at 126 µs with "timestep too small" in QR | vl and vr had about 60 fF of their own and followed OTA1's inputs through the 3.2 pF dVBE groups | C5 and C6, 4 pF each, with gated and slowed VBE groups in integrator1 (doc/notes/stall.md) |

## Not tried

The supply sensitivity of the uncascoded unit sources has not been simulated. The frontend bench runs at code 29 only. The ends of the trim range were run only at ss_cold, in the settling and charge runs above.
