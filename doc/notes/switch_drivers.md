# switch_drivers

The block turns the controller's 1.2 V signals into the 3.3 V phases, strobe and selects of the analog front end. Only the clock input stage sits on VDDD. Every other input is shifted to VDDA first, and the clock gate, the non-overlap generator, the select latches and the steering decode all run on VDDA in sg13_hv devices of minimum length. All timing comes from gate delays. There is no sg13_lv device, no rppd and no MIM in the cell, and the only capacitors are the estimated wire loads. The cell has 301 MOS devices, against 350 in the RC-timed version it replaces.

| Part | Devices |
|---|---|
| Clock input on VDDD (NAND with pwr_on, inverter) | 6 |
| Level shifters (clock, pwr_on, int_rst, trim0 to trim5) | 36 |
| Static output buffers (pwr, rst, tr and their complements) | 32 |
| Clock buffers, run latch and phase-2 enable latch | 23 |
| Non-overlap generator, 26 for each phase | 52 |
| Strobe and select write enable | 14 |
| Select latches (sel_vbe, unit0 to unit5, chop) | 72 |
| Latched select outputs and steering swap | 18 |
| Steering decode | 48 |

## Why the generator is on VDDA

A non-overlap generator on VDDD in sg13_lv devices was the first choice. We put it behind the clock's level shifter instead, for two reasons:

- An off sg13_lv device leaks about 7 nA per um at ff, 125 °C, against about 0.25 nA per um for sg13_hv. The generator, latches and decode hold over 200 devices, which in sg13_lv would take a large share of the 200 nA power-down budget.
- The gap is made after the shifters, so the rise and fall skew of a shifter running between two independent supplies cannot eat into it. Each phase waits for the driven outputs of the other phase.

The cost is a little more dynamic current, because the internal nodes swing 3.3 V.

## Level shifters

The shifters are unchanged from the RC-timed cell. Each is a cross-coupled pair with a weak, long PMOS pull-up (0.3/4 um) and a 3 um NMOS pull-down, so the pull-down wins by a wide margin even with 1.08 V on its gate against 3.6 V on the PMOS. The shifters of the static inputs and selects use a single input: the left NMOS has its gate on the input, and the right NMOS has its gate on VDDD and its source on the input pin. The kit buffer that drives the pin sinks the right side's pull-down current, so no inverter is needed on VDDD.

The clock shifter is driven from both sides by an hv NAND and inverter on VDDD. A source-driven clock shifter stuck half-way at ss, −40 °C, because our own hv gate on VDDD cannot sink the pull-down current without its output rising to about 0.3 V.

Margin is the pull-down current over the pull-up current, both at VDDA/2, with VDDA 3.6 V and VDDD 1.08 V. These figures are from a DC operating point of the devices alone (a hand run, not a committed bench), made for the RC-timed cell with the same shifter sizes.

| Pull-down | ss, −40 °C | sf, −40 °C | ss, 125 °C | tt, 27 °C |
|---|---|---|---|---|
| Gate driven (clock) | 9.9 | 10.5 | 11.7 | 13.3 |
| Source driven through sg13g2_buf_1 | 5.8 | 6.0 | 7.7 | 8.1 |
| Latching shifter write, source driven, one buffer shared by four pins | 4.5 | 4.8 | 5.9 | 6.6 |

The input pins of the source-driven shifters must be driven directly by a kit buffer cell (sg13g2_buf_1 or stronger).

Each side of a shifter falls fast through its 3 um NMOS and rises slowly through the 0.3/4 um PMOS, a few ns later. We use this on purpose. `ck` (the inverse of `clk_ls_b`) rises right after the rising clock edge and falls a few ns after the falling edge, and `ck_b` (the inverse of `clk_ls`) does the opposite. Each phase ends on the fast edge of its clock buffer and may start only after the slow one.

## Clock gate

Run is shifted and held by a latching shifter (`phi1_en`) that is written while `clk_low` is high. `clk_low` is `ck` inverted, so the latch shuts one gate after `ck` rises, right after the rising clock edge. A cross-coupled latch (`phi2_en`) takes `phi1_en` through 1 um NMOS stacks while `ck` is high, and pwr_b clears it in power-down. The φ1 request is `ck_b` low and `phi1_en` set, and the φ2 request is `ck` low and `phi2_en` set, so each enable changes only while its own request is held off by the clock. A run change therefore moves whole phases and never makes a runt.

The controller moves run just after a rising edge. At that time `ck_b` is still high, so the φ1 request is held off whichever way the latch goes. A change that reaches the latch before `clk_low` falls is taken in the same cycle and one that comes later in the next, and a latch written part way has until `ck_b` falls (about 3 ns at tt) to settle. The last phase before idle is a φ2, and the first after it is a φ1.

With pwr_on low, the NAND holds the clock low on VDDD, `ck` stays low and `ck_b` high, `phi1_en` follows run (low) and `phi2_en` is cleared, so no phase or strobe can rise.

## Non-overlap generator

Each phase has its own chain of plain gates. For φ1:

1. `p1_set` is a minimum-size NOR4 of `ck_b`, `phi1_en_b`, `p2d` and `p2d_high`, where `p2d_high` is `p2d_b` through an inverter that switches near 2.4 V. So `p1_set` rises only when φ1 is requested, `p2d` is below the NMOS threshold and `p2d_b` is nearly at VDDA.
2. Its four series PMOS of 0.3 um charge the gate of `p1_set_b`, an inverter with a 4.8 um PMOS and a 0.3 um NMOS. This slow rise and late trip are the gap. The same inverter turns `p1` off fast when `p1_set` falls.
3. `p1_set_b` drives `p1` (6/2 um), the select write enable `p1_write` and `p1_on`, which drives `p1_b`. Two more inverters drive `p1d` and `p1d_b`, so the delayed phase follows two gates after `p1`.

Every gate on the turn-on path is skewed for a slow rise and a fast fall of the phase, so a phase turns off quickly and the next one turns on late. The drivers give edges of about 1 ns (10 to 90 %) into 300 fF. The gap does not rely on the clock skew. In a scratch run with the phase requests taken from an ideal clock, the feedback alone kept 1.7 ns at ss_cold and 2.0 ns at ff_hot, both at 3.6 V.

## Strobe

`strb_set` is a NOR4 of `ck_b`, `phi1_en_b`, `p2` and `rst`, followed by two inverters that drive the 100 fF strobe load. The strobe therefore rises once `p2` is below the NMOS threshold and the φ1 request is up, which comes before `p1d` rises. It falls on the fast edge of `ck_b` at the falling clock edge, long before `p2` rises again. While int_rst is high the strobe stays low.

## Select latches and steering

Each select (sel_vbe, unit0 to unit5, chop) passes a latching shifter like the one for run, written through 3 um NMOS stacks while `p1_write` is high. `p1_write` is driven from the same node as `p1`, so the latches are open only while `p1` is high and hold through the following gap, φ2 and the next gap. One extra 0.3 um NMOS, gated by pwr_b, pulls the proper side low while pwr is low, so every latch holds the controller's reset value in power-down: sel_vbe 0, unit0 1, unit1 to unit5 0 and chop 0.

`chp` and `chp_b` are buffered latch nodes. `vbe` and `vbe_b` come from a pair of cross-coupled NOR gates on the latch nodes, so each rises only after the other has fallen. integrator1 joins `vl` to its VBE group through a `vbe` switch and the same group to VSSA through a `vbe_b` switch, both in series with `p1d`, so an overlap of the two would short `vl` to VSSA while `sel_vbe` is written in φ1. The swap is `p2d` and not `vbe`, made from the pre-driver of `p2d_b` and the latch node, so the core split swaps when `p2d` rises and swaps back when it falls, and only in ΔVBE cycles. Each steering output is a multiplexer of two transmission gates, gated by the unit latch nodes, that passes `swap_b` if the unit is set and `swap` if not (slk = unitk xor swap), followed by two inverters for `sl_b` and `sl`. The latch nodes only drive gates.

## Timing

Edge times at tt, 3.3 V and 1.2 V, in ns from `clk` crossing VDDD/2, at half of VDDA. They are from a hand run of a copy of bench/drivers.sp that also writes the waveforms, on the schematic (the rising edges at 6 and 10 us and the falling edge at 12 us).

| Rising clock edge | ns | Falling clock edge | ns |
|---|---|---|---|
| `ck` rises, `clk_low` falls | 1.8, 2.0 | `ck_b` rises | 1.2 |
| `p2` falls, `p2_b` rises | 2.6, 2.6 | `strb` falls | 1.9 |
| `p2d` falls, `p2d_b` rises | 2.9, 3.0 | `p1` falls, `p1_b` rises | 2.0, 2.1 |
| swap falls in a ΔVBE cycle | 3.1 | `p1d` falls, `p1d_b` rises | 2.3, 2.4 |
| `ck_b` falls | 5.2 | `ck` falls | 4.3 |
| `strb` rises, once int_rst is low | 6.0 | `p2` rises, `p2_b` falls | 7.0, 7.5 |
| `p1` rises, `p1_b` falls | 8.0, 8.6 | `p2d` rises, `p2d_b` falls | 7.8, 8.3 |
| `p1d` rises, `p1d_b` falls | 8.8, 9.2 | swap rises in a ΔVBE cycle | 8.3 |

The selects wait at their closed latches until `p1` rises. In the bench, sel_vbe reaches its pin 15.1 ns after `clk` crosses VDDD/2, 7 ns into φ1. It reaches `vbe` 1.1 ns later when it goes to 1, and 7.9 ns later when it goes to 0, because then the weak PMOS of the latch pulls the output side up. At ss_cold, 3.6 V and 1.08 V (a hand run of the same copy), the pin moves 6.5 ns into φ1 and the write takes 1.6 and 6.6 ns.

## Testbench

bench/drivers.sp drives every input through sg13g2_buf_1 on its own supply. Inputs that move together share a buffer (the odd and even units, and the trim bits that rise or fall), which only slows their edges. Loads are 300 fF on each phase, 100 fF on `strb`, 200 fF on `pwr` and `rst` and their complements, and 50 fF on the selects and trim outputs.

The clock rises at 2, 6, 10, 14, 18 and 22 us. Run is high from 0.8 us and drops 5 ns after the edge at 14 us, so φ1 and φ2 run four times and the φ2 that ends at 18 us is the last. int_rst is high until 9 us and again from 17 us, so the strobe runs in the cycles at 10 and 14 us only. sel_vbe moves 15 ns after the edges at 6, 10 and 14 us, which gives ΔVBE, VBE, ΔVBE and VBE cycles. The units and chop move on the edge at 10 us, and every trim bit flips at 9 us. pwr_on is high from 0.5 us to 19 us, and the clock keeps running after it.

| Figure | Meaning |
|---|---|
| `gap_ns` | smallest time, over the seven changes of phase, from the last output of the ending phase going inactive to the first output of the next phase going active (a true output above 10 % of VDDA or a complement below 90 %). The crossings are interpolated between the accepted time points. The figure is not printed if a phase edge is missing or doubled, or if an output crosses its activity threshold anywhere else. |
| `order` | edges out of order, missing or doubled, each counted once. Every phase output must cross half of VDDA and its activity threshold exactly four times each way over the run, and the strobe twice. Within 100 ns of each clock edge the order must be `p2`, `p2d`, `p1`, `p1d` at the rising edge and `p1`, `p1d`, `p2`, `p2d` at the falling edge. The strobe must rise after `p2` falls and before `p1d` rises, fall before `p2` rises, and stay low while `rst` is high. `vbe`, `chp` and each `sl` may move only while `p1` is high or pwr is going low, except that each `sl` must move exactly once within 10 ns of each `p2d` edge of the ΔVBE cycles. The latched outputs are also compared with their expected values in the middle of every phase, while idle, and in power-down before 0.5 us and after 19 us |
| `stuck` | level-shifted outputs that never reach both 10 % and 90 % of VDDA |
| `idle_moves` | `p1`, `p1d`, `p2`, `p2d` or `strb` rising above 10 % after 18.05 us |
| `idd_vdda_ua`, `idd_vddd_ua` | mean supply current over the cycle from 10 to 14 us, with the bench loads |
| `ipd_na` | VDDA plus VDDD current from 20 to 24 us, with pwr_on and run low and the clock running |

The deck sets `noopiter` because the plain Newton start at reltol=1e-4 took about 2,700 iterations before gmin stepping. It also sets `rshunt=1e13`, which kept the RC-timed cell from stopping with "timestep too small" and adds a little to `ipd_na`. The tran step is capped at 50 ns, as in the conversion bench.

## Results

All figures are from the schematic, printed by `signoff sim signoff/ondie_thermo.toml drivers --corner CORNER -j 2` for tt, ss_cold and ff_hot at the four supply points of the rows.

| Corner | VDDA (V) | VDDD (V) | gap_ns | order | stuck | idle_moves | idd_vdda_ua | idd_vddd_ua | ipd_na |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 1.08 | 4.10 | 0 | 0 | 0 | 3.28 | 0.0061 | 0.24 |
| tt | 3.0 | 1.32 | 3.96 | 0 | 0 | 0 | 3.24 | 0.0074 | 0.23 |
| tt | 3.6 | 1.08 | 3.41 | 0 | 0 | 0 | 4.09 | 0.0063 | 0.30 |
| tt | 3.6 | 1.32 | 3.28 | 0 | 0 | 0 | 3.99 | 0.0077 | 0.29 |
| ss_cold | 3.0 | 1.08 | 3.47 | 0 | 0 | 0 | 3.20 | 0.0057 | 0.22 |
| ss_cold | 3.0 | 1.32 | 3.32 | 0 | 0 | 0 | 3.15 | 0.0070 | 0.20 |
| ss_cold | 3.6 | 1.08 | 2.88 | 0 | 0 | 0 | 4.00 | 0.0059 | 0.26 |
| ss_cold | 3.6 | 1.32 | 2.75 | 0 | 0 | 0 | 3.89 | 0.0073 | 0.24 |
| ff_hot | 3.0 | 1.08 | 5.29 | 0 | 0 | 0 | 3.44 | 0.0067 | 20.3 |
| ff_hot | 3.0 | 1.32 | 5.15 | 0 | 0 | 0 | 3.40 | 0.0082 | 20.3 |
| ff_hot | 3.6 | 1.08 | 4.43 | 0 | 0 | 0 | 4.28 | 0.0070 | 25.1 |
| ff_hot | 3.6 | 1.32 | 4.30 | 0 | 0 | 0 | 4.19 | 0.0085 | 25.1 |

The three rows of the block (`drivers_levels`, at least 1 ns, `drivers_stuck` and `drivers_order`, at most 0) are met at all twelve points. The smallest gap is 2.75 ns, at ss_cold, 3.6 V and 1.32 V. At ff_hot the power-down current is sg13_hv leakage from VDDA. At tt and ss_cold it is below 0.3 nA, and part of that is the simulator shunt.

## Run time and time points

Each `signoff sim` over four supply points took 3.6 to 5.0 minutes of CPU (two sets of the same runs on a shared machine), 53 to 75 s a run on average. A copy of the signoff deck at tt, 3.0 V and 1.08 V with `rusage all` added (not committed) took 68 s of CPU for 3,464 accepted and 1,137 rejected time points, about 20 ms of CPU an accepted point, 86 % of it device evaluation.

| Window of that run | Accepted points a clock cycle |
|---|---|
| Running, 2 to 18 us (includes the trim and int_rst flips at 9 and 17 us) | 692 |
| Power-down with the clock running, 20 to 24 us | 140 |

The 50 ns step cap alone gives 80 points a cycle. In the hand run at tt, 3.3 V and 1.2 V above, each clock edge costs 210 to 260 points in its first 100 ns, and up to 390 when selects are written, or 704 a running cycle from 2 to 18 us for 77 s of CPU. The RC-timed cell in the same bench and at the same point (a hand run with its old netlist, whose order and gap checks fail) took 1,189 points a running cycle and 113 s. Each small internal node that switches in 0.1 to 0.2 ns holds the step near 10 to 20 ps while it moves, so the cost follows the number of gate transitions that do not overlap in time, not the length of the gaps.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The first netlist of the RC-timed cell had 475 devices and ran for more than 2 minutes | VDDD input inverters and separate select shifters and latches | Source-driven shifters, and each select latch merged with its shifter |
| The operating point failed at reltol=1e-4 with NaN on every node | The plain Newton start wanders on many latches | `noopiter` |
| The clock shifter stuck half-way at ss, −40 °C, 3.6 V and 1.08 V | A source-driven clock shifter, our hv gate on VDDD cannot sink its pull-down current | Clock shifter driven from both sides |
| `gap_ns` of the RC-timed cell read 43.5 ns where the waveforms showed 87 ns | The linearized step was the tran step, 1 ns | Step taken from the time vector, and now crossing times interpolated between accepted points |
| First gate-delay netlist: gap −0.28 ns at tt, p2 active before p1d_b had passed 90 % | The feedback sensed `p1d` at half swing and went through a few fast gates, which take less time than the 300 fF output needs from 50 to 90 % | Feedback into a minimum-size NOR that charges a large gate, skewed gates on the turn-on path |
| The gap passed but came from the slow side of the clock shifter. With ideal phase requests the feedback alone gave 0.52 ns at ss_cold, 3.6 V | The NOR charged only a small inverter, and only `p2d` was sensed | `p2d_b` sensed too (NOR4 with `p2d_high`), and the 4.8 um PMOS pre-driver as the NOR's load: 1.7 ns from the feedback alone |
| `order` = 2 at tt: the strobe crossed half of VDDA together with `p1d` | The NOR4 drove the 100 fF strobe itself through four series PMOS, a 3.5 ns rise | Minimum NOR4 followed by two inverters, 0.6 ns edges |
| `phi1_en` dropped to 1.4 V and recovered when run fell 5 ns after the rising edge at ss_cold, 3.6 V and 1.08 V | The run latch was written while `ck_b` was high, and `ck_b` falls only a few ns after the edge, so the write was cut half-way | Run latch written by `clk_low`, which falls one gate after `ck` rises |
| In the whole sensor, `vl` fell by 92 mV (QL at 3 % of its current) 5 ns into φ1 of each ΔVBE cycle that followed a VBE cycle (a 22-cycle hand run at tt) | `vbe` and `vbe_b` came from two inverters on the select latch, whose weak pull-up makes a 4 ns edge, so both were high for a few ns while `p1d` was high, and integrator1's VBE switches joined `vl` to VSSA | `vbe` and `vbe_b` from cross-coupled NOR gates, break before make (M298 to M301) |
| The first order count flagged every edge of every output | `mean(x)*length(x)` of a 0/1 vector is not an exact integer, and the deck compared it with `ne` | Counts compared within 0.5 |

## Open items

- The cell alone takes about 600 to 700 points a running cycle in its bench, against the roughly 150 points a cycle that the whole sensor can afford. The remaining cost is the number of separate gate transitions at each clock edge (clock input and shifter, the end of one phase, the start of the other, the strobe, and the select latches whose weak pull-ups rise over several ns), and the 50 ns step cap.
- Not run: mismatch, the sf and fs corners, a run with run moving exactly as `clk_low` falls, and the whole sensor with this cell.
