# comparator

## Design

The comparator is a resistor-loaded PMOS preamp followed by a PMOS-input StrongARM latch, two inverters on each latch output, an SR latch on VDDA and one inverter on VDDD that gives `comp`. Every device is sg13_hv, so no gate ever sees more than it can take and the cell has no sg13_lv leakage. `comp` is high when `sump > sumn`, and it holds from one strobe to the next.

```
.subckt comparator VDDA VSSA VDDD VSSD pwr pwr_b strb sump sumn ibcmp comp
```

| Part | Devices | Current at tt, 27 °C |
|---|---|---|
| ibcmp diode | M1, 2/2 µm | 1 µA |
| Preamp tail | M5, two copies of M1 | 2 µA |
| StrongARM, strobe gate, buffers, SR latch, output inverter | M8 to M42 | dynamic only |

### Timing

The strobe comes from the non-overlap generator in switch_drivers. Times are from the rising clock edge at the start of a cycle.

| Event | Time |
|---|---|
| `p2` falls and the sum is held | about 1 ns |
| `strb` rises and the StrongARM evaluates | about 3 ns |
| `p1d` rises and integrator2 resets `sump` and `sumn` to vcm | about 6 to 8 ns at tt, earlier at ff_hot |
| `comp` settles, select latches in switch_drivers are open | within a few ns of the strobe |
| `strb` falls at the falling clock edge, the StrongARM resets | 2 µs |
| `p2` rises, the preamp tracks the next sum | about 2 µs plus a few ns |

So the latch sees a real input for only a few nanoseconds. After that the differential input is zero, and the decision is carried by the preamp outputs, whose own time constant is 26 ns, until the latch has regenerated. The StrongARM stays decided for the rest of φ1 and draws no static current while it does. The decision sits in the SR latch until the next strobe. While int_rst is high the strobe stays low, and the SR latch keeps the state that `pwr` gave it.

### Preamp

The input pair (M6, M7, 10/0.5 µm) runs in weak inversion at 1 µA a side, with gm/I near 19 /V. Each drain has 950 µm of 0.5 µm rppd (about 500 kΩ) to VSSA. In weak inversion the gain is the drop across the load over n·VT, so it hardly depends on the current, and we need about 0.5 V of drop for a gain of 10. The outputs `dp` and `dn` sit near 0.48 V at tt, which is why the latch uses a PMOS pair.

The PTAT bias keeps gm nearly constant over temperature, so the gain follows the rppd corners. The input pair's wells are tied to `tail`.

The load resistors carry their own area and perimeter capacitance, about 45 fF at each end, which sets the preamp bandwidth at 6.1 MHz (a time constant of 26 ns). The preamp tracks the sum for all of φ2, so it has settled on everything except the jump of the sum when the `p2` switches open (up to 9 mV, from the integrator2 notes). With the strobe 2 to 3 ns after that jump, only about a tenth of it reaches the latch. The same time constant holds the decision once `p1d` resets the sum. In a probe of the deck at ss_cold, `dp − dn` still held 95 % of its value 6 ns after the clock edge and 85 % after 10 ns, while the latch outputs had reached the rails by 5 ns.

### StrongARM latch

`strb` and `pwr` go through a NAND into `strb_b`. While `strb_b` is high, M19 to M22 hold `lp`, `ln`, `xp` and `xn` low and the tail switch M12 is off. When `strb` rises, M12 pulls `ts` to VDDA, the side whose preamp output is lower charges faster, and the cross-coupled pairs regenerate. With `sump > sumn`, `dp` is lower and `lp` goes to VDDA. Once one output is at VDDA and the other at VSSA, both branches are cut off, so the latch draws nothing for the rest of the strobe (compare `ihold_ua` and `idd_ua` below).

Note that the input pair M13, M14 switches on with 2.5 to 3 V from gate to source, so the latch is a poor amplifier of `dp − dn` on its own and needs the preamp gain. Any capacitance on `lp` or `ln` that depends on the previous decision acts as an offset that changes sign with every decision. That is why the outputs are buffered.

### Buffers, SR latch and output stage

Each latch output drives two minimum-size inverters (M35 to M42), and the SR latch takes `lp_buf` and `ln_buf`. While the latch is in reset, the first inverter's output is high whatever the SR latch holds, so `lp` and `ln` see the same load at every strobe. Without the buffers, the gates of the SR latch sat directly on `lp` and `ln`. Both outputs rise together to about the NMOS threshold before they split, so those gates began to switch against outputs that held the last decision, and the load they gave depended on it (see Failures met).

A NOR3 and a NOR2 on VDDA form the SR latch. `lp_buf` sets it, and `ln_buf` or `pwr_b` resets it, so `comp` goes low as soon as `pwr` falls. Between strobes both inputs are low and the latch holds.

The output inverter (M33, M34) runs from VDDD and takes `qb` at VDDA level. Its sg13_hv PMOS has 1.08 V of gate drive at ss, −40 °C, and still takes `comp` past VDDD/2 within 2.4 ns of the strobe there. Its NMOS source is VSSD and its body is the substrate (VSSA).

### Power-down

With `pwr` low, M2 pulls `ibcmp` to VDDA, which turns the tail off, and M3 and M4 pull `tail` and `ts` to VSSA, so the input pair is off too. The resistors hold `dp` and `dn` at VSSA. The NAND keeps the latch in reset whatever `strb` does, the buffers hold `lp_buf` and `ln_buf` low, and the SR latch is reset with `comp` low. Only two stack nodes float between two off devices (`sx` in the NAND and `n2` in the NOR3). They carry no current.

### Input capacitance and kickback

An ac run of the cell at tt, 1.2 V common mode (by hand, outside the bench, before the buffers were added) gives 15 fF from `sump` with `sumn` held, of which 13.3 fF couples through the pair to `sumn`. So a differential signal sees about 28 fF on each side and a common-mode one about 1.7 fF. This is more than the 20 fF per side that integrator2 assumed for its sum scale. The ratio k1/k2 does not change, and only the scale of the sum does. The buffers sit behind the preamp and do not change these figures.

While the sum is held, the summing capacitors float together with their bottom plates, so the bench takes each sum node as 60 fF to ground. When `ts` jumps to VDDA, the kick reaches the sum through M13, M14 and the preamp pair. It is mostly common mode, 10 to 15 mV per side at its peak. The difference moves by at most 0.87 mV, largest at the 100 mV strobes, and only while the latch regenerates. Both are cleared when `p1d` resets the sum. The strobe's falling edge kicks `dp` and `dn` down by about 130 mV in common mode and by about 13 µV in difference. It should come before `p1d` opens, because after that the top plates of the sum float through φ2 and keep any charge that reaches them, although a kick of that size would be negligible.

## Testbench

comparator.sp runs two copies of the cell for 128 µs with 31 strobes, one every 4 µs. Each input has a 1 kΩ source and an sg13_hv transmission gate onto a held node of 60 fF (cparasitic). From each clock edge the gate opens over the first nanosecond, like `p2`. The strobe rises from 2 to 4 ns and stays high until 2 µs. From 5.5 to 6.5 ns an sg13_hv NMOS on each node, like the `p1d` switch of integrator2, connects it to 1.2 V through 1 kΩ, so the input lasts 3 ns after the middle of the strobe edge. That is the shortest hold the drivers give, and we use it at every corner. The strobe falls before the reset switch opens, and the gate tracks the next value from 2.008 µs. `comp` drives 15 fF. The bias is a cascoded sink of 1 µA at 27 °C that scales with absolute temperature and stops in power-down. `pwr` is low for the first microsecond and again from 126.2 µs.

The first copy gets a common mode of 1.2 V and a sequence of +1, −1, +100 and −100 mV that holds every ordered pair of these values at least once. A 1 mV decision therefore follows a large or small input of either sign, and `comp` sometimes keeps its level and sometimes toggles. A bench that alternated the sign at every strobe missed a comparator that favours toggling. The second copy gets a ramp in 0.4 mV steps from −6.2 to +5.8 mV.

| Figure | Meaning |
|---|---|
| wrong | decisions of the first copy that are not within 10 % of the right rail both 100 ns and 1.95 µs after the clock edge, plus one if `comp` is not low in power-down |
| offset_mv | trip point of `sump − sumn` from the ramp, half a step below the first high decision (resolution ±0.2 mV, range ±6 mV) |
| tdec_ns | largest time from the middle of the strobe edge to `comp` crossing VDDD/2, over all 31 strobes |
| kick_mv, kickd_mv | largest excursion of one held node, and of their difference, between the opening of the gate and the reset |
| idd_ua | VDDA current with the strobe low |
| ihold_ua | VDDA current with the strobe high, after the decision |
| iavg_ua | VDDA current over a whole cycle with the strobe high for 2 µs |
| iddd_ua | VDDD current averaged over two cycles with one rise and one fall of `comp` |
| pd_na, pdd_na | VDDA and VDDD current in power-down |

The right rail is taken from the stimulus itself (the sign of `delta` at the clock edge). Comparisons in the control block use `lt` and `gt`, because ngspice reads `<` and `>` there as redirections. The decision time is the integral of a 0/1 vector (`comp` still on the wrong side of VDDD/2) over 200 ns, so that no measure can fail. A decision that is wrong or late shows up as up to 200 ns.

## Results

All figures are from the schematic, bench comparator.sp, run with `signoff sim signoff/ondie_thermo.toml comparator --corner CORNER`. The CPU time includes the model load, and it varied by about 20 % between runs on the shared machine.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong, limit 0 | 0 | 0 | 0 |
| offset_mv | 0 | 0 | 0 |
| tdec_ns | 1.63 | 2.39 | 1.42 |
| kick_mv | 11.2 | 9.6 | 15.1 |
| kickd_mv | 0.70 | 0.53 | 0.87 |
| idd_ua, budget 4 | 3.01 | 2.33 | 4.00 |
| ihold_ua | 3.01 | 2.33 | 4.00 |
| iavg_ua | 3.10 | 2.40 | 4.11 |
| iddd_ua | 0.0029 | 0.0028 | 0.0030 |
| pd_na | 0.09 | 0.02 | 2.01 |
| pdd_na | 0.0001 | 0.000001 | 0.02 |
| CPU time | 59 s | 61 s | 53 to 65 s |

offset_mv is zero in these nominal runs, with the trip point between −0.2 and +0.2 mV. The preamp gain is 9.5 at ss_cold (the ratio of `dp − dn` to the held input in a probe of the deck).

Copies of the deck were also run by hand, with the same cells and corner settings, to see how much margin there is. Every one gave wrong = 0.

| Change to the deck | Corner | wrong | tdec_ns |
|---|---|---|---|
| common mode 1.4 V | ss_cold | 0 | 2.39 |
| common mode 1.0 V | ff_hot | 0 | 1.42 |
| sum reset 1 ns after the strobe | ss_cold | 0 | 2.48 |
| sum reset 1 ns after the strobe | ff_hot | 0 | 1.44 |
| sum reset at the middle of the strobe edge | ss_cold | 0 | 2.49 |
| sum reset at the middle of the strobe edge | ff_hot | 0 | 1.44 |

The same copies with a constant input and five strobes show the memory of the previous decision. With the buffers, 5 µV in the same direction gave five equal decisions at ss_cold and ff_hot.

## Offset

### What offset costs one count

In the loop the comparator decides on k1·y1 + k2·y2, so an input offset Vos acts exactly like a shift of y2 by Vos/k2. Each cycle moves y1 by Δ·(μ − bs), where Δ is the y1 step between a ΔVBE and a VBE cycle (b_dvbe·ΔVBE + b_vbe·VBE), and integrator2 adds c·y1 to y2 each cycle. So μ − bs is the second difference of y2 divided by c·Δ, and summing it with the triangular sinc² weights leaves only three states of y2: the sinc² result D differs from OSR²·μ by (y2 at the window start − 2·y2 at its middle + y2 at its end)/(c·Δ). A steady shift of y2 cancels in that sum. The offset is the exception, because y2 starts the window from reset and only settles around Vos/k2 afterwards, so D moves by Vos/(k2·c·Δ) counts.

Δ hardly changes with temperature, since it is bV times VBE + α·ΔVBE, and integ gives 220.5 mV at ss_cold, 221.8 mV at tt and 222.8 mV at ff_hot. With the comparator itself on the sum, integ gives k2 = 0.302 at ss_cold (0.303 at tt, 0.305 at ff_hot) and c = 0.999, so one count of fast mode (0.74 °C) is 0.302 × 0.999 × 220.5 mV = 66.4 mV of offset at ss_cold, 67.1 mV at tt and 67.9 mV at ff_hot. Below that an offset moves a reading by one count at most, and above it by two for some inputs. The sum also jumps when the `p2` switches open and the latch kicks (integ, sum_kick_mv: 4.6 mV at ss_cold, 7.8 mV at tt, 8.8 mV at ff_hot), which acts on the decision like offset. Taken at the same corner, that leaves at least 59.1 mV (ff_hot), so we hold the comparator's own offset to 58 mV at 3σ about the mean (row comparator_offset). Note that the smallest count (ss_cold) less the largest jump (ff_hot) would leave 57.7 mV. The figures are from the schematic, run D of doc/notes/integrator1.md. With 20 fF in place of the comparator the bench gave k2 = 0.312 and a jump of up to 10.6 mV, which is where 58 mV came from (68.7 mV less 10.6 mV).

A behavioural run of the ideal loop in Python (2,501 values of μ from 0.30 to 0.55, forced first decision, not committed) agrees. With k2 = 0.312, the mean error moved by 0.0145 counts per mV of offset (1/68.7 mV), and the worst error over all μ grows by one count at 65 to 70 mV.

### Testbench

comparator_offset.sp runs one comparator with the fixture of comparator.sp (cascoded PTAT sink, 1 kΩ sources, the sg13_hv switches of integrator2 onto 60 fF held nodes) and the same edges in the same 4 µs cycle. The input steps in a bisection from ±32 mV. One microsecond after each strobe, while the sum tracks, the control block stops the transient, reads `comp`, halves the interval and sets the next input. After eleven decisions the interval is 31 µV wide, and its middle is printed as offset_mv, the value of `sump − sumn` at which the decision turns high. Each sample takes about 4 s of CPU.

### Results

From `signoff sim signoff/ondie_thermo.toml comparator_offset --corner CORNER`, schematic, 30 mismatch samples (seeds 1 to 30) at each corner. The row runs at tt only. The nominal run gives −0.008 mV.

| Corner | Least | Greatest | Mean | σ | Mean − 3σ | Mean + 3σ |
|---|---|---|---|---|---|---|
| tt | −8.73 mV | 5.48 mV | −0.59 mV | 3.76 mV | −11.88 mV | 10.69 mV |
| ss_cold | −6.92 mV | 5.52 mV | −0.45 mV | 3.42 mV | −10.69 mV | 9.80 mV |
| ff_hot | −11.52 mV | 5.83 mV | −0.80 mV | 4.32 mV | −13.76 mV | 12.17 mV |

The model takes the comparator offset of its corner from this bench. About 3.8 mV of σ is mostly the preamp pair (10/0.5 µm, about 2 mV of threshold σ) and the load resistors, since the StrongARM's own pair is divided by the preamp gain.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Preamp gain of 4.1 at tt with a 4/1 µm input pair and 660 µm loads | the pair was in moderate inversion, gm/I of 12 /V | 10/0.5 µm pair (19 /V) and 950 µm loads, gain 9.1 |
| First bench run stopped on its measures and left files named `half` in the run folder | `<` and `>` in control-block expressions are redirections in ngspice | `lt` and `gt` |
| With the decisions in every order, ff_hot gave wrong = 9 and tdec_ns = 199 (each a 1 mV input that asked for the level `comp` already had) | the SR latch's gates sat on `lp` and `ln`, and the load they gave depended on the stored state. The latch then favoured the opposite of its last decision by 0.7 to 0.8 mV at the input at tt and by more than 0.95 mV at ff_hot. The old bench alternated the sign at every strobe and could not see it | two minimum-size inverters on each latch output, so the SR latch no longer loads `lp` and `ln`. The memory is below 5 µV at ss_cold and ff_hot |
| Two of 30 samples of comparator_offset stopped with "timestep too small" at the node between the bench's ideal bias current and its cascode, at a strobe edge | the node had no capacitance at all | 10 fF of cparasitic on it, as the real sink's drain would have |
| A bench measure found nothing and the run was void | the stimulus node `diff` had the name of a control-block variable, which overwrote it | the node is `delta` |

## Open points

- The held node of 60 fF is an estimate of a floating summing node. A bench with the real summing network of integrator2 would replace it.
