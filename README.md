# ondie-thermo

ondie-thermo is a duty-cycled BJT temperature sensor IP for IHP SG13G2 transceivers. Two npn13G2 transistors give VBE and ΔVBE, and a second-order switched-capacitor charge-balancing modulator turns them into a bitstream of density μ = α·ΔVBE/(VBE + α·ΔVBE), which a sinc² decimator turns into a result D. The reading is T = A·D/OSR² + B. A pin selects fast mode (OSR 32, about 350 µs from enable to data-ready) or accurate mode (OSR 256, about 2.1 ms). The sensor is powered only while it converts. The target is ±2.0 °C after one trim at 27 °C over −40 to 125 °C.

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

RESULTS_TABLE

## Use

One fast conversion at the typical corner, printing the result, the reading and its error:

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
