# ondie-thermo

ondie-thermo is a duty-cycled BJT temperature sensor IP for IHP SG13G2 transceivers. Two npn13G2 transistors give VBE and ΔVBE, and a second-order switched-capacitor charge-balancing modulator turns them into a bitstream of density μ = α·ΔVBE/(VBE + α·ΔVBE), which a sinc² decimator turns into a result D. The reading is T = A·D/OSR² + B. A pin selects fast mode (OSR 32, about 312 µs from enable to data-ready) or accurate mode (OSR 256, about 2.1 ms). The whole IP, controller included, is powered only while en is high, so between readings it draws leakage alone. The target is ±2.0 °C after one trim at 27 °C over −40 to 125 °C.

The analog blocks run from VDDA (3.0 to 3.6 V) on sg13_hv devices. The controller is sg13g2_stdcell logic on VDDC, which power_switch takes from VDDD (1.08 to 1.32 V) while en is high. The bench supplies a 250 kHz clock with one modulator sample a cycle.

```
  en, clk ──► power_switch ──► VDDC, clkc, por_n, iso
  rst_n, mode ──► controller ──► switch_drivers ──► φ1, φ2, strobe, selects (VDDA level)
                      ▲    │ result[16:0], drdy                 │
                      │    ▼                                     ▼
  ptat_bias ──Iu──► bjt_core ──VBE, ΔVBE──► integrator1 ──► integrator2 ──► comparator
   (chopped)         (6 units, trim DAC)     (FD, SC CMFB)    (CIFF sum)       │ comp
                                                                                └──► controller
```

The chopped PTAT bias is what sets this design apart. Its npn13G2 pair is biased alternately 1:10 and 10:1 in the current domain, and the folded-cascode mirror of its amplifier swaps its output branches in step, so the amplifier offset and the pair mismatch cancel in the two-phase mean.

## Results

The table is `spec/table.md` of one `.ci/run` on a clean clone of commit f940530, with an empty HOME, which took 82 minutes. Both configurations ended SIGNOFF PASS: bias_core (DRC clean, LVS match, its offset row met on the extracted core, its layout fault caught) and ondie_thermo (every row met, its three planted faults caught). "Met on the schematic" marks every row that simulates a schematic block: bias_core is its extracted layout in every bench, and the other blocks are schematics with estimated wire loads. The accurate-mode rows come from the real-number model, parameterised from transistor runs at the same corner. The power-down rows count the whole IP, with the controller's gate-level netlist on the kit's standard-cell transistors. What stays open is listed in `signoff/pending`, and CI prints it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Accurate mode (OSR 256) error after one trim at 27 C, -40 to 125 C, 3.0 to 3.6 V (model) | at least -2, at most 2 | 0.3057 | C | ff_hot | -0.2621 | 0.3057 | met on the schematic |
| Accurate mode error after trim, stretch target (model) | at least -1, at most 1 | 0.3057 | C | ff_hot | -0.2621 | 0.3057 | met on the schematic (stretch) |
| Bias start-up from enable until the two-phase average current is within 1% of final | at most 50 | 17.56 | us | ff_hot | 17.2 | 17.56 | met on the schematic |
| Residual offset of the chopped bias, averaged over both phases, before trim, 3 sigma | at least -100, at most 100 | -22.645 | uV | tt, 3sigma of 30 samples | -22.645 | 21.046 | met on the schematic |
| Phase margin of the bias feedback loop, worst chopping phase | at least 45 | 78.498 | deg | ff_hot | 78.498 | 79.047 | met on the schematic |
| First-integrator OTA differential phase margin with its real loads | at least 55 | 97.996 | deg | ss_cold | 97.996 | 99.332 | met on the schematic |
| First-integrator common-mode feedback loop phase margin | at least 45 | 97.394 | deg | ff_hot | 97.394 | 98.054 | met on the schematic |
| Second-integrator OTA phase margin with its real loads | at least 45 | 86.367 | deg | ff_hot | 86.367 | 86.792 | met on the schematic |
| Fast mode (OSR 32), from enable to data-ready | at most 400 | 312 | us | ss_cold | 312 | 312 | met on the schematic |
| Fast-mode reading minus die temperature at 27 C, nominal trim code (transistors) | at least -2.5, at most 2.5 | -0.6526 | C | tt | -0.6526 | -0.6526 | met on the schematic |
| Fast-mode reading minus die temperature, with the trim code found at 27 C for that process (transistors) | at least -3.5, at most 3.5 | 0.7345 | C | ff_hot | -0.6526 | 0.7345 | met on the schematic |
| Model fast-mode reading minus the transistors' reading, same corner, temperature and trim code | at least -1.5, at most 1.5 | -1.4834 | C | ff_hot | -1.4834 | 0.7417 | met on the schematic |
| Analog supply current during conversion, typical, 3.3 V | at most 80 | 54.976 | uA | tt | 54.976 | 54.976 | met on the schematic |
| Largest npn13G2 collector-emitter voltage over wake-up, conversion and power-down, fast corner, 3.6 V | at most 1.5 | 0.6294 | V | ff_hot | 0.6294 | 0.6294 | met on the schematic |
| Power-down current of the whole IP (analog macro and controller, all of VDDA and VDDD, the controller on the kit's standard-cell transistors), en low, clock running, fast corner, 125 C, 3.6 V | at most 200 | 36.443 | nA | ff_hot | 36.443 | 36.443 | met on the schematic |
| Power-down current of the whole IP, stretch target | at most 50 | 36.443 | nA | ff_hot | 36.443 | 36.443 | met on the schematic (stretch) |
| Self-checking controller bench and Icarus reset test: failures and unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup and hold slack at the slow and fast library corners, 5% derate | at least 0 | 0.1858 | ns | tt | 0.1858 | 0.1858 | met |
| Controller routing and DRC violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Bias start-up from enable until the two-phase average current is within 1% of final, the design's own target | at most 30 | 17.56 | us | ff_hot | 17.2 | 17.56 | met on the schematic |
| Largest distance of the bias current from its settled value at the first phi1 sampling edge after a chop toggle, in percent of the step the toggle makes, pair mismatched 5:4 | at most 1 | 0.5089 | % | ss_cold | 0.47267 | 0.5089 | met on the schematic |
| bjt_core dVBE averaged over one DEM rotation minus the same QL and QR at the ideal 1:5, 3 sigma about the mean, a third of the spread budget (doc/notes/bjt_core.md) | at least -80, at most 80 | -1.9548 | uV | tt, 3sigma of 30 samples | -1.9548 | -0.031869 | met on the schematic |
| Integrator1 residual offset after unity-gain sampling, referred to the OTA input, for the real-number model; no limit of its own (doc/notes/integrator1.md) | no limit | -0.073249 | mV | tt, 3sigma of 30 samples | -0.073249 | 0.053073 | measured on the schematic (stretch) |
| Every level shifter toggles and the phases keep a non-overlap gap of at least 1 ns, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at least 1 | 2.7613 | ns | ss_cold vdd=3.6 vddd=1.08 | 2.7613 | 5.3981 | met on the schematic |
| Level-shifted outputs of the switch drivers that fail to toggle, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at most 0 | 0 |  | tt vdd=3.0 vddd=1.08 | 0 | 0 | met on the schematic |
| Phase, strobe and select edges out of order, missing or doubled, and latched selects off their expected or power-down values, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at most 0 | 0 |  | tt vdd=3.0 vddd=1.08 | 0 | 0 | met on the schematic |
| Switch-driver outputs and run latch off their power-down values, or phases and strobe moving, while iso is low with the controller's outputs at the opposite of every reset value and with them unpowered, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at most 0 | 0 |  | tt vdd=3.0 vddd=1.08 | 0 | 0 | met on the schematic |
| pwr, rst and the run latch off their reset values with VDDA up and VDDD absent | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong comparator decisions over 31 strobes of 2 us at plus and minus 1 mV and 100 mV in every order, common mode 1.2 V, the sum reset 3 ns after the strobe rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator input offset, 3 sigma about the mean, below the 58 mV that may cost one count in fast mode (doc/notes/comparator.md) | at least -58, at most 58 | -11.878 | mV | tt, 3sigma of 30 samples | -11.878 | 10.69 | met on the schematic |
| Largest dip of VDDC below VDDD over the running cycles after por_n, controller on transistors | at most 5 | 4.539 | % | ff_hot | 1.168 | 4.539 | met on the schematic |
| Controller outputs at the switch drivers' inputs off their reset value from 50 ns after VDDC is within 10 % of VDDD until por_n rises, and switch-driver outputs off their power-down value from en until por_n rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| From en rising to por_n rising, two clock cycles | at most 8 | 2.713 | us | ss_cold | 2.705 | 2.713 | met on the schematic |
| Smallest instantaneous current of QL over six modulator cycles as a share of its settled value | at least 0.1 | 0.29508 |  | ss_cold | 0.29508 | 0.62686 | met on the schematic |
| Smallest instantaneous current of QR over six modulator cycles as a share of its settled value | at least 0.1 | 0.83917 |  | ss_cold | 0.83917 | 0.84937 | met on the schematic |

The conversion bench of that run printed these figures. bias_core is extracted and the other blocks are schematics, and every npn13G2 of this run is simulated without self-heating, which lowers the core's ΔVBE by about 0.1 % (doc/notes/stall.md). The trim codes at ss_cold and ff_hot come from the model's accurate reading at 27 °C.

| Figure | Limit | tt (code 29) | ss_cold (code 19) | ff_hot (code 38) |
|---|---|---|---|---|
| ready_us, enable to data-ready | ≤ 400 µs | 312.0 | 312.0 | 312.0 |
| result D, transistors and model | | 411, 412 | 321, 321 | 545, 543 |
| error_c, reading minus die temperature | ±2.5 °C at tt, ±3.5 °C | −0.653 | −0.405 | +0.735 |
| agree_c, model minus transistors | ±1.5 °C | +0.742 | 0.000 | −1.483 |
| idd_ua, VDDA during the window | ≤ 80 µA at tt | 54.98 | 38.21 | 81.79 |
| vce_max_v | ≤ 1.5 V at ff_hot | 0.734 | 0.810 | 0.629 |
| CPU of the transient | 20 min target | 58 min | 61 min | 57 min |

## Use

One fast conversion at the typical corner, printing the result, the reading, its error and the model's agreement (about 37 minutes of CPU):

    make conversion

The tests (pytest, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`make logic-flow` runs the controller through the stock OpenROAD flow at the slow and fast corners and prints its slack, routing violations and leakage (doc/notes/flow.md).

`make sweep` runs the real-number model over temperature, supply and 30 mismatch draws and writes doc/sweep.md.

The datasheet is doc/datasheet.md. Its curves are drawn by doc/curves.py from the run folders of `signoff sim`, and each picture names the command that made it. xschem/ondie_thermo_tb.sch places the top's symbol with its co-simulated controller and sources, and `make netlists` netlists it into build/xschem/ondie_thermo_tb.spice.

`make coefficients` refits T = A·μ + B to the bias and core at typical and rewrites `thermo/coefficients.toml`.

`make crossings` runs the block benches at the process, supply and passive crossings that the locked corners leave out (two runs at a time, about 50 minutes) and rewrites `doc/crossings.md`. Four of its rows fail for now (52 of 56 pass at 96ca61a), see `doc/notes/crossings.md`.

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
