# comparator

## Design

The comparator is a resistor-loaded PMOS preamp followed by a PMOS-input StrongARM latch, an SR latch on VDDA and one inverter on VDDD that gives `comp`. Every device is sg13_hv, so no gate ever sees more than it can take and the cell has no sg13_lv leakage. `comp` is high when `sump > sumn`, and it holds from one strobe to the next.

```
.subckt comparator VDDA VSSA VDDD VSSD pwr pwr_b strb sump sumn ibcmp comp
```

| Part | Devices | Current at tt, 27 °C |
|---|---|---|
| ibcmp diode | M1, 2/2 µm | 1 µA |
| Preamp tail | M5, two copies of M1 | 2 µA |
| StrongARM, strobe gate, SR latch, output inverter | M8 to M34 | dynamic only |

### Preamp

The input pair (M6, M7, 10/0.5 µm) runs in weak inversion at 1 µA a side, with gm/I near 19 /V. Each drain has 950 µm of 0.5 µm rppd (about 500 kΩ) to VSSA. In weak inversion the gain is the drop across the load over n·VT, so it hardly depends on the current, and we need about 0.5 V of drop for a gain of 10. The outputs `dp` and `dn` sit near 0.48 V at tt, which is why the latch uses a PMOS pair.

The PTAT bias keeps gm nearly constant over temperature, so the gain follows the rppd corners. The input pair's wells are tied to `tail`.

Note that the load resistors carry their own area and perimeter capacitance, about 45 fF at each end, and this sets the preamp bandwidth at 6.1 MHz (a time constant of 26 ns). The sum is held from the fall of `p2` and tracks for 1.9 µs before that, so the preamp has settled on everything except the jump of the sum when the `p2` switches open. About half of that jump (up to 9 mV, from the integrator2 notes) reaches the latch by the time of the strobe 20 ns later. It is an error of the same kind as the jump itself and the loop shapes it like comparator offset. We could cut the time constant by about a third with a 2.5 µA tail and shorter resistors, at 0.5 µA more.

### StrongARM latch

`strb` and `pwr` go through a NAND into `strb_b`. While `strb_b` is high, M19 to M22 hold `lp`, `ln`, `xp` and `xn` low and the tail switch M12 is off. When `strb` rises, M12 pulls `ts` to VDDA, the side whose preamp output is lower charges faster, and the cross-coupled pairs regenerate. With `sump > sumn`, `dp` is lower and `lp` goes to VDDA. The latch draws current only during the strobe.

### SR latch and output stage

A NOR3 and a NOR2 on VDDA form the SR latch. `lp` sets it, and `ln` or `pwr_b` resets it, so `comp` goes low as soon as `pwr` falls. Between strobes both `lp` and `ln` are low and the latch holds.

The output inverter (M33, M34) runs from VDDD and takes `qb` at VDDA level. Its sg13_hv PMOS has 1.08 V of gate drive at ss, −40 °C, and still takes `comp` past VDDD/2 within 2.7 ns of the strobe there. Its NMOS source is VSSD and its body is the substrate (VSSA).

### Power-down

With `pwr` low, M2 pulls `ibcmp` to VDDA, which turns the tail off, and M3 and M4 pull `tail` and `ts` to VSSA, so the input pair is off too. The resistors hold `dp` and `dn` at VSSA. The NAND keeps the latch in reset whatever `strb` does, and the SR latch is reset with `comp` low. Only two stack nodes float between two off devices (`sx` in the NAND and `n2` in the NOR3). They carry no current.

### Input capacitance and kickback

An ac run of the cell at tt, 1.2 V common mode (by hand, outside the bench) gives 15 fF from `sump` with `sumn` held, of which 13.3 fF couples through the pair to `sumn`. So a differential signal sees about 28 fF on each side and a common-mode one about 1.7 fF. This is more than the 20 fF per side that integrator2 assumed for its sum scale. The ratio k1/k2 does not change, and only the scale of the sum does.

The latch kicks mostly in common mode. On a held node of 60 fF, one strobe moves each side by about 0.9 mV and the difference by 0.15 mV. The real sum node carries about 475 fF, so the kick there is roughly eight times smaller, and it is cleared when `p1` resets the sum.

## Testbench

comparator.sp runs two copies of the cell for 127 µs with a 250 kHz strobe (31 strobes). Each input has a 1 kΩ source and an sg13_hv transmission gate onto a held node of 60 fF. The gate opens at each strobe period, like `p2`, and closes 100 ns later, like `p1`. The strobe is high from 20 to 60 ns after that. `comp` drives 15 fF. The bias is a cascoded sink of 1 µA at 27 °C that scales with absolute temperature and stops in power-down. `pwr` is low for the first microsecond and again from 125 µs.

The first copy gets a common mode of 1.2 V and a difference whose sign alternates at every strobe and whose size runs 1, 1, 100, 1, 100, 100 mV, so every decision toggles `comp` and a small input follows a large one of the other sign. The second copy gets a ramp in 0.4 mV steps from −6.2 to +5.8 mV.

| Figure | Meaning |
|---|---|
| wrong | decisions of the first copy that are not within 10 % of the right rail 1 µs after the strobe, plus one if `comp` is not low in power-down |
| offset_mv | trip point of `sump − sumn` from the ramp, half a step below the first high decision (resolution ±0.2 mV, range ±6 mV) |
| tdec_ns | largest time from the middle of the strobe edge to `comp` crossing VDDD/2, over all 31 strobes |
| kick_mv, kickd_mv | largest change of one held node, and of their difference, from 2 ns before the strobe to 35 ns after it ends |
| idd_ua | VDDA current between strobes |
| iavg_ua | VDDA current over a whole cycle, strobe included |
| iddd_ua | VDDD current averaged over two cycles with one rise and one fall of `comp` |
| pd_na, pdd_na | VDDA and VDDD current in power-down |

Comparisons in the control block use `lt` and `gt`, because ngspice reads `<` and `>` there as redirection. The decision time is taken as the integral of a 0/1 vector (`comp` still on the wrong side of VDDD/2) over 200 ns, so that no measure can fail. A wrong decision shows up as 200 ns.

## Results

All figures are from the schematic, bench comparator.sp.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong | 0 | 0 | 0 |
| offset_mv | 0 | 0 | 0 |
| tdec_ns, needed 30 | 1.91 | 2.66 | 1.74 |
| kick_mv | 0.91 | 0.78 | 1.01 |
| kickd_mv | 0.15 | 0.14 | 0.14 |
| idd_ua, budget 4 | 3.01 | 2.33 | 4.00 |
| iavg_ua | 3.11 | 2.41 | 4.13 |
| pd_na | 0.08 | 0.02 | 1.23 |
| pdd_na | 0.0001 | 0.000001 | 0.02 |
| CPU time | 53 s | 49 s | 47 s |

offset_mv is zero in these nominal runs, with the trip point between −0.2 and +0.2 mV. The same deck with the common mode moved to 1.4 V at ss_cold and to 1.0 V at ff_hot (hand runs of the deck) also gave wrong = 0, with tdec_ns of 2.66 and 1.74.

The preamp gain is 9.1 at tt (ac, hand run), and `dp` and `dn` sit at 0.48 V.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Preamp gain of 4.1 at tt with a 4/1 µm input pair and 660 µm loads | the pair was in moderate inversion, gm/I of 12 /V | 10/0.5 µm pair (19 /V) and 950 µm loads, gain 9.1 |
| First bench run stopped on its measures and left files named `half` in the run folder | `<` and `>` in control-block expressions are redirections in ngspice | `lt` and `gt` |

## Open points

- No mismatch run was made, so the offset spread is not known yet. The ramp covers ±6 mV.
- The input capacitance is about 28 fF per side for a differential signal, against 20 fF assumed in integrator2.
- The preamp time constant of 26 ns passes about half of the `p2` jump of the sum to the latch (see Preamp).
- The bench has no `[[bench]]` entry in the project's configuration yet.
