# Controller through the stock flow

The controller (rtl/thermo_controller.sv) goes through the stock OpenROAD flow on sg13g2 by one script, flow/run.sh. The RTL needed no change for synthesis. Yosys reads it through read_slang and maps it to 378 cells, 53 of them flip-flops (sg13g2_dfrbpq_1), so the controller stays under the 70 flip-flops of the architecture. The flow then floorplans, places, builds the clock trees, routes, fills and extracts, and times the routed layout at two corners of the kit's Liberty:

| Corner | Liberty | VDDD | Temperature |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 °C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | −40 °C |

The Liberty files are the kit's own under `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, not the copies in the flow's platform folder, which are an older revision. LEF and GDS come from the platform.

## Running it

    make logic-flow
    signoff sim signoff/ondie_thermo.toml logic_flow

The script empties build/flow/ and runs the flow's Makefile from there (`make -C build/flow --file=$FLOW_HOME/Makefile`), with WORK_HOME pointing at the same folder, so nothing is written under FLOW_HOME. It passes the flow the paths of flow/ and of the kit's Liberty as FLOW_DIR and KIT_LIB, which flow/config.mk uses. The flow's log is build/flow/flow.log, and the script prints its last lines and exits non-zero if any step fails. It then reads the figures with `python3 -m thermo.flow_report build/flow`, which stops with an error when a report is missing or has a line it cannot read (tests/test_flow_report.py).

| Figure | Meaning | Source |
|---|---|---|
| slack_ns | worst of setup and hold slack over every path group at both corners, including recovery and removal | reports/.../6_corners.rpt |
| setup_slack_ns, hold_slack_ns | the same, for setup and for hold alone | 6_corners.rpt |
| violations | detailed router DRC violations after its last iteration, plus nets that break the antenna rule, plus input_antennas | 5_route_drc.rpt and logs/.../5_2_route.json, which must agree, and 6_final.v |
| input_antennas | antenna cells on an input net (clk, comp, mode, rst_n, por_n), or on a name that an assign joins to one | results/.../6_final.v, the routed netlist |
| leakage_nw | total leakage power at the fast corner | power table of 6_finish.rpt |
| leakage_slow_nw | total leakage power at the slow corner | power table of 6_finish.rpt |
| cells, flip_flops | instances of the routed netlist other than fill, decap and antenna cells, and the flip-flops among them | 6_final.v |

The flow's own report_worst_slack does not take a corner in this OpenROAD (STA-0562), so flow/corners.tcl runs after the final report (POST_FINAL_REPORT_TCL) and writes `report_checks -scenes CORNER -format slack_only` for setup and hold at each corner into 6_corners.rpt. It is the same OpenSTA session as the final report, with the extracted parasitics and propagated clocks.

## Settings

| Variable | Value | Why |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the kit's Liberty | the flow repairs and reports both corners, not one |
| LIB_FILES | the kit's typical Liberty | synthesis |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (enum type, casts) |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | a die of 175 µm by 175 µm |
| MAKE_TRACKS | flow/tracks.tcl, 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl, layer adjustment 0.3 | shorter detailed routing on sg13g2 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 also binds the clock tree |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with a little to spare |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | fillers without decap cells |
| PLACE_PINS_ARGS | pins on the top and bottom edges only | see the failures below |
| SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT | 1, 1 | no antenna cell on the inputs, see below |

### Antenna cells and the switched rail

The controller runs from VDDC, which is off while en is low, but clk, comp, mode and rst_n can still be high then. The kit's only antenna cell, sg13g2_antennanp, holds a diode to VDD as well as one to VSS, so one of them on an input net would conduct from that input into the dead VDDC. The flow must therefore place none on the input nets.

The stock flow cannot be told to leave a net alone. Its two repair passes (after global routing and after detailed routing, global_route.tcl and detail_route.tcl under $FLOW_HOME/scripts) call `repair_antennas` on the whole block, and the command takes no list of nets. It passes over special nets only, and the signal router does not route those. So flow/config.mk turns both passes off with the flow's own variables. `check_antennas` still runs after detailed routing, and every net that breaks the antenna rule is counted in violations. With the flow's port buffers every input drives a single cell (clk the root buffer of the clock tree, the others one sg13g2_buf_1 each). A run of flow/run.sh at e32b0d7 without the two settings found no antenna violation after global or detailed routing and placed no antenna cell, with the same slack and leakage as below.

thermo/flow_report.py then reads the routed netlist and counts every antenna cell whose pin sits on an input net as input_antennas, which is added to violations. The row logic_route therefore fails if one ever appears, whatever the flow settings are.

## Constraints

flow/constraint.sdc gives clk a period of 4000 ns (250 kHz) with its high half as φ1. The clock at the controller's pin is clk after the NAND gate in power_switch, so it only runs while en is high. Each port delay is explained beside it in the file. In short, comp arrives at most 50 ns after the rising edge, sel_vbe, unit, chop and int_rst must reach switch_drivers 20 ns before the falling edge (the select latches close when `p1` falls), run and pwr_on 20 ns before the next rising edge, and the host's ports (mode, rst_n, result, drdy) get a fifth of the period. Every input is driven by sg13g2_buf_1 and every output carries 50 fF. Setup has 1 ns of clock uncertainty for jitter and hold has none.

por_n is the asynchronous reset from power_switch, which releases it just after a rising clock edge. It is an input timed against clk, so OpenSTA checks its release at every flip-flop as recovery (against the next edge of either polarity) and removal (against the edge it follows). Its input delay is 2 ns at least and 800 ns at most. That asks power_switch to release por_n no sooner than 2 ns after clk rises at the controller's pin. It falls only with en, together with the rail and the clock, so its assertion needs no timing. The SDC has no other clock.

The 5 % derate is two lines of the SDC, `set_timing_derate -late 1.05` and `set_timing_derate -early 0.95`. They apply to cell and net delays and to the clock network, so a hold check sees the launch clock 5 % early and the capture clock 5 % late. The flow writes the derate back into the SDC of every stage (checked in 1_synth.sdc to 6_final.sdc), so repair and the final timing both use it.

## Results

From `make logic-flow` at commit f54e028, on the routed layout with parasitics extracted by OpenRCX (6_final.spef).

| Figure | Value |
|---|---|
| slack_ns | 0.1858 ns |
| setup_slack_ns | 1197.98 ns |
| hold_slack_ns | 0.1858 ns |
| violations | 0 |
| input_antennas | 0 |
| leakage_nw | 201 nW |
| leakage_slow_nw | 338 nW |
| cells | 452 |
| flip_flops | 53 |

| Corner | Setup and recovery slack (ns) | Hold and removal slack (ns) |
|---|---|---|
| slow | 1197.98 (recovery at the falling-edge registers) | 0.451, removal 2.058 |
| fast | 1198.60 | 0.186 (pointer[2] back to itself), removal 2.013 (por_n at result[9]) |

Both rows are met: logic_slack (at least 0 ns) and logic_route (at most 0). The removal slack of por_n is its 2 ns input delay plus 0.01 to 0.06 ns, so a release right at the clock edge would leave almost nothing. Hold repair found nothing to do, and the 452 cells are the 378 of synthesis plus port and clock buffers. The die is 165 µm square. The detailed router went from 135 violations to 0 in four iterations.

The run took 3.4 minutes of wall time and about 4.3 minutes of CPU (user and system, two threads for OpenROAD), within the 5 minutes of the logic flow's budget. Detailed routing took 92 s of it and global routing 22 s.

### Leakage

OpenSTA takes leakage from Liberty with its default state probabilities. The controller sits on VDDC, so it leaks only while en is high. While en is low its cells are unpowered and the power-down row sees the header of power_switch instead. The kit has no Liberty at the fast process and 125 °C. Its fast Liberty is at −40 °C and 1.32 V (201 nW, about 152 nA), and its slow Liberty at 125 °C and 1.08 V (338 nW, about 313 nA).

### KLayout deck

`make drc` on the final GDS with the platform's deck (sg13g2_minimal.lydrc, a hand run, not part of the bench) found 15 items, all density rules (AFil, GFil, M1 to M5 and their fill rules, TM1, TM2). A block of 175 µm with no metal fill cannot meet them. They belong to the fill of the whole chip and are not counted in violations.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| CTS stopped with RSZ-0060 (maximum buffer count) after 114 hold buffers, hold slack still −0.75 ns | `set_clock_uncertainty 1.0` applied to hold as well as setup, so every register pair needed about 1 ns of delay | Uncertainty on setup only. Hold then needs only the derate and the margin |
| Detailed routing took 363 s of CPU and the whole run 7.5 minutes of user CPU | One Metal3 spacing error between the clk pin on the right edge and VDD stayed from the third to the 63rd iteration | Pins on the top and bottom edges only (PLACE_PINS_ARGS). Routing ends clean after four iterations |
| The first reader of the power report stopped with "no Total row" | The path reports above the power section also have lines "Corner: fast" | The power table is looked for only after the report_power heading |
| report_worst_slack -corner stopped with STA-0562 | This OpenROAD has scenes in place of corners | `report_checks -scenes` in flow/corners.tcl |

Two other floorplans were tried with the same RTL and constraints (hand runs of a copy of flow/config.mk, not committed). At 50 % utilization and a density of 0.70 the router again kept one Metal3 spacing error for many iterations, and the run took 5.4 minutes of user CPU. At 25 % and 0.50 it took 3.5 minutes, against 2.8 minutes at 35 % and 0.60. Run time is sensitive to the placement, so any change to the RTL or to the floorplan should be followed by a look at the CPU time of the run.
