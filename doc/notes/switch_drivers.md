# switch_drivers

The block turns the controller's 1.2 V signals into the 3.3 V phases, strobe and selects of the analog front end. Only the clock input stage sits on VDDD. Every input is shifted to VDDA first, and the clock gate, the non-overlap generator, the select latches and the steering decode all run on VDDA in sg13_hv devices. There is no sg13_lv device in the cell.

## Why the generator is on VDDA

A non-overlap generator on VDDD in sg13_lv devices was the first choice. We put it behind the clock's level shifter instead, for three reasons:

- An off sg13_lv device leaks about 7 nA per um at ff, 125 °C, against about 0.25 nA per um for sg13_hv. The generator, latches and decode hold about 300 devices, which in sg13_lv would take a large share of the 200 nA power-down budget.
- The gap is made after the shifters, so the rise and fall skew of a shifter running between two independent supplies cannot eat into it. Every phase edge is timed from the driven output of the opposite phase.
- The delays come from rppd and MIM RC, which track a fraction of VDDA, instead of from sg13_lv gate delays at 1.08 V.

The cost is area for about 1.2 MOhm of rppd and 1.1 pF of MIM, and a little more dynamic current because the internal nodes swing 3.3 V.

## Level shifters

Each shifter is a cross-coupled pair with a weak, long PMOS pull-up (0.3/4 um) and a 3 um NMOS pull-down, so the pull-down wins by a wide margin even with 1.08 V on its gate against 3.6 V on the PMOS. The shifters of the static inputs and selects use a single input: the left NMOS has its gate on the input, and the right NMOS has its gate on VDDD and its source on the input pin. The kit buffer that drives the pin sinks the right side's pull-down current, so no inverter is needed on VDDD.

The clock shifter is driven from both sides by an hv NAND and inverter on VDDD. A source-driven clock shifter stuck half-way at ss, −40 °C, because our own hv gate on VDDD cannot sink the pull-down current without its output rising to about 0.3 V.

Margin is the pull-down current over the pull-up current, both at VDDA/2, with VDDA 3.6 V and VDDD 1.08 V. These figures are from a DC operating point of the devices alone (a hand run, not a committed bench).

| Pull-down | ss, −40 °C | sf, −40 °C | ss, 125 °C | tt, 27 °C |
|---|---|---|---|---|
| Gate driven (clock) | 9.9 | 10.5 | 11.7 | 13.3 |
| Source driven through sg13g2_buf_1 | 5.8 | 6.0 | 7.7 | 8.1 |
| Latching shifter write, source driven, one buffer shared by four pins | 4.5 | 4.8 | 5.9 | 6.6 |

The input pins of the source-driven shifters must be driven directly by a kit buffer cell (sg13g2_buf_1 or stronger).

## Clock gate

The run input goes through a latching shifter that is transparent while the clock is low (`phi1_en`). A normal latch that is transparent while the clock is high passes it on (`phi2_en`). The φ1 request is the clock AND `phi1_en`, and the φ2 request is its complement AND `phi2_en`, so each request changes only while its own phase is idle. When run rises, the first phase is φ1, and the strobe and select window of that gap come before it. When run falls, the last phase is a φ2.

A request that lasts less than the gap sequence (about 75 ns) never reaches a phase output, because each phase waits for its full RC sequence. A late change of run therefore drops or keeps a whole cycle but never makes a runt. Run should still change away from the rising clock edge. In the first bench run, run fell 2 ns after the rising edge and that cycle's φ1 was dropped.

With pwr_on low, the clock is held on VDDD by the NAND, `phi2_en` and the steering latch are cleared, and no node of the block toggles.

## Non-overlap and gap timing

Each gap starts when the driven output of the ending phase (`p2d` or `p1d`) falls below half of VDDA. A chain of RC delay stages then times the events in that gap. Each stage charges a MIM capacitor through rppd and discharges it at once through an NMOS, so every stage resets within a few ns when its request ends. The gap is set by RC, and the output drivers only add their own edges.

| Event, tt, 3.3 V and 1.2 V, from clk crossing VDDD/2 | Time (ns) |
|---|---|
| `p2` falls | 7 |
| `p2d` falls | 21 |
| `strb` high | 22 to 53 |
| select window open | 52 to 81 |
| `p1` and `p1d` rise | 95, 98 |
| `p1` falls (falling clock edge) | 3 |
| `p1d` falls | 18 |
| steering swap set, `sl` outputs move | 60, 63 |
| `p2` and `p2d` rise | 94, 96 |

The selects must reach the select pins before the window closes. At tt that leaves about 45 ns after a 5 ns comparator decision for the controller's combinational path and the buffer.

## Steering decode

The decode follows doc/blocks.md, slk = unitk XOR (φ2 AND NOT sel_vbe). The φ2 term is a steering latch that is set 40 ns after `p1d` falls and cleared when the select window opens, so every change of the core steering falls inside a gap and none coincides with a sampling edge. The latched `vbe` gates it, which gives `swap` = steer AND NOT vbe.

## Testbench

bench/drivers.sp drives every input through sg13g2_buf_1 on its own supply. Inputs that move together share a buffer (the odd and even units, and the trim bits that rise or fall), which only slows their edges. Loads are 300 fF on each phase, 100 fF on `strb`, 200 fF on `pwr` and `rst` and their complements, and 50 fF on the selects and trim outputs. The run has two select windows with opposite selects, a flip of every trim bit and of int_rst, run low from 6.5 us, and pwr_on low from 10.5 us with the clock still running.

| Figure | Meaning |
|---|---|
| `gap_ns` | smallest time between any φ1-type and φ2-type output being active, where active means a true output above 10 % of VDDA or a complement below 90 % |
| `stuck` | level-shifted outputs that never reach both 10 % and 90 % of VDDA |
| `idle_moves` | `p1`, `p1d`, `p2`, `p2d` or `strb` rising above 10 % after run went low |
| `idd_vdda_ua`, `idd_vddd_ua` | mean supply current over one full clock cycle while running, with the bench loads |
| `ipd_na` | VDDA plus VDDD current with pwr_on and run low and the clock running |

The deck sets `noopiter` because the plain Newton start at reltol=1e-4 took about 2,700 iterations before gmin stepping. It also sets `rshunt=1e13`. Without it, the run at tt, 3.6 V and 1.32 V stopped with "timestep too small" at 4.06 us, in the gap before φ2, and with it every run completes. The shunt adds about 0.3 nA to `ipd_na`.

## Results

All figures are from the schematic.

| Corner | VDDA (V) | VDDD (V) | gap_ns | stuck | idle_moves | idd_vdda_ua | idd_vddd_ua | ipd_na |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 1.08 | 74 | 0 | 0 | 4.69 | 0.014 | 0.36 |
| tt | 3.0 | 1.32 | 73 | 0 | 0 | 4.66 | 0.017 | 0.35 |
| tt | 3.6 | 1.08 | 71 | 0 | 0 | 5.96 | 0.015 | 0.42 |
| tt | 3.6 | 1.32 | 71 | 0 | 0 | 5.89 | 0.018 | 0.41 |
| ss_cold | 3.0 | 1.08 | 82 | 0 | 0 | 4.63 | 0.013 | 0.33 |
| ss_cold | 3.0 | 1.32 | 82 | 0 | 0 | 4.59 | 0.016 | 0.31 |
| ss_cold | 3.6 | 1.08 | 79 | 0 | 0 | 5.91 | 0.014 | 0.38 |
| ss_cold | 3.6 | 1.32 | 79 | 0 | 0 | 5.83 | 0.017 | 0.36 |
| ff_hot | 3.0 | 1.08 | 67 | 0 | 0 | 4.85 | 0.016 | 16.6 |
| ff_hot | 3.0 | 1.32 | 67 | 0 | 0 | 4.82 | 0.019 | 16.6 |
| ff_hot | 3.6 | 1.08 | 64 | 0 | 0 | 6.13 | 0.016 | 20.4 |
| ff_hot | 3.6 | 1.32 | 64 | 0 | 0 | 6.07 | 0.020 | 20.4 |

At tt, 3.3 V and 1.2 V the bench prints `gap_ns` 72, `stuck` 0, `idle_moves` 0, `idd_vdda_ua` 5.28, `idd_vddd_ua` 0.016 and `ipd_na` 0.37. Both rows of the block (`drivers_levels`, at least 40 ns, and `drivers_stuck`, at most 0) are met at all twelve points. One run at tt, 3.3 V and 1.2 V takes 80 to 105 s of CPU, depending on the load of the machine, and the run at ss_cold, 3.6 V and 1.32 V took 91 s on an idle core. About 0.3 nA of each `ipd_na` is the simulator shunt. At ff_hot the rest is sg13_hv leakage from VDDA.

## Design failures met

- The first netlist had 475 devices and the bench ran for more than 2 minutes. We removed the VDDD input inverters with source-driven shifters and merged each select latch with its shifter, which brought the cell to 350 devices.
- The operating point failed at reltol=1e-4 with NaN on every node. `noopiter` fixes it, see above.
- The clock shifter stuck half-way at ss, −40 °C, 3.6 V and 1.08 V, see the level shifters.
- The first `gap_ns` read 43.5 ns where the waveforms showed 87 ns, because the linearized step is the tran step (1 ns) and not the 0.5 ns we assumed. The deck now takes the step from the time vector.

## Open items

- The RC delays came out longer than the simple 0.69 RC estimate, and the resistors were scaled once from the tt run. The smallest gap over the three corners is 64 ns, at ff_hot and 3.6 V.
- The running current is above the 4 µA budgeted for the block. About 2 µA of it charges the 300 fF phase loads, and about 0.9 µA charges the RC capacitors.
- Not run: mismatch, the sf and fs corners in the bench, and a run with run moving right at the rising clock edge.
