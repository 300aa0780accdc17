# ondie-thermo

ondie-thermo is a duty-cycled BJT temperature sensor IP for IHP SG13G2 transceivers. Two npn13G2 transistors give VBE and ΔVBE, and a second-order switched-capacitor charge-balancing modulator turns them into a bitstream of density μ = α·ΔVBE/(VBE + α·ΔVBE), which a sinc² decimator turns into a result D. The reading is T = A·D/OSR² + B. A pin selects fast mode (OSR 32, about 316 µs from enable to data-ready) or accurate mode (OSR 256, about 2.1 ms). The sensor is powered only while it converts. The target is ±2.0 °C after one trim at 27 °C over −40 to 125 °C.

The analog blocks run from VDDA (3.0 to 3.6 V) on sg13_hv devices, the controller from VDDD (1.08 to 1.32 V) in sg13g2_stdcell, and the bench supplies a 250 kHz clock with one modulator sample a cycle.

```
  clk, en, mode ──► controller ──► switch_drivers ──► φ1, φ2, strobe, selects (VDDA level)
                      ▲    │ result[16:0], drdy                 │
                      │    ▼                                     ▼
  ptat_bias ──Iu──► bjt_core ──VBE, ΔVBE──► integrator1 ──► integrator2 ──► comparator
   (chopped)         (6 units, trim DAC)     (FD, SC CMFB)    (CIFF sum)       │ comp
                                                                                └──► controller
```

The chopped PTAT bias is what sets this design apart. Its npn13G2 pair is biased alternately 1:10 and 10:1 in the current domain, and the folded-cascode mirror of its amplifier swaps its output branches in step, so the amplifier offset and the pair mismatch cancel in the two-phase mean.

## Results

The table is `spec/table.md` of one `.ci/run` on a clean clone of commit f073d82, with an empty HOME, which ended SIGNOFF OPEN in 17 minutes. Every figure is from the schematics with estimated wire loads, since no block is drawn yet. Nothing in it comes from the real-number model, which was not built at that commit (doc/notes/model.md has its figures). The last six rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Accurate mode (OSR 256) error after one trim at 27 C, -40 to 125 C, 3.0 to 3.6 V (model) | at least -2, at most 2 |  | C |  |  |  | not measured |
| Accurate mode error after trim, stretch target (model) | at least -1, at most 1 |  | C |  |  |  | not measured (stretch) |
| Bias start-up from enable until the two-phase average current is within 1% of final | at most 50 | 18.71 | us | ff_hot | 17.19 | 18.71 | met on the schematic |
| Residual offset of the chopped bias, averaged over both phases, before trim, 3 sigma | at least -100, at most 100 | -37.464 | uV | tt, 3sigma of 30 samples | -37.464 | 29.946 | met on the schematic |
| Phase margin of the bias feedback loop, worst chopping phase | at least 45 | 79.902 | deg | ss_cold | 79.902 | 80.141 | met on the schematic |
| First-integrator OTA differential phase margin with its real loads | at least 55 | 92.164 | deg | ff_hot | 92.164 | 92.681 | met on the schematic |
| First-integrator common-mode feedback loop phase margin | at least 45 | 94.1 | deg | ff_hot | 94.1 | 95.116 | met on the schematic |
| Second-integrator OTA phase margin with its real loads | at least 45 | 86.529 | deg | ff_hot | 86.529 | 86.809 | met on the schematic |
| Fast mode (OSR 32), from enable to data-ready | at most 400 |  | us |  |  |  | not measured |
| Fast-mode reading minus die temperature at 27 C, nominal trim code (transistors) | at least -2.5, at most 2.5 |  | C |  |  |  | not measured |
| Fast-mode reading minus die temperature, with the trim code found at 27 C for that process (transistors) | at least -3.5, at most 3.5 |  | C |  |  |  | not measured |
| Model fast-mode reading minus the transistors' reading, same corner, temperature and trim code | at least -1.5, at most 1.5 |  | C |  |  |  | not measured |
| Analog supply current during conversion, typical, 3.3 V | at most 80 |  | uA |  |  |  | not measured |
| Largest npn13G2 collector-emitter voltage over wake-up, conversion and power-down, fast corner, 3.6 V | at most 1.5 |  | V |  |  |  | not measured |
| Power-down current, fast corner, 125 C, 3.6 V | at most 200 | 29.284 | nA | ff_hot | 29.284 | 29.284 | met on the schematic |
| Power-down current, stretch target | at most 50 | 29.284 | nA | ff_hot | 29.284 | 29.284 | met on the schematic (stretch) |
| Self-checking controller bench and Icarus reset test: failures and unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup and hold slack at the slow and fast library corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller routing and DRC violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Every level shifter toggles and the phases keep a non-overlap gap of at least 1 ns, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at least 1 | 2.7492 | ns | ss_cold vdd=3.6 vddd=1.32 | 2.7492 | 5.2925 | met on the schematic |
| Level-shifted outputs of the switch drivers that fail to toggle, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at most 0 | 0 |  | tt vdd=3.0 vddd=1.08 | 0 | 0 | met on the schematic |
| Phase, strobe and select edges out of order, missing or doubled, and latched selects off their expected or power-down values, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at most 0 | 0 |  | tt vdd=3.0 vddd=1.08 | 0 | 0 | met on the schematic |
| Wrong comparator decisions over 31 strobes of 2 us at plus and minus 1 mV and 100 mV in every order, common mode 1.2 V, the sum reset 3 ns after the strobe rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Smallest instantaneous current of QL over six modulator cycles as a share of its settled value | at least 0.1 | 0.29486 |  | ss_cold | 0.29486 | 0.62629 | met on the schematic |
| Smallest instantaneous current of QR over six modulator cycles as a share of its settled value | at least 0.1 | 0.83522 |  | ss_cold | 0.83522 | 0.84144 | met on the schematic |

The whole-sensor conversion still does not finish. The switch drivers now run on gate delays with gaps of a few ns, and the core is held steady against integrator1 (the rows core_current_share_ql and core_current_share_qr hold the smallest npn13G2 current at 10 % of its settled value or more). In that CI run it stopped at a rising clock edge at every corner (126 µs at ss_cold and ff_hot, 138 µs at tt), where a time step of one unit in the last place was followed by NaN in the self-heating node of QR. A behavioural bench clock with no breakpoints was tried and stopped every corner earlier, at the first falling clock edge after power-up, while QR still carries almost no current, so the bench keeps the pulse clock.

## Use

One fast conversion at the typical corner, printing the result, the reading and its error (it stops at a clock edge near 130 µs for now, as said above):

    make conversion

The tests (pytest, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`make logic-flow` runs the controller through the stock OpenROAD flow at the slow and fast corners and prints its slack, routing violations and leakage (doc/notes/flow.md).

`make sweep` runs the real-number model over temperature, supply and 30 mismatch draws and writes doc/sweep.md.

The datasheet is doc/datasheet.md. Its curves are drawn by doc/curves.py from the run folders of `signoff sim`, and each picture names the command that made it. xschem/ondie_thermo_tb.sch places the top's symbol with its co-simulated controller and sources, and `make netlists` netlists it into build/xschem/ondie_thermo_tb.spice.

`make coefficients` refits T = A·μ + B to the bias and core at typical and rewrites `thermo/coefficients.toml`.

`make crossings` runs the block benches at the process, supply and passive crossings that the locked corners leave out (two runs at a time, about 45 minutes) and rewrites `doc/crossings.md`. Four of its rows fail for now, see `doc/notes/crossings.md`.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim model, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with pytest and matplotlib (for the datasheet's curves), and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, the symbols of the top and of the co-simulated controller, and the top's testbench |
| spice/ | hand SPICE above the leaves (sensor_frontend, ondie_thermo) |
| bench/ | ngspice decks and the conversion bench |
| rtl/, tb/ | controller, its d_cosim wrapper, and its self-checking testbench |
| flow/ | OpenROAD flow configuration, SDC and run script of the controller |
| model/ | real-number SystemVerilog model of the front end, run with the controller in Icarus |
| thermo/ | reading, error and trim tools, the fit of A and B, the model bench pieces and the reader of the flow's reports |
| tests/ | pytest, and the planted faults of the sign-off under tests/faults |
| signoff/ | configuration, locked limits, open items |
| doc/ | datasheet and its curves, block interfaces, design review, design notes and failure notes |
