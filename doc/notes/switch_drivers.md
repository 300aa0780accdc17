# switch_drivers

The block turns the controller's 1.2 V signals into the 3.3 V phases, strobe and selects of the analog front end. Only the clock input stage sits on VDDD. Every other input is shifted to VDDA first, and the clock gate, the non-overlap generator, the select latches and the steering decode all run on VDDA in sg13_hv devices of minimum length. All timing comes from gate delays. There is no sg13_lv device, no rppd and no MIM in the cell, and the only capacitors are the estimated wire loads. The cell has 320 MOS devices, against 350 in the RC-timed version it replaces. While the input `iso` is low, the controller's outputs are ignored and every output of the cell holds its power-down value, and the cell powers up in that state on VDDA alone.

| Part | Devices |
|---|---|
| Clock input on VDDD (NAND3 with pwr_on and iso, inverter) | 8 |
| `iso_b` inverter on VDDD | 2 |
| Level shifters (clock, pwr_on, int_rst, trim0 to trim5) | 36 |
| Isolation devices in the pwr_on and int_rst shifters | 3 |
| Half latches (clock, pwr_on, int_rst, trim0 to trim5) | 9 |
| Static output buffers (pwr, rst, tr and their complements) | 32 |
| Clock buffers, run latch and phase-2 enable latch | 26 |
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

The pwr_on and int_rst shifters take `iso` on the gate of their right NMOS instead of VDDD (see Isolation). The clock shifter is driven from both sides by an hv NAND and inverter on VDDD. A source-driven clock shifter stuck half-way at ss, −40 °C, because our own hv gate on VDDD cannot sink the pull-down current without its output rising to about 0.3 V.

Margin is the pull-down current over the pull-up current, both at VDDA/2, with VDDA 3.6 V and VDDD 1.08 V. These figures are from a DC operating point of the devices alone (a hand run, not a committed bench), made for the RC-timed cell with the same shifter sizes.

| Pull-down | ss, −40 °C | sf, −40 °C | ss, 125 °C | tt, 27 °C |
|---|---|---|---|---|
| Gate driven (clock) | 9.9 | 10.5 | 11.7 | 13.3 |
| Source driven through sg13g2_buf_1 | 5.8 | 6.0 | 7.7 | 8.1 |
| Latching shifter write, source driven, one buffer shared by four pins | 4.5 | 4.8 | 5.9 | 6.6 |

The input pins of the source-driven shifters must be driven directly by a kit buffer cell (sg13g2_buf_1 or stronger).

Each side of a shifter falls fast through its 3 um NMOS and rises slowly through the 0.3/4 um PMOS, a few ns later. We use this on purpose. `ck` (the inverse of `clk_ls_b`) rises right after the rising clock edge and falls a few ns after the falling edge, and `ck_b` (the inverse of `clk_ls`) does the opposite. Each phase ends on the fast edge of its clock buffer and may start only after the slow one.

## Clock gate

Run is shifted and held by a latching shifter (`phi1_en`) that is written while `clk_low` is high. While pwr is high, `clk_low` is `ck` inverted, so the latch shuts one gate after `ck` rises, right after the rising clock edge. A cross-coupled latch (`phi2_en`) takes `phi1_en` through 1 um NMOS stacks while `ck` is high, and pwr_b clears it in power-down. The φ1 request is `ck_b` low and `phi1_en` set, and the φ2 request is `ck` low and `phi2_en` set, so each enable changes only while its own request is held off by the clock. A run change therefore moves whole phases and never makes a runt.

The controller moves run just after a rising edge. At that time `ck_b` is still high, so the φ1 request is held off whichever way the latch goes. A change that reaches the latch before `clk_low` falls is taken in the same cycle and one that comes later in the next, and a latch written part way has until `ck_b` falls (about 3 ns at tt) to settle. The last phase before idle is a φ2, and the first after it is a φ1.

With pwr_on low, the NAND holds the clock low on VDDD, `ck` stays low and `ck_b` high, and pwr_b clears both `phi1_en` and `phi2_en`, so no phase or strobe can rise. `clk_low` is a NOR of `ck` and pwr_b, so the run latch also stays shut while pwr is low and run is not read. This also keeps the latch shut at power-up. The controller raises run and pwr_on together, and pwr_on also releases the clock gate, so before, `ck` could rise just as run reached the open latch. Now pwr_b falls through the slow side of the pwr_on shifter, after `ck` has risen through the fast side of the clock shifter, and the latch first opens at the next falling clock edge. No bench moves run and pwr_on together yet.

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

## Isolation

The controller runs from VDDC, which is pulled to VSSD while en is low, so its outputs then sit near 0 V or float, and they ramp with VDDC at power-up. power_switch holds `iso` (VDDD level) low during that time and through the controller's power-on reset. While `iso` is low, switch_drivers ignores run, pwr_on, int_rst and the selects, and every output holds its power-down value whatever the pins do.

| Input | Held at | How |
|---|---|---|
| pwr_on | pwr low, pwr_b high | The gate-driven pull-down (M12) is in series with a 6 um NMOS gated by `iso` (M306), the source-driven side (M14) has `iso` on its gate, and a 1 um NMOS gated by `iso_b` (M307) pulls `pwr_on_ls` low against the 0.3/4 um PMOS |
| int_rst | rst high | M18 has `iso` on its gate, and M309 (gated by `iso_b`) pulls `int_rst_ls_b` low. The gate-driven side can only pull towards reset, so it needs no series device |
| run | `phi1_en` low | pwr_b clears and shuts the run latch (M311 to M313, see Clock gate) |
| sel_vbe, unit0 to unit5, chop | 0, 1, 0, 0 | The latches are written only while `p1` is high, and pwr_b clears them, as before |
| clk | `ck` low, `ck_b` high | The clock gate on VDDD is a NAND3 of clk, pwr_on and `iso` (M302, M303), so no shifter or clock buffer toggles |

The isolation sits inside the shifters, so a pin is only ever read. No isolation device connects a pin to a rail, because the pin's driver is an unpowered cell whose n-well is VDDC, and a path from VDDD would forward-bias its drain diode into VDDC. `iso_b` comes from an hv inverter on VDDD that drives only the gates of M307 and M309. The series device is twice as wide as M12, so by width the stack keeps about two thirds of the old drive, which is still more than the source-driven side has. M307 and M309 hold nodes that are already low once the shifters have settled, so the isolation draws no static current in either state of `iso`. When `iso` rises, the controller's outputs are at their reset values, so nothing moves.

## Power-up on VDDA alone

With VDDA up and VDDD absent, every input and `iso_b` sit at 0 V, so no shifter pull-down conducts, and a cross-coupled PMOS pair would keep whatever state it took while VDDA ramped. A pwr_on shifter that came up high would turn on the whole analog front end with no controller. So each shifter has a 0.3 um NMOS from one node to VSSA, gated by the other node (a half latch): M308 on `pwr_on_ls`, M310 on `int_rst_ls_b`, M314 on `clk_ls` and M315 to M320 on `trim0_ls` to `trim5_ls`. As VDDA rises, both PMOS pull their nodes up, and the half latch turns on as soon as the other node passes its threshold and holds its own node low. The shifters therefore come up with pwr low, rst high, the clock low and trim code 0, and pwr_b clears `phi1_en`, `phi2_en` and the select latches. In normal operation the half latch is off whenever its own node is high, so it draws no static current. It only opposes the weak PMOS for the short time the other side takes to fall through its 3 um NMOS.

The half latches on the clock and trim shifters also remove a static current. Without them, one node of each PMOS pair rested near 2.1 V, where the leakage of its 3 um pull-down balanced the off 0.3/4 um PMOS, and the inverters behind the seven shifters drew 69 uA from VDDA at tt.

Note that the wrong state is held by leakage alone. A shifter that started in it (which no power-up run has shown) would stay there until VDDD comes up and `iso_b` resets it.

## Timing

Edge times at tt, 3.3 V and 1.2 V, in ns from `clk` crossing VDDD/2, at half of VDDA. They are from a hand run of a copy of bench/drivers.sp that also writes the waveforms, on the schematic (the rising edges at 6 and 10 us and the falling edge at 12 us). That run was made before the isolation was added. The clock gate is now a NAND3 and the clock shifter has a half latch, which moves these times slightly (not run again); the gaps below are from the cell as it is.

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

bench/drivers.sp drives every input through sg13g2_buf_1. The controller's outputs come from buffers on their own supply VDDC, as they will in the sensor, and clk and the trim bits from buffers on a VDDD of their own. Inputs that move together share a buffer (unit1, unit3 and unit5, unit2 and unit4, and the trim bits that rise or fall), which only slows their edges. `iso` comes from a source through 1 kOhm with 5 ns edges. Loads are 300 fF on each phase, 100 fF on `strb`, 200 fF on `pwr` and `rst` and their complements, and 50 fF on the selects and trim outputs.

The clock rises at 2, 6, 10, 14, 18 and 22 us. Run is high from 0.8 us and drops 5 ns after the edge at 14 us, so φ1 and φ2 run four times and the φ2 that ends at 18 us is the last. int_rst is high until 9 us, so the strobe runs in the cycles at 10 and 14 us only. sel_vbe moves 15 ns after the edges at 6, 10 and 14 us, which gives ΔVBE, VBE, ΔVBE and VBE cycles. The units and chop move on the edge at 10 us, and every trim bit flips at 9 us. pwr_on is high from 0.5 us to 19 us, which is the controller's own power-down, and the clock keeps running after it.

The isolation is tested after that, with the clock still running:

| Time (us) | Event |
|---|---|
| 19.5 | pwr_on rises again, with run low and int_rst low |
| 20.3 | `iso` falls, so the isolation itself takes pwr low and rst high |
| 20.5 | run, unit2 and unit4 rise, so every controller output is the opposite of its reset value (window b, to 24.5 us) |
| 24.5 | VDDC falls to 0 V in 100 ns and the inputs float from the unpowered buffers (window a, to 40 us) |

With M307 and M309 taken out of the netlist (a hand run at tt, 3.0 V and 1.08 V, not committed), `isolation` read 10: pwr, pwr_b, rst, rst_b and `phi1_en` in both windows.

| Figure | Meaning |
|---|---|
| `gap_ns` | smallest time, over the seven changes of phase, from the last output of the ending phase going inactive to the first output of the next phase going active (a true output above 10 % of VDDA or a complement below 90 %). The crossings are interpolated between the accepted time points. The figure is not printed if a phase edge is missing or doubled, or if an output crosses its activity threshold anywhere else. |
| `order` | edges out of order, missing or doubled, each counted once. Every phase output must cross half of VDDA and its activity threshold exactly four times each way over the run, and the strobe twice. Within 100 ns of each clock edge the order must be `p2`, `p2d`, `p1`, `p1d` at the rising edge and `p1`, `p1d`, `p2`, `p2d` at the falling edge. The strobe must rise after `p2` falls and before `p1d` rises, fall before `p2` rises, and stay low while `rst` is high. `vbe`, `chp` and each `sl` may move only while `p1` is high or pwr is going low, except that each `sl` must move exactly once within 10 ns of each `p2d` edge of the ΔVBE cycles. The latched outputs are also compared with their expected values in the middle of every phase, while idle, and in power-down before 0.5 us and after 19 us |
| `stuck` | level-shifted outputs that never reach both 10 % and 90 % of VDDA |
| `idle_moves` | `p1`, `p1d`, `p2`, `p2d` or `strb` rising above 10 % after 18.05 us |
| `idd_vdda_ua`, `idd_vddd_ua` | mean supply current over the cycle from 10 to 14 us, with the bench loads |
| `isolation` | outputs off their power-down value in window b (from 20.4 us) and in window a (from 24.7 us), each counted once a window: pwr, rst, every phase and complement, `strb`, `vbe`, `chp`, each `sl` and their complements (below 10 % or above 90 % of VDDA as expected), and the run latch `phi1_en` |
| `ipd_na` | VDDA plus VDDD current from 32 to 40 us, with `iso` low, VDDC at 0 V and the clock running, the state of the cell while en is low |

The floating inputs relax towards 0 V for several microseconds after VDDC falls, and the source-driven shifters, whose gates are on VDDD, draw a decaying displacement current through their channels meanwhile (1.0 nA at tt over 1 to 5 us after VDDC fell and 0.03 nA 35 to 39 us after, in a hand run of the cell isolated from the start, before the half latches were added, not committed). That is why `ipd_na` is taken late.

bench/drivers_sequence.sp powers the cell up on VDDA alone. VDDA ramps from 1 to 3 us while VDDD, VDDC and `iso` stay at 0 V, and VDDD comes up only at 10 us. The deck loads the outputs as drivers.sp does.

| Figure | Meaning |
|---|---|
| `sequence` | pwr, rst and the run latch off their reset values from 3.5 to 10 us, each counted once. pwr counts if `pwr_on_ls` or `pwr` is above 10 % of VDDA, rst if `int_rst_ls` or `rst` is below 90 %, and the run latch if `phi1_en` is above 10 % |
| `seq_idd_na` | VDDA plus VDDD current from 3.5 to 10 us |

The deck sets `noopiter` because the plain Newton start at reltol=1e-4 took about 2,700 iterations before gmin stepping. It also sets `rshunt=1e13`, which kept the RC-timed cell from stopping with "timestep too small" and adds a little to `ipd_na`. The tran step is capped at 50 ns, as in the conversion bench.

## Results

All figures are from the schematic at commit cdf224f, printed by `signoff sim signoff/ondie_thermo.toml drivers --corner CORNER -j 2` (ss_cold with `-j 1`) at the four supply points of the rows.

| Corner | VDDA (V) | VDDD (V) | gap_ns | order | stuck | idle_moves | isolation | idd_vdda_ua | idd_vddd_ua | ipd_na |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 1.08 | 4.07 | 0 | 0 | 0 | 0 | 3.28 | 0.0063 | 0.40 |
| tt | 3.0 | 1.32 | 4.14 | 0 | 0 | 0 | 0 | 3.25 | 0.0078 | 0.40 |
| tt | 3.6 | 1.08 | 3.30 | 0 | 0 | 0 | 0 | 4.07 | 0.0066 | 0.47 |
| tt | 3.6 | 1.32 | 3.36 | 0 | 0 | 0 | 0 | 4.00 | 0.0080 | 0.47 |
| ss_cold | 3.0 | 1.08 | 3.38 | 0 | 0 | 0 | 0 | 3.19 | 0.0059 | 0.32 |
| ss_cold | 3.0 | 1.32 | 3.46 | 0 | 0 | 0 | 0 | 3.16 | 0.0073 | 0.32 |
| ss_cold | 3.6 | 1.08 | 2.76 | 0 | 0 | 0 | 0 | 3.97 | 0.0062 | 0.36 |
| ss_cold | 3.6 | 1.32 | 2.77 | 0 | 0 | 0 | 0 | 3.89 | 0.0076 | 0.36 |
| ff_hot | 3.0 | 1.08 | 5.37 | 0 | 0 | 0 | 0 | 3.44 | 0.0072 | 18.7 |
| ff_hot | 3.0 | 1.32 | 5.40 | 0 | 0 | 0 | 0 | 3.42 | 0.0087 | 18.7 |
| ff_hot | 3.6 | 1.08 | 4.37 | 0 | 0 | 0 | 0 | 4.27 | 0.0075 | 23.0 |
| ff_hot | 3.6 | 1.32 | 4.46 | 0 | 0 | 0 | 0 | 4.21 | 0.0090 | 23.0 |

The rows of the block (`drivers_levels`, at least 1 ns, `drivers_stuck`, `drivers_order` and `drivers_isolation`, at most 0) are met at all twelve points. The smallest gap is 2.76 ns, at ss_cold, 3.6 V and 1.08 V. At ff_hot the power-down current is sg13_hv leakage from VDDA, 0.19 nA of it from VDDD. With `iso` low and VDDC off it is 23.0 nA at 3.6 V, against 25.1 nA that the cell drew before the isolation with pwr_on low and the controller's buffers powered, so the isolation adds no leakage of its own. At tt and ss_cold it is below 0.5 nA, and part of that is the simulator shunt.

The power-up runs are from `signoff sim signoff/ondie_thermo.toml drivers_sequence --corner CORNER` at the same commit, at each corner's own VDDA.

| Corner | VDDA (V) | sequence | seq_idd_na |
|---|---|---|---|
| tt | 3.3 | 0 | 0.54 |
| ss_cold | 3.0 | 0 | 0.45 |
| ff_hot | 3.6 | 0 | 23.4 |

Hand runs of a copy of drivers_sequence.sp at 3.6 V, with VDDA ramps of 0.1, 2 and 20 us and VDDD held at 0 V to the end (not committed), found pwr, rst, `phi1_en`, `phi2_en`, `clk_ls`, the phases and the strobe at their reset values at tt, 27 °C, ss, −40 °C and ff, 125 °C, every low node below 2 mV after the ramp. With M308 and M310 taken out, the committed deck at ff_hot read `sequence` = 2 (pwr on and rst off), and with M314 to M320 taken out it drew 148 uA.

## Run time and time points

Each `signoff sim` of drivers over four supply points took 5.9 to 6.6 minutes of CPU, 88 to 100 s a run, on a shared machine. A copy of the signoff deck at tt, 3.0 V and 1.08 V with `rusage all` added (not committed) took 90 s of CPU for 4,337 accepted and 1,340 rejected time points, against 68 s and 3,464 points before the isolation windows were added. The extra 16 us cost about 870 points, mostly the 50 ns step cap and the clock edges that still reach the clock gate.

| Window of that run | Accepted points |
|---|---|
| Running, 2 to 18 us (includes the trim and int_rst flips at 9 us) | 2,706 |
| pwr_on low and high again, 18 to 20.3 us | 570 |
| Window b, 20.3 to 24.5 us | 296 |
| Window a, 24.5 to 40 us | 553 |

The 50 ns step cap alone gives 80 points a cycle. In the hand run at tt, 3.3 V and 1.2 V above, each clock edge costs 210 to 260 points in its first 100 ns, and up to 390 when selects are written, or 704 a running cycle from 2 to 18 us for 77 s of CPU. The RC-timed cell in the same bench and at the same point (a hand run with its old netlist, whose order and gap checks fail) took 1,189 points a running cycle and 113 s. Each small internal node that switches in 0.1 to 0.2 ns holds the step near 10 to 20 ps while it moves, so the cost follows the number of gate transitions that do not overlap in time, not the length of the gaps. drivers_sequence takes about 10 s a corner.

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

| The power-up deck drew 69 uA from VDDA at tt with VDDD absent | One node of the clock and trim shifters rested near 2.1 V, set by leakage, and the inverters behind them conducted | Half latches M314 to M320 |
| `ipd_na` read 1.3 nA at tt in the first isolated window, 1.0 nA of it from VDDD | The inputs float after VDDC falls and relax for several us, and the gates on VDDD of the source-driven shifters see them through their channels | Window a runs to 40 us and the current is taken from 32 us |

## Open items

- The cell alone takes about 600 to 700 points a running cycle in its bench, against the roughly 150 points a cycle that the whole sensor can afford. The remaining cost is the number of separate gate transitions at each clock edge (clock input and shifter, the end of one phase, the start of the other, the strobe, and the select latches whose weak pull-ups rise over several ns), and the 50 ns step cap.
- Not run: mismatch, the sf and fs corners, a run with run moving exactly as `clk_low` falls, and the whole sensor with this cell.
- Not run for the isolation: `iso` falling in the middle of a phase, `iso` from the power_switch cell itself rather than a source, a power-up with VDDD before VDDA, and a start of the power-up deck from the wrong shifter states.
