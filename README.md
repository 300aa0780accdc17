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

The table is `spec/table.md` of one `.ci/run` on a clean clone of commit 845f6b4. Every figure is from the schematics with estimated wire loads, since no block is drawn yet. Nothing in it comes from the real-number model, which is not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Accurate mode (OSR 256) error after one trim at 27 C, -40 to 125 C, 3.0 to 3.6 V (model) | at least -2, at most 2 |  | C |  |  |  | not measured |
| Accurate mode error after trim, stretch target (model) | at least -1, at most 1 |  | C |  |  |  | not measured (stretch) |
| Bias start-up from enable until the two-phase average current is within 1% of final | at most 50 | 18.71 | us | ff_hot | 17.19 | 18.71 | met on the schematic |
| Residual offset of the chopped bias, averaged over both phases, before trim, 3 sigma | at least -100, at most 100 | -37.464 | uV | tt, 3sigma of 30 samples | -37.464 | 29.946 | met on the schematic |
| Phase margin of the bias feedback loop, worst chopping phase | at least 45 | 79.902 | deg | ss_cold | 79.902 | 80.141 | met on the schematic |
| First-integrator OTA differential phase margin with its real loads | at least 55 | 90.45 | deg | ff_hot | 90.45 | 91.283 | met on the schematic |
| First-integrator common-mode feedback loop phase margin | at least 45 | 93.467 | deg | ff_hot | 93.467 | 94.59 | met on the schematic |
| Second-integrator OTA phase margin with its real loads | at least 45 | 86.518 | deg | ff_hot | 86.518 | 86.797 | met on the schematic |
| Fast mode (OSR 32), from enable to data-ready | at most 400 |  | us |  |  |  | not measured |
| Fast-mode reading minus die temperature at 27 C, nominal trim code (transistors) | at least -2.5, at most 2.5 |  | C |  |  |  | not measured |
| Fast-mode reading minus die temperature, with the trim code found at 27 C for that process (transistors) | at least -3.5, at most 3.5 |  | C |  |  |  | not measured |
| Model fast-mode reading minus the transistors' reading, same corner, temperature and trim code | at least -1.5, at most 1.5 |  | C |  |  |  | not measured |
| Analog supply current during conversion, typical, 3.3 V | at most 80 |  | uA |  |  |  | not measured |
| Largest npn13G2 collector-emitter voltage over wake-up, conversion and power-down, fast corner, 3.6 V | at most 1.5 |  | V |  |  |  | not measured |
| Power-down current, fast corner, 125 C, 3.6 V | at most 200 | 27.209 | nA | ff_hot | 27.209 | 27.209 | met on the schematic |
| Power-down current, stretch target | at most 50 | 27.209 | nA | ff_hot | 27.209 | 27.209 | met on the schematic (stretch) |
| Self-checking controller bench and Icarus reset test: failures and unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup and hold slack at the slow and fast library corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller routing and DRC violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Every level shifter toggles and the phases keep their non-overlap gap, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at least 40 | 64 | ns | ff_hot vdd=3.6 vddd=1.08 | 64 | 82 | met on the schematic |
| Level-shifted outputs of the switch drivers that fail to toggle, VDDA 3.0 and 3.6 V against VDDD 1.08 and 1.32 V | at most 0 | 0 |  | tt vdd=3.0 vddd=1.08 | 0 | 0 | met on the schematic |
| Wrong comparator decisions over 31 strobes at plus and minus 1 mV and 100 mV, common mode 1.2 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The whole-sensor conversion does not finish yet. At tt, ss_cold and ff_hot the run stops in the conversion window (126 to 138 µs) with "timestep too small" in QR of bjt_core, so the conversion rows are not measured and stand on the list of open items. With ideal phases and an ideal comparator in place of switch_drivers and the comparator, the same bias, core and integrators converted at tt to D = 412, a reading of 27.09 °C at 27 °C, 348 µs from en to data-ready (a hand run, described in `doc/notes/integration.md`).

## Use

One fast conversion at the typical corner, printing the result, the reading and its error (it stops in the conversion window for now, as said above):

    make conversion

The tests (pytest, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`make coefficients` refits T = A·μ + B to the bias and core at typical and rewrites `thermo/coefficients.toml`.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim model, xschem, Verilator, Icarus Verilog, Yosys, Python 3.11 with pytest, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | hand SPICE above the leaves (sensor_frontend, ondie_thermo) |
| bench/ | ngspice decks and the conversion bench |
| rtl/, tb/ | controller, its d_cosim wrapper, and its self-checking testbench |
| thermo/ | reading, error and trim tools, and the fit of A and B |
| tests/ | pytest |
| signoff/ | configuration, locked limits, open items |
| doc/ | block interfaces, design review, design notes and failure notes |
