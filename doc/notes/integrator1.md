# integrator1

## Design

The first integrator is a fully differential switched-capacitor integrator with correlated double sampling around a folded-cascode OTA with PMOS inputs. In φ1 the OTA sits in unity gain (y1p to sa, y1n to sb through the p1 switches), so its offset and low-frequency noise are stored on the input capacitors, whose top plates never leave the summing nodes. Cint1 is disconnected from the output in φ1 and its output plate (fa, fb) floats, so it keeps its charge. In φ2 Cint1 closes the loop and the charge moved by the bottom plates of the input capacitors is integrated. The outputs are valid only in φ2.

The summing node sa feeds the gate whose fold node drives y1p, and Cint1 runs from sa to y1p (likewise sb and y1n), so charge pushed into sa lowers y1p.

### Input capacitors

Every unit is a 10 µm × 10 µm cap_cmim, 151.6 fF in the typical model, drawn as its own instance so that mismatch is drawn per unit. Cint1 is a single 45 µm × 45 µm cap_cmim of 3.045 pF per side.

| Group | Units | Top plate | Bottom plate, dVBE cycle | Bottom plate, VBE cycle |
|---|---|---|---|---|
| dVBE positive | 21 | sb | vl | vl |
| dVBE negative | 21 | sa | vr | vr |
| VBE positive (bvp) | 2 | sb | VSSA | vl in φ1, VSSA in φ2 |
| VBE negative (bvn) | 2 | sa | VSSA | VSSA in φ1, vl in φ2 |

The dVBE groups are wired straight to vl and vr. In a dVBE cycle bjt_core swaps its 1:5 split between φ1 and φ2, so vl rises by dVBE and vr falls by dVBE, and y1p − y1n rises by 2·21·Cu·dVBE/Cint1. In a VBE cycle the DEM unit stays on QL in both phases, so vl and vr do not move and the dVBE groups carry no charge. The VBE groups then lower y1p − y1n by 2·2·Cu·VBE/Cint1. Every switch is NMOS except the Cint1 output switch, which is a transmission gate because y1 can swing well away from vcm.

### VBE group switching

The bottom plate of a VBE group moves only through a switch gated by p1d or p2d, never through vbe or vbe_b alone. In the gaps both delayed phases are low and both groups float, so no charge reaches OTA1's inputs while they have no feedback.

| Group | To vl | To VSSA |
|---|---|---|
| bvp | vbe and p1d (M49, M50) | p2d (M52), or vbe_b and p1d (M51, M57) |
| bvn | vbe and p2d (M53, M54) | p1d (M56), or vbe_b and p2d (M55, M58) |

vbe changes only while p1 is high, a few ns to tens of ns after p1d has risen, so a VBE cycle that follows a dVBE cycle (or the reverse) can move bvp twice early in φ1, once with the old vbe and once with the new one. OTA1 is in unity gain then and φ1 samples only at its end, so this costs nothing but a little charge drawn from vl (see below).

Each group reaches its switches through 400 kΩ of rppd (R1 between bvp and svp, R2 between bvn and svn). With the 303 fF of the group this spreads every bottom-plate move over about 120 ns (145 ns at ss, −40 °C), slow enough for OTA1 to follow, and still settles to 1e-6 well before the phase ends. Without the resistors a 0.76 V step of the bottom plate lands on sa or sb within the 1 ns edge, long before OTA1 can answer. The summing node then jumps by the share of its own capacitance, and through the 3.2 pF dVBE group it pulls vl or vr along, which cut QL or QR off in the whole-sensor run (see doc/notes/stall.md). bjt_core now holds vl and vr with 4 pF each, so the charge a VBE group draws from vl moves it by no more than 25 mV (frontend, ss_cold). The resistors are needed as well. With the hold capacitors alone QL still fell to 2 % of its current at ss, −40 °C (see doc/notes/stall.md).

| Integrator gain | Ideal, from the capacitors | integ, tt | integ, ss_cold | integ, ff_hot |
|---|---|---|---|---|
| b for dVBE, 42·Cu/Cint1 | 2.091 | 2.093 | 2.090 | 2.096 |
| b for VBE, 4·Cu/Cint1 | 0.1991 | 0.1987 | 0.1988 | 0.1985 |

These are from the schematic, `signoff sim signoff/ondie_thermo.toml integ --corner tt` (ss_cold, ff_hot).

### OTA and bias

ibi1 lands on a diode-connected PMOS (M1, 2/2 µm) and every current is mirrored from it. The input pair (M14, M15) is 40/0.6 µm, four fingers, chosen for gm per µA because its offset is cancelled anyway. The cascode gates come from long diodes (M5 NMOS 1/10 µm, M6 PMOS 1/5 µm) that leave about 0.3 V across the sinks and the top sources, which gives an output range of roughly 0.5 to 2.8 V.

| Branch | Current at tt, 27 °C |
|---|---|
| ibi1 diode | 1 µA |
| Tail (M13) | 10 µA |
| Output branches (M16, M17) | 2 × 3 µA |
| vbn replica, vcn diode, vcp diode | 3 × 1 µA |
| Total from VDDA (integ.sp, tt) | 20.1 µA, budget 24 µA |

### Common-mode feedback

The CMFB controls the NMOS sinks (M22, M23) through ctl. Two sense capacitors (C1, C2, 151.6 fF) run from the outputs to ctl, and two refresh capacitors of a quarter that size (C3, C4, 38 fF) are charged to vcm − vbn in φ2 and shared with the sense capacitors in φ1, when the outputs sit close to vcm so NMOS switches suffice. vbn is the gate of a replica of one sink unit, so the steady output common mode is vcm plus the difference between the gate voltage the sinks need and vbn.

The sense capacitors reach the outputs through NMOS switches (M24, M25) gated by rst_b. In reset these open, their output plates go to vcm, ctl goes to vbn and the outputs are held at vcm, so every CMFB capacitor starts the conversion at its nominal charge. The same switches give the ac bench a place to break the CMFB loop.

### Reset and power-down

While rst is high, the OTA is in unity gain, Cint1 is shorted (fa to sa, fb to sb), the outputs are tied to vcm and ctl to vbn. With pwr low, ibi1 and vcp are pulled to VDDA and vbn, vcn and ctl to VSSA, which turns off every current path.

## Timing

| Switch group | Gate | Closed |
|---|---|---|
| Unity gain (M34, M35) | p1 | φ1, opens at the sampling instant |
| Cint1 to output (M36 to M39) | p2, p2_b | φ2 |
| VBE group bottom plates | p1d, p2d with vbe, vbe_b | as in the switching table above |
| CMFB share, refresh | p1, p2d | φ1, φ2 |

The phases come from a non-overlap generator of gate delays. A cycle starts when clk rises. p2 falls about 1 ns later, and p2d, p1 and p1d follow at steps of about 2 ns. At the falling clock edge p1 falls (the sampling instant), then p1d, p2 and p2d at steps of about 2 ns. The core steering swaps with p2d, so Cint1, which opens on p2, is already open when vl and vr start to move back at the end of φ2. If bjt_core swapped as p2 fell, part of the swap would be integrated (see the failure list below). Between the fall of p2 and the rise of p1 the OTA has no feedback for about 4 ns, which is too short for its outputs to drift.

## Testbenches

The loop benches break the loop at a switch inside the cell. The bench holds that switch open and closes a replica of it (same kit device and size) in series with a Tian probe: a 0 V source for voltage injection and a current source for current injection. Two ac runs give the return ratio. Nodes that only hold charge in φ2 (the summing nodes, ctl, the sum nodes of integrator2) get their operating point through 1 GH inductors, and ctl gets the level an SC CMFB settles to (vcm − vbn below the output common mode), so the operating point is that of a settled φ2.

Around integrator1 the benches place what it sees in the sensor. bjt_core at trim code 29 drives vl and vr, so the dVBE groups see the hold capacitors (C5, C6, cap_cmim 51.6 × 51.6 µm) in parallel with the diodes. integrator2 is attached in φ2, and the comparator sits on sump and sumn with its strobe low, as it is while the sum tracks. The wire loads are those of sensor_frontend. The core's 1 µA sink scales with absolute temperature, as ptat_bias does, because the diode resistance follows the unit current (VT/Iu, about 26 kΩ for one unit and 5.2 kΩ for five at tt). Only the probe, the inductors and the sources are ideal (supplies, vcm, gate levels, bias sinks, and the E sources that set the dc level of ctl).

In φ2 one side of the core always carries five units and the other one. In a dVBE cycle vl has five and vr one, and in a VBE cycle it is the reverse, with bvn on vl as well. ota1_loop and ota1_cm_loop run both cases, one after the other, and pm_deg is the smaller of the two. The two sides then differ, so the return ratio is taken from the differential half of the probe voltages and currents (the common-mode mean in ota1_cm_loop). At the loop's UGF a hold capacitor is about 10 kΩ, less than the 26 kΩ of one diode and about twice the 5.2 kΩ of five, so each dVBE group sees part of its hold capacitor in series. β and the UGF are therefore higher than with vl and vr held stiffly.

Every loop bench sets rshunt to 10 GΩ. Without it the dc operating point at tt failed gmin and source stepping, and ngspice went on from a transient operating point, which the inductors never let settle (y1 sat near 1.0 V instead of 1.2 V). The benches print the output common mode (cm1_v) from an operating point of their own, so such a fallback shows. The shunt is far above the OTA's output resistance and every capacitor's impedance at the UGF.

| Bench | Break | Prints |
|---|---|---|
| ota1_loop.sp | Cint1 output switch, p2 held low, differential injection | pm_deg, pm_dvbe_deg, pm_vbe_deg, ugf_dvbe_mhz, ugf_vbe_mhz, a0_db (OTA gain at 10 Hz with its loads), cm1_v |
| ota1_cm_loop.sp | CMFB sense switches, rst and rst_b held low, common-mode injection | pm_deg, pm_dvbe_deg, pm_vbe_deg, ugf_dvbe_mhz, ugf_vbe_mhz, cm1_v |
| integ.sp | transient, bjt_core, both integrators and comparator, 11 cycles | step sizes, gains, common mode, currents |
| frontend.sp | transient, bias, core, both integrators and comparator, 8 cycles | excursions of vl, vr, sa, sb and the current share of QL and QR (see bjt_core.md) |
| integ_offset.sp | transient, bjt_core held still, both integrators and comparator, reset and 3 cycles | step_mv, offset_mv (see Residual offset) |

integ.sp runs two reset cycles, then dVBE, dVBE, VBE, dVBE, VBE, dVBE, dVBE, VBE, then power-down, in the phase timing above with 1 ns edges through 1 kΩ. Reset, vbe and the DEM unit change 15 ns into φ1, as they would through the select latches. The core is the real bjt_core at trim code 29, with a 1 µA cascoded sink for its bias, steered by the bench in the pattern that switch_drivers decodes. The comparator is strobed as in the sensor: the strobe rises 2 ns after p2 falls and falls at the falling clock edge, and it stays low in reset and power-down. The comparator has a supply of its own, so i1_ua and i2_ua stay the integrators' currents. The run starts in φ1, because with every phase low several capacitor nodes have no dc path and the operating point fails.

## Results

All figures are from the schematic. The loop and integ figures are from one run, `signoff sim signoff/ondie_thermo.toml ota1_loop ota1_cm_loop ota2_loop integ --corner tt,ss_cold,ff_hot -j 2 --out build/runs/loads_D` at commit acd1ae9 (run D), and the frontend figures from `signoff sim signoff/ondie_thermo.toml frontend --corner CORNER`.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pm_deg, limit 55 | ota1_loop | 98.7 | 98.0 | 99.3 |
| pm_dvbe_deg | ota1_loop | 98.7 | 98.0 | 99.3 |
| pm_vbe_deg | ota1_loop | 99.3 | 98.6 | 100.0 |
| ugf_dvbe_mhz | ota1_loop | 3.83 | 4.19 | 3.27 |
| ugf_vbe_mhz | ota1_loop | 3.77 | 4.14 | 3.19 |
| a0_db | ota1_loop | 76.5 | 76.5 | 76.1 |
| pm_deg, limit 45 | ota1_cm_loop | 97.7 | 98.1 | 97.4 |
| ugf_dvbe_mhz | ota1_cm_loop | 4.11 | 4.37 | 3.56 |
| ugf_vbe_mhz | ota1_cm_loop | 4.12 | 4.38 | 3.57 |
| dy_dvbe_mv | integ | 89.4 | 68.7 | 120.6 |
| dy_vbe_mv | integ | −132.4 | −151.8 | −102.2 |
| cm1_v | integ | 1.277 | 1.252 | 1.315 |
| i1_ua | integ | 20.1 | 20.0 | 20.1 |
| pd1_na | integ | 3.0 | 2.6 | 4.1 |
| sa_exc_mv | frontend | 18.9 | 13.7 | 26.8 |
| sb_exc_mv | frontend | 22.8 | 27.8 | 20.1 |

The dVBE cycle gives the lower phase margin of ota1_loop at every corner, by about 0.6°. A loop UGF of 3.8 MHz is a time constant of 42 ns, or 45 time constants in 1.9 µs. The loop benches print cm1_v between 1.202 and 1.204 V, so their operating points converged.

OTA1 in φ1 (unity gain, driving the dVBE groups against the core) is not in a bench. A hand run of a copy of ota1_loop at tt (not committed), with the unity-gain switches broken in place of Cint1's, the CMFB share switches closed and integrator2 and the comparator in φ1, gave 97.4° at a UGF of 5.5 MHz, so φ2 is the tighter case.

### Effect of the real loads

Before, the loop benches held vl and vr through 1 kΩ to fixed sources and loaded the sum with 20 fF per side, and integ loaded the sum with 20 fF per side of cparasitic. The figures before are from `signoff sim signoff/ondie_thermo.toml BENCH --corner CORNER` at commit dfaf06b, and the figures after are from run D. Both are from the schematic.

| Figure | Bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| pm_deg | ota1_loop | 92.5 | 98.7 | 92.7 | 98.0 | 92.2 | 99.3 |
| ugf_mhz (dVBE cycle after) | ota1_loop | 2.90 | 3.83 | 3.10 | 4.19 | 2.55 | 3.27 |
| a0_db | ota1_loop | 75.9 | 76.5 | 76.5 | 76.5 | 76.6 | 76.1 |
| pm_deg | ota1_cm_loop | 94.3 | 97.7 | 95.1 | 98.1 | 94.1 | 97.4 |
| ugf_mhz (dVBE cycle after) | ota1_cm_loop | 3.60 | 4.11 | 3.79 | 4.37 | 3.18 | 3.56 |
| dy_dvbe_mv | integ | 89.4 | 89.4 | 68.7 | 68.7 | 120.6 | 120.6 |
| dy_vbe_mv | integ | −132.4 | −132.4 | −151.8 | −151.8 | −102.2 | −102.2 |
| cm1_v | integ | 1.279 | 1.277 | 1.253 | 1.252 | 1.317 | 1.315 |

The hold capacitors in series with the dVBE groups raise β, which raises the UGF by about a third. The phase margin rises too, by 5 to 7°, because β rises with frequency. Below about 1.5 MHz (26 kΩ with 4 pF) the diode holds vl or vr, and above it the hold capacitor takes over, which gives the loop some phase lead near its UGF. The integrator steps do not move, because the core was already the real bjt_core in integ.

The old deck's operating point at tt was a transient one, with y1 near 1.0 V (see Failures met). A hand run of the old deck at tt with a 1 TΩ shunt, whose operating point converged, gave 92.4° and 2.90 MHz, so that error was small.

The summing nodes still move by up to 28 mV outside their settled levels (frontend, ss_cold). Most of it is the charge shared between y1 and sa or sb when p1 or p2 closes the loop on an output that holds the last integrator state, so it grows with that state and returns within the loop's time constant.

| Bench | CPU time, tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_loop | 38 s | 37 s | 11 s |
| ota1_cm_loop | 32 s | 27 s | 9 s |
| integ | 28 s | 55 s | 37 s |

The CPU times are of single runs with `signoff sim ... --corner CORNER -j 1`, two at a time on the same machine, and include the model load.

## Residual offset

OTA1 stores its offset on the input capacitors in φ1, and what reaches y1 in φ2 is the part that changes between the phases: the charge that the `p1` switches leave as they open, which differs from side to side with mismatch, and the offset's own change with the output level through the finite gain. We call it the residual offset.

integ_offset.sp runs integrator1 with the loads it has in the sensor, placed as in integ.sp: bjt_core at trim code 29 on vl and vr with its hold capacitors, integrator2, the comparator on the sum and the wire loads of sensor_frontend. The comparator is strobed as in integ.sp, from the reset release on. After one reset cycle the bench runs cycles with vbe low and the core held still, so no input charge moves. In a running ΔVBE cycle the core swaps its 1:5 split between the phases, and that swap is the input charge we must keep out. The bench therefore ties the steering inputs to fixed levels in the state of a VBE cycle, with unit 0 alone on QL (vl at 0.666 V) and the other five units on QR (vr at 0.709 V). With vbe low both VBE groups stay on VSSA in both phases.

step_mv is the change of y1p − y1n per cycle, taken at the end of φ2 from cycle 2 to cycle 4. offset_mv is that step referred to OTA1's differential input through Cint1 over the 23 sampling units on a summing node, so offset_mv = −0.873·step_mv. The real loads leave this factor as it was. It is the capacitor ratio 3.045 pF / (23 × 151.6 fF), and it holds as long as the bottom plates of the sampling units sit at the same voltage at every sampling edge. vl and vr settle back through the diodes within a few hundred ns of any kick (C·VT/Iu is about 180 ns on the one-unit side at tt), well inside a phase. The first cycle is left out, because it also holds the charge of the reset release, about 2.3 mV of y1 (σ) in the samples.

| Loads | Corner | offset_mv, least to greatest | σ | Mean ± 3σ | step_mv σ | Nominal offset_mv |
|---|---|---|---|---|---|---|
| Real | tt | −0.057 to +0.033 | 0.021 | −0.073 to +0.053 | 0.024 | −0.0004 |
| Stand-in | tt | −0.039 to +0.037 | 0.022 | −0.065 to +0.067 | 0.025 | 0.00001 |
| Stand-in | ss_cold | −0.024 to +0.029 | 0.014 | −0.042 to +0.043 | 0.016 | |
| Stand-in | ff_hot | −0.049 to +0.045 | 0.028 | −0.081 to +0.085 | 0.032 | |

Every figure is from the schematic, 30 mismatch samples (seed 1) and a nominal run. The real loads at tt are from `signoff sim signoff/ondie_thermo.toml integ_offset --corner tt -j 2` at commit 9b3dae1, and the stand-in loads at tt from the same command at commit 3636e71, which repeated the earlier figures exactly. The stand-in loads held vl and vr at 0.68 V through 26 kΩ with the 4 pF hold capacitors and put 20 fF of cparasitic on each sum node. The ss_cold and ff_hot rows are the earlier runs with the stand-in loads and were not repeated. The nominal runs add `--samples 0`. The model takes offset_mv (or step_mv per cycle) of its corner.

With the real loads σ is about 5 % lower than it was, which is well within the spread of a σ taken from 30 samples (about 13 %). Note that a seed does not give a device the same draw in both decks, because bjt_core and the comparator now come first in the netlist, so the two sets of samples are independent (their offsets correlate by 0.02). The mean of −0.010 mV is most likely chance, since the nominal run gives −0.0004 mV and a second set (`--seed 2`) gave a mean of +0.007 mV, offset_mv from −0.024 to +0.053 mV, σ 0.018 mV and step_mv σ 0.021 mV. Nor does the held state matter. A hand copy of the 30 sample decks with the split reversed (five units on vl, not committed) moved each sample's offset_mv by +0.0009 mV (σ 0.0003 mV).

A sample takes about 11 s of CPU with the real loads against 4.1 s with the stand-in loads (325 s and 124 s of user time for the 30 samples, model load included, with other runs on the machine). bjt_core and the comparator raise the bench from 122 to 206 MOS and add two npn13G2, so each iteration costs 1.6 ms instead of 0.94 ms. The transient iterations rise from 3,959 to 5,717 (1,404 accepted and 301 rejected points against 1,117 and 176), most of the extra points falling at the comparator's strobe edges, and the operating point takes 1.7 s instead of 0.5 s. These counts come from `rusage all` in a copy of the nominal deck. A .nodeset on vl, vr and the comparator's tail did not shorten the operating point.

The row integ_offset is printed and gates nothing (stretch = true), because the budget gives no limit on this offset alone. It lumps OTA1's finite gain, charge injection and leakage at 125 °C into ±0.3 °C. For scale, a step e in every cycle moves μ by e/Δ, where Δ is about 0.22 V (see doc/notes/comparator.md), so the 3σ step at tt (72 µV) is 3.3e-4 of μ, or 0.24 °C before the trim. The trim at 27 °C removes a constant error of μ only at μ0 and leaves (1 − μ²/μ0²) of it elsewhere, 0.76 at 125 °C. That is about 0.2 °C, two thirds of the budget row, and the model carries it: `make sweep` draws the residual step of every cycle from this spread (bench/sweep.py, doc/sweep.md). bench/sweep.py now takes σ = 0.024 mV from the real loads, and doc/sweep.md is from a run with it (make sweep at 68e48c8).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Operating point of the loop bench failed (gmin and source stepping) | high-gain loops and capacitor-only nodes | .nodeset on the outputs, summing nodes, ctl and tail |
| Operating point of integ.sp failed | with every phase low, the CMFB refresh capacitors and several integrator2 nodes have no dc path | the run starts in φ1 |
| Every cycle after the first lost 11.5 mV of y1p − y1n | Cint1 was on p2d while the core swapped back as p2 fell, so 15 ns of the swap was integrated | Cint1 opens on p2, and the bench swaps the core on p2d |
| vl sagged to 0.60 V at the end of φ1 in each dVBE cycle after a VBE cycle | the 21-unit dVBE group was parked on VSSA in VBE cycles, and 1 µA could not recharge 3.2 pF within φ1 | the dVBE groups stay on vl and vr in every cycle, which moves no charge in a VBE cycle |
| pm_deg read 453° at ff_hot | the unwrapped phase started one turn off | the phase is referred to its value at 100 kHz |
| 1 µA of power-down current | the bench kept its ideal 1 µA bias sink on after pwr fell | the bench sinks follow pwr, as ptat_bias will |
| The whole-sensor run stopped at 126 µs in QR of bjt_core, and vl fell from 0.667 to 0.39 V when a VBE group moved | the VBE bottom plates moved in the gaps (through vbe_b alone) while OTA1's inputs floated, and vl and vr had almost no capacitance of their own, so they followed sa and sb through the dVBE groups | the VBE bottom plates move only with p1d or p2d, see doc/notes/stall.md |
| With every move gated, vl still dipped 0.35 V at the start of φ2 in a VBE cycle (frontend, tt) | a bottom-plate step of 0.67 V lands on sb within the 1 ns edge, and OTA1, whose output slews at 3 µA, answers only after tens of ns | 400 kΩ in series with each VBE group, and 4 pF on vl and vr in bjt_core |
| The loop benches' operating point at tt failed gmin and source stepping, and ngspice went on from a transient operating point with y1 near 1.0 V | the dc solution is marginal, and in a transient the 1 GH inductors never settle | rshunt of 10 GΩ, and the benches print cm1_v (cm2_phase1_v, cm2_phase2_v in ota2_loop) from their own operating point |

## Open points

- The output common mode is within 2 mV of vcm in reset. It sits about 35 mV higher in φ2 than in φ1 and walks up to 82 mV above vcm at the end of φ2 over the first eight cycles (integ.sp, tt). Most of the shift is charge injection onto ctl when the CMFB switches open, which the sense capacitors turn into a common-mode step. It does not touch the differential result, but less injection on ctl (smaller ctl-side switches, or larger sense capacitors) would bring it down.
- The residual offset over mismatch is above. Before it, the offset cancellation was checked by one hand run of integ.sp at tt with M14 widened to 48 µm in a copy of the netlist, which gave 10 mV of input offset and left dy_dvbe_mv and dy_vbe_mv unchanged to within 0.02 mV.
- No noise estimate was made.
- The OTA bias sinks of the loop benches and integ.sp are ideal 1 µA sources, not ptat_bias, so the OTA currents do not follow temperature there.
- integ_offset.sp has the real loads at tt only. Its figures at ss_cold and ff_hot are still those of the stand-in loads.
- The model's step at the reset release (bench/sweep.py) is still drawn with σ = 2 mV. With the real loads the samples give 2.3 mV (seed 1) and 1.8 mV (seed 2).
- The loop benches, integ.sp and frontend.sp were run at tt, ss_cold and ff_hot. Supply and temperature sweeps were not run.
- OTA1's output slews at only 3 µA upwards (the output branch current) and 5 µA downwards. The series resistors of the VBE groups keep the steps it has to follow slow, but any new charge step on the summing nodes should be checked against that.
