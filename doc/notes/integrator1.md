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
| VBE positive | 2 | sb | VSSA | vl in φ1, VSSA in φ2 |
| VBE negative | 2 | sa | VSSA | VSSA in φ1, vl in φ2 |

The dVBE groups are wired straight to vl and vr. In a dVBE cycle bjt_core swaps its 1:5 split between φ1 and φ2, so vl rises by dVBE and vr falls by dVBE, and y1p − y1n rises by 2·21·Cu·dVBE/Cint1. In a VBE cycle the DEM unit stays on QL in both phases, so vl and vr do not move and the dVBE groups carry no charge. The VBE groups then lower y1p − y1n by 2·2·Cu·VBE/Cint1. The VBE group switches are NMOS pairs in series (vbe, then p1d or p2d) to vl, and NMOS pairs in parallel (vbe_b or the other delayed phase) to VSSA. Every switch is NMOS except the Cint1 output switch, which is a transmission gate because y1 can swing well away from vcm.

| Integrator gain | Ideal, from the capacitors | integ.sp, tt, schematic |
|---|---|---|
| b for dVBE, 42·Cu/Cint1 | 2.091 | 2.096 |
| b for VBE, 4·Cu/Cint1 | 0.1991 | 0.1984 |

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
| VBE group bottom plates | p1d, p2d with vbe, vbe_b | as in the table above |
| CMFB share, refresh | p1, p2d | φ1, φ2 |

Cint1 must open before vl and vr start to move back at the end of φ2. We therefore open it on p2 and assume that the core steering changes with p2d, about 15 ns later. If bjt_core swaps as p2 falls, part of the swap is integrated (see the failure list below). Between the fall of p2 and the rise of p1 the OTA has no feedback and the summing nodes take the swap of the core, so y1p and y1n run towards the rails for about 100 ns. Nothing samples y1 then, and φ1 brings them back within about 50 ns.

## Testbenches

The loop benches break the loop at a switch inside the cell. The bench holds that switch open and closes a replica of it (same kit device and size) in series with a Tian probe: a 0 V source for voltage injection and a current source for current injection. Two ac runs give the return ratio. Nodes that only hold charge in φ2 (the summing nodes, ctl, the sum nodes of integrator2) get their operating point through 1 GH inductors, and ctl gets the level an SC CMFB settles to (vcm − vbn below the output common mode), so the operating point is that of a settled φ2. integrator2 is attached in φ2 with its sampling and summing capacitors and 20 fF per side for the comparator input.

| Bench | Break | Prints |
|---|---|---|
| ota1_loop.sp | Cint1 output switch, p2 held low, differential injection | pm_deg, ugf_mhz, a0_db (OTA gain at 10 Hz with its loads) |
| ota1_cm_loop.sp | CMFB sense switches, rst and rst_b held low, common-mode injection | pm_deg, ugf_mhz |
| integ.sp | transient, both integrators, 11 cycles | step sizes, gains, common mode, currents |

integ.sp runs two reset cycles, then dVBE, dVBE, VBE, dVBE, VBE, dVBE, dVBE, VBE, then power-down. The phases have 3 ns edges through 1 kΩ, and the core is stood in for by one npn13G2 diode per side with switched 1 µA and 5 µA currents. The run starts in φ1, because with every phase low several capacitor nodes have no dc path and the operating point fails.

## Results

All figures are from the schematic.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pm_deg, limit 55 | ota1_loop | 91.0 | 91.3 | 90.4 |
| ugf_mhz | ota1_loop | 2.74 | 2.92 | 2.43 |
| a0_db | ota1_loop | 75.9 | 76.5 | 76.6 |
| pm_deg, limit 45 | ota1_cm_loop | 93.7 | 94.6 | 93.5 |
| ugf_mhz | ota1_cm_loop | 3.51 | 3.69 | 3.11 |
| dy_dvbe_mv | integ | 89.5 | not run | 120.7 |
| dy_vbe_mv | integ | −132.0 | not run | −101.6 |
| cm1_v | integ | 1.283 | not run | 1.322 |
| i1_ua | integ | 20.1 | not run | 20.1 |
| pd1_na | integ | 3.3 | not run | 4.2 |

A loop UGF of 2.74 MHz with β of about 0.45 is a GBW of about 6 MHz, and its time constant of 58 ns gives 33 time constants in 1.9 µs. The integ figures at ff_hot come from a hand run of the same deck with the ff, bcs model sections at 125 °C and 3.6 V, because integ.sp is not yet listed in signoff/ondie_thermo.toml. The tt integ run was also a hand run.

| Bench | CPU time at tt |
|---|---|
| ota1_loop | 18 s |
| ota1_cm_loop | 16 s |
| integ | 61 s |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Operating point of the loop bench failed (gmin and source stepping) | high-gain loops and capacitor-only nodes | .nodeset on the outputs, summing nodes, ctl and tail |
| Operating point of integ.sp failed | with every phase low, the CMFB refresh capacitors and several integrator2 nodes have no dc path | the run starts in φ1 |
| Every cycle after the first lost 11.5 mV of y1p − y1n | Cint1 was on p2d while the core swapped back as p2 fell, so 15 ns of the swap was integrated | Cint1 opens on p2, and the bench swaps the core on p2d |
| vl sagged to 0.60 V at the end of φ1 in each dVBE cycle after a VBE cycle | the 21-unit dVBE group was parked on VSSA in VBE cycles, and 1 µA could not recharge 3.2 pF within φ1 | the dVBE groups stay on vl and vr in every cycle, which moves no charge in a VBE cycle |
| pm_deg read 453° at ff_hot | the unwrapped phase started one turn off | the phase is referred to its value at 100 kHz |
| 1 µA of power-down current | the bench kept its ideal 1 µA bias sink on after pwr fell | the bench sinks follow pwr, as ptat_bias will |

## Open points

- The output common mode is within 2 mV of vcm in reset. It sits about 35 mV higher in φ2 than in φ1 and walks up to 82 mV above vcm at the end of φ2 over the first eight cycles (integ.sp, tt). Most of the shift is charge injection onto ctl when the CMFB switches open, which the sense capacitors turn into a common-mode step. It does not touch the differential result, but less injection on ctl (smaller ctl-side switches, or larger sense capacitors) would bring it down.
- No mismatch run was made. The offset cancellation was checked by one hand run of integ.sp at tt with M14 widened to 48 µm in a copy of the netlist, which gave 10 mV of input offset and left dy_dvbe_mv and dy_vbe_mv unchanged to within 0.02 mV.
- No noise estimate was made.
- The loop benches and integ.sp were run at tt, and the loop benches at ss_cold and ff_hot as well. Supply and temperature sweeps were not run.
