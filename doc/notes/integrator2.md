# integrator2

## Design

The second integrator is a parasitic-insensitive, non-inverting switched-capacitor integrator around a plain folded-cascode OTA, followed by a passive capacitive sum for the comparator. Its sampling capacitors track y1 during φ2, while integrator1 holds its offset-free result, and open with it. In φ1 they move that charge onto Cint2. So y2 takes one step of c·(y1p − y1n) in every φ1 and holds in φ2.

| Capacitor | Size per side | Nodes |
|---|---|---|
| Sampling, Cs2 | 2 units, 303 fF | ta (top), ba (bottom) |
| Integrating, Cint2 | 2 units, 303 fF | s2a (top), e2a (bottom) |
| Sum branch k1 | 2 units, 303 fF | sump (top), ka (bottom) |
| Sum branch k2 | 1 unit, 152 fF | sump (top), kb (bottom) |
| CMFB sense, refresh | 152 fF, 38 fF | as in integrator1 |

A unit is a 10 µm × 10 µm cap_cmim. The n side mirrors the p side.

### Sampling

In φ2 the bottom plate ba follows y1p through a p2d switch and the top plate ta sits on vcm through a p2 switch. p2 opens first, so the charge is fixed at the fall of p2 and nothing that y1 does afterwards reaches it. In φ1, ba goes to vcm (p1d) and ta to the summing node s2a (p1). Cint2 runs from s2a to y2p, so y2p rises with y1p and integrator2 integrates y1p − y1n with a positive sign.

Cint2 reaches y2p through an NMOS switch gated by rst_b. It is closed whenever the integrator runs, and in reset it opens while Cint2 is shorted and the outputs are held at vcm. The switch also gives the ac bench a place to break the loop.

### Feed-forward sum

The sum is passive. In φ1, sump and the bottom plates ka and kb are held at vcm (M57 to M62, all on p1d). In φ2, ka follows y1p and kb follows y2p through p2 switches, so sump − sumn follows k1·(y1p − y1n) + k2·(y2p − y2n). When p2 falls the bottom plates float and the sum holds. The strobe rises right after, and the sum is cleared only when p1d rises about 6 ns after the fall of p2, so it still stands while the comparator latch regenerates. Clearing it on p1, as the first version did, would take it away 2 ns earlier.

With integrator1 gain b, the noise transfer is (1 − z⁻¹)² when k1 = 2·k2·c. We take c = 1 and make the k1 branch twice the k2 branch. The scale of the sum is set by the total capacitance on sump, which includes the comparator input, and only the ratio matters for the loop.

| Coefficient | Design | integ, tt | integ, ss_cold | integ, ff_hot |
|---|---|---|---|---|
| c | 1 | 0.999 | 0.999 | 0.999 |
| k1 | 2·k2 | 0.609 | 0.607 | 0.609 |
| k2 | 152 fF over the total on sump | 0.303 | 0.302 | 0.305 |
| Sum scale | sump − sumn = k2·(2·y1 + y2) | | | |

The coefficients are from the schematic, run D of doc/notes/integrator1.md (`signoff sim signoff/ondie_thermo.toml ota1_loop ota1_cm_loop ota2_loop integ --corner tt,ss_cold,ff_hot -j 2 --out build/runs/loads_D` at commit acd1ae9), with the comparator itself on sump and sumn. k1/k2 is 2.01 at tt. The comparator's input, about 28 fF per side for a differential signal (doc/notes/comparator.md), and 10 fF of wiring lower the scale of the sum against the 20 fF that the bench used before, which gave k1 = 0.625 and k2 = 0.312 at every corner.

The real-number model takes its coefficients from its own run of the front end at its corner. For reference, they are b = 2.09 for dVBE cycles and 0.199 for VBE cycles (from integrator1), c = 1, k1 = 0.609 and k2 = 0.303 at tt.

The sum jumps by up to 9 mV when the p2 switches open, and the latch's kick while it regenerates is in this figure too, since the strobe rises before it is read (integ, sum_kick_mv: 7.8 mV at tt, 4.6 mV at ss_cold, 8.8 mV at ff_hot, against 8.0, 5.2 and 10.6 mV with 20 fF in place of the comparator). That error enters where the quantization error does, so the loop shapes it like comparator offset.

### Swing

A behavioural run of the loop in Python (100 000 cycles at each μ from 0.30 to 0.55 in steps of 0.01, with the step sizes of −40, 27 and 125 °C and the coefficients above) gave these largest differential values. Both integrators stay far inside their output range of about ±1.2 V per side.

| Temperature | y1p − y1n | y2p − y2n | sump − sumn |
|---|---|---|---|
| −40 °C | 0.17 V | 0.26 V | 0.10 V |
| 27 °C | 0.22 V | 0.34 V | 0.13 V |
| 125 °C | 0.29 V | 0.45 V | 0.18 V |

### OTA, CMFB and bias

The OTA is integrator1's at lower current: a 4 µA tail, 20/0.6 µm input devices with two fingers, and 1 µA output branches. The bias branches run at 0.5 µA. The SC CMFB is the same as in integrator1, except that the refresh capacitors share with the sense capacitors in φ2, when y2 holds, and refresh in φ1. Reset and power-down follow integrator1.

| Branch | Current at tt, 27 °C |
|---|---|
| ibi2 diode | 1 µA |
| Tail | 4 µA |
| Output branches | 2 × 1 µA |
| Bias branches | 3 × 0.5 µA |
| Total from VDDA (integ.sp, tt) | 8.6 µA, budget 10 µA |

## Testbench

ota2_loop.sp holds rst and rst_b low, which opens Cint2 and the CMFB sense switches, closes replicas of them in the bench, and puts a Tian probe between the Cint2 replica and Cint2. It runs two copies at once, one in φ2 (OTA2 holding, feedback factor near 1, sum capacitors on y2) and one in φ1 (transferring from Cs2, feedback factor about 0.45), each with integrator1 attached in the same phase. It prints the phase margin of each and their minimum as pm_deg.

Each copy carries the loads of the sensor, as in the integrator1 loop benches: bjt_core on vl and vr with its hold capacitors and diodes, the comparator on the sum and the wire loads of sensor_frontend. The comparator's strobe is low in both copies. In φ2 that is the sensor's own state, and the comparator tracks the sum. In φ1 the strobe is high in the sensor, but p1d ties the sum to vcm, so at dc the latch has no state but its balanced point, and the sum network is cut off from y2 then anyway. Both copies are in a dVBE cycle (five units on vl in φ2, on vr in φ1). OTA1 holds y1 in closed loop, so the state of the core reaches OTA2 only weakly, and we do not run the VBE cycle here. The return ratios are taken from the differential halves of the probe voltages and currents, the bench sets rshunt to 10 GΩ so that its operating point converges, and it prints the common mode of y2 in both copies (cm2_phase2_v, cm2_phase1_v) from that operating point. Only the probes, the inductors and the sources are ideal.

## Results

All figures are from the schematic, from run D (see above).

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pm_deg, limit 45 | ota2_loop | 86.5 | 86.8 | 86.4 |
| pm1_deg (φ1) | ota2_loop | 89.8 | 90.3 | 89.4 |
| pm2_deg (φ2) | ota2_loop | 86.5 | 86.8 | 86.4 |
| cm2_phase2_v | ota2_loop | 1.208 | 1.211 | 1.206 |
| c_gain | integ | 0.999 | 0.999 | 0.999 |
| cm2_v | integ | 1.256 | 1.240 | 1.279 |
| i2_ua | integ | 8.6 | 8.6 | 8.6 |
| pd2_na | integ | 0.07 | 0.14 | 0.39 |

The loop UGF is 13.0 MHz in φ2 and 7.2 MHz in φ1 at tt. ota2_loop takes 70 s of CPU at tt, 18 s at ss_cold and 21 s at ff_hot, in single runs two at a time on the same machine. At tt its operating point needs source stepping, which takes most of that time.

### Effect of the real loads

Before, ota2_loop held vl and vr through 1 kΩ and loaded each sum with 20 fF. The figures before are from `signoff sim signoff/ondie_thermo.toml BENCH --corner CORNER` at commit dfaf06b, those after from run D, all from the schematic.

| Figure | Bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| pm_deg | ota2_loop | 86.5 | 86.5 | 86.8 | 86.8 | 86.5 | 86.4 |
| pm1_deg | ota2_loop | 89.7 | 89.8 | 90.1 | 90.3 | 89.4 | 89.4 |
| UGF in φ2, MHz | ota2_loop | 12.6 | 13.0 | 14.0 | 14.4 | 10.7 | 11.0 |
| UGF in φ1, MHz | ota2_loop | 7.17 | 7.21 | 7.86 | 7.88 | 6.17 | 6.18 |
| k1 | integ | 0.625 | 0.609 | 0.625 | 0.607 | 0.625 | 0.609 |
| k2 | integ | 0.312 | 0.303 | 0.312 | 0.302 | 0.312 | 0.305 |
| sum_kick_mv | integ | 8.0 | 7.8 | 5.2 | 4.6 | 10.6 | 8.8 |
| cm2_v | integ | 1.255 | 1.256 | 1.239 | 1.240 | 1.278 | 1.279 |

The phase margin of OTA2 moves by less than 0.2° and its UGF by about 3 %. The sum scale drops by 2 to 3 %, and k1/k2 stays within 0.7 % of 2 (2.01, 2.01 and 2.00).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| k1 and k2 fitted from the held sum came out at 0.59 and 0.35 | the charge injection when p2 opens the sum switches differs from cycle to cycle and spoilt the fit | k1 and k2 are fitted from the sum while it still tracks, and the jump is printed on its own |

## Open points

- No mismatch or noise run was made.
