# ondie-thermo datasheet

ondie-thermo is a duty-cycled temperature sensor for IHP SG13G2 transceivers. Two npn13G2 transistors give VBE and ΔVBE, and a second-order switched-capacitor charge-balancing modulator turns them into a bitstream of density μ = α·ΔVBE/(VBE + α·ΔVBE) with α = 10.5. A sinc² decimator in the controller turns the bitstream into a result D, and the temperature is T = A·D/OSR² + B. The whole IP, controller included, is powered only while en is high, so between readings it draws leakage alone, and one pin selects a fast or an accurate conversion. It is trimmed once at 27 °C and is specified for ±2.0 °C over −40 to 125 °C.

The IP has two parts. The analog macro `ondie_thermo` (spice/ondie_thermo.sp, symbol xschem/ondie_thermo.sym) holds the chopped PTAT bias, the bipolar core with its trim DAC, both integrators, the comparator, the switch drivers and power_switch. It runs from VDDA on sg13_hv devices, with a 1.2 V front end in the switch drivers, power_switch and the comparator's output stage on VDDD. The controller (rtl/thermo_controller.sv) is standard-cell logic on VDDC, a rail that power_switch takes from VDDD while en is high. It sequences the wake-up, feeds the comparator's decision back as the bitstream, rotates the DEM pointer, sets the chop phase and decimates.

## Block diagram

```
  en, clk ──► power_switch ── VDDC, clkc, por_n ──► thermo_controller        iso, clkc    trim[5:0]
   (VDDD)                                   rst_n, mode ──►  (VDDC)             │           │
                                                                                ▼           ▼
                   thermo_controller ── pwr_on, run, int_rst, sel_vbe, unit[5:0], chop ──► switch_drivers
                            ▲    │                                           │ φ1, φ2, strobe, selects, trim
                            │    ▼ result[16:0], drdy                        ▼ (VDDA level, to every block)
            │
            │    ptat_bias ──Iu──► bjt_core ──VBE, ΔVBE──► integrator1 ──► integrator2 ──► comparator
            │    (chopped)      (6 units, trim DAC)     (FD, SC CMFB)     (CIFF sum)         │
            └──────────────────────────────────── comp ───────────────────────────────────────┘
```

The chopped PTAT bias is the part that sets this design apart. Its npn13G2 pair is biased alternately 1:10 and 10:1 in the current domain, and the folded-cascode mirror of its amplifier swaps its output branches in step, so the amplifier offset and the pair mismatch cancel in the two-phase mean. The block interfaces are in doc/blocks.md.

## Pins

These are the pins of the whole IP, controller included.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog blocks |
| VDDD, VSSD | supply | 1.08 to 1.32 V | power_switch, and through it the controller; switch-driver front end, comparator output |
| clk | in | VDDD | 250 kHz sample clock, one modulator sample a cycle |
| rst_n | in | VDDD | asynchronous reset of the controller, active low |
| en | in | VDDD | high powers the IP and a rising edge starts one conversion; low powers everything down, the controller included, and must last at least one clock cycle |
| mode | in | VDDD | 0 fast, 1 accurate, sampled at the start of a conversion |
| trim[5:0] | in | VDDD | static trim code, 29 nominal |
| result[16:0] | out | VDDD | sinc² result D, valid while drdy is high, low while en is low |
| drdy | out | VDDD | high from the end of a conversion until en falls, low while en is low |

The analog macro has the pins below, in the order of its subcircuit and symbol. In the testbench and in the conversion and powerdown benches a kit buffer (sg13g2_buf_1) on VDDC drives each controller output into the macro, in place of the controller's own output cells.

| Macro pin | Direction | Driven by | Function |
|---|---|---|---|
| VDDA, VSSA, VDDD, VSSD | supply | | as above |
| VDDC | out | macro | the controller's supply, switched from VDDD while en is high |
| clk | in | host | sample clock |
| en | in | host | as above |
| clkc | out | macro | clk gated by en, the controller's clock |
| por_n | out | macro | the controller's power-on reset, released at the first rising clock edge with VDDC up |
| run | in | controller | gates the clock into the non-overlap generator while clk is low |
| pwr_on | in | controller | powers the bias, core, OTAs and comparator |
| int_rst | in | controller | holds both integrators in reset and precharges the CMFB capacitors |
| sel_vbe | in | controller | bitstream feedback, high for a VBE cycle |
| unit0 … unit5 | in | controller | one-hot DEM choice of the single unit source |
| chop | in | controller | chop phase of the bias, toggles every second cycle |
| trim0 … trim5 | in | host | trim code, trim5 the most significant bit |
| comp | out | macro | comparator decision, VDDD level |

## Modes and conversion timing

While en is low, VDDC is off and every controller output reads low. When en rises, power_switch ramps VDDC, releases por_n at the next rising clock edge, and the controller samples `mode` and raises `pwr_on` at the edge after that. The host raises en, waits for drdy, reads result and lowers en. A falling en ends a conversion at any point, and en must stay low for at least one clock cycle between conversions so that por_n and the controller are reset. Every step below counts clock cycles of 4 µs.

| Step | Fast | Accurate |
|---|---|---|
| Oversampling ratio | 32 | 256 |
| en to pwr_on | 1 to 2 cycles | 1 to 2 cycles |
| Wake-up with the integrators in reset | 12 cycles | 12 cycles |
| First cycle after the reset release, decision forced to ΔVBE | 1 cycle | 1 cycle |
| Samples in the sinc² window (2·OSR − 1), drdy at the edge that ends the last | 63 | 511 |
| en to data-ready, logic bench | 308.1 to 311.9 µs | 2101.8 to 2103.9 µs |
| One count of D | 0.74 °C | 0.012 °C |

The en-to-data-ready times come from the controller's RTL in its testbench (`make logic-bench` at commit f54e028, en raised at four phases of the clock), which models power_switch. After data-ready the controller clears `run` and `pwr_on`, so the analog blocks are off while the host reads the result. The clock may keep running while en is low.

![Fast conversion of the model](model_fast_conversion.png)

The figure is the model's fast conversion at tt, 27 °C, 3.3 V and trim code 29 (real-number model, parameters from the tt run of the model bench listed below, `python3 doc/curves.py fast_conversion build/runs/model_tt/spec/model/tt/model/trim.params doc/model_fast_conversion.png`). It shows y1 and y2 at the end of every phase 2 and the bit of every cycle. The transistor-level conversion of run C ends at data-ready at every corner; its waveforms are not plotted here.

## Electrical characteristics

The corners are those of the specification: tt (27 °C, VDDA 3.3 V, VDDD 1.2 V), ss_cold (ss, wcs passives, −40 °C, 3.0 V, 1.08 V) and ff_hot (ff, bcs passives, 125 °C, 3.6 V, 1.32 V). "Extracted" means that bias_core comes from its layout, extracted with capacitance only, and every other block from its xschem schematic with estimated wire loads. "Schematic" means schematics alone. Model figures come from the real-number model, whose parameters are taken from transistor runs at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Accurate-mode error after trim, −40 to 125 °C, 3.0 to 3.6 V | ±2.0 °C | −0.088 to +0.051 °C | −0.262 to +0.004 °C | −0.011 to +0.306 °C | model | A |
| Accurate-mode error, stretch | ±1.0 °C | met | met | met | model | A |
| Bias start-up, enable to the two-phase mean within 1 % | ≤ 50 µs | 17.20 µs | 17.32 µs | 17.56 µs | extracted | B |
| Residual bias offset, two-phase mean, before trim, 3σ of 30 samples | ≤ 100 µV | −22.6 to +21.0 µV | −23.2 to +20.7 µV | −21.1 to +23.4 µV | extracted, mismatch | E |
| Fast mode, enable to data-ready | ≤ 400 µs | 312.0 µs | 312.0 µs | 312.0 µs | transistors (extracted) | C |
| First-integrator OTA phase margin with its real loads | ≥ 55° | 98.7° | 98.0° | 99.3° | schematic | D |
| Analog supply current during conversion, tt, 3.3 V | ≤ 80 µA | 54.98 µA | 38.21 µA | 81.79 µA | transistors (extracted) | C |
| Power-down current of the whole IP, ff, 125 °C, 3.6 V | ≤ 200 nA | 0.20 nA | 0.063 nA | 36.4 nA | schematic with bias_core extracted | F |
| Power-down current, stretch | ≤ 50 nA | | | 36.4 nA | schematic with bias_core extracted | F |
| Model's fast reading minus the transistors' reading | ±1.5 °C | +0.742 °C | 0.000 °C | −1.483 °C | model and transistors (extracted) | C |

The locked limits add these rows on stability and on the whole sensor:

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Bias loop phase margin, worst chop phase | ≥ 45° | 78.7° | 79.0° | 78.5° | extracted | B |
| First-integrator CMFB phase margin | ≥ 45° | 97.7° | 98.1° | 97.4° | schematic | D |
| Second-integrator OTA phase margin | ≥ 45° | 86.5° | 86.8° | 86.4° | schematic | D |
| Fast-mode reading minus die temperature at 27 °C, nominal trim | ±2.5 °C | −0.65 °C | | | transistors (extracted) | C |
| Fast-mode reading minus die temperature, trimmed for the process | ±3.5 °C | −0.65 °C | −0.41 °C (code 19) | +0.73 °C (code 38) | transistors (extracted) | C |
| Largest npn13G2 VCE over wake-up, conversion and power-down | ≤ 1.5 V | 0.735 V | 0.810 V | 0.631 V | transistors (extracted) | C |

| Run | Command | Commit |
|---|---|---|
| A | `signoff sim signoff/ondie_thermo.toml model --corner C --out build/runs/model_C` for C = tt, ss_cold, ff_hot | 2b09138 |
| B | `signoff sim signoff/ondie_thermo.toml bias_startup bias_offset bias_loop ota1_loop ota1_cm_loop ota2_loop powerdown --corner tt,ss_cold,ff_hot -j 2` | c946c61 |
| C | `signoff sim signoff/ondie_thermo.toml conversion -j 3` | bf4f3f8 |
| D | `signoff sim signoff/ondie_thermo.toml ota1_loop ota1_cm_loop ota2_loop integ --corner tt,ss_cold,ff_hot -j 2 --out build/runs/loads_D` | acd1ae9 |
| E | `signoff sim signoff/ondie_thermo.toml bias_offset --corner tt,ss_cold,ff_hot -j 2` | 132a414 |
| F | `signoff sim signoff/ondie_thermo.toml powerdown --corner tt,ss_cold,ff_hot -j 3` | 99eeaed |

The residual offset is given as the mean ± 3σ of 30 mismatch samples (seed 1), computed from the offset_uv that each sample of run E printed, because signoff takes the row's samples at tt only. The samples span −16.8 to +12.6 µV (σ 7.28 µV) at tt, −17.0 to +10.3 µV (σ 7.32 µV) at ss_cold and −17.7 to +16.4 µV (σ 7.42 µV) at ff_hot. The bench reaches both chop phases and the reference npn13G2 by transients from power-up, since at ff_hot the dc operating points of 14 of the 30 samples stopped with NaN in an npn13G2 (doc/notes/bias_offset_ff_hot.md). The power-down row is set at ff_hot only, and the figures at tt and ss_cold are given for reference.

Run C is one fast conversion of the whole sensor on transistors at each corner, bias_core extracted and the other blocks on their schematics, with the controller co-simulated through d_cosim and Verilator on the clock and power-on reset of power_switch, and kit buffers on VDDC at its outputs. In that run every npn13G2 is simulated without self-heating, which ngspice needs to finish it (doc/notes/stall.md). The core bench shows that self-heating lowers the core's ΔVBE by about 0.1 %, which moved the fast reading by one count (0.74 °C) in hand runs. The supply current at ss_cold and ff_hot is given for reference. The trim codes at ss_cold and ff_hot come from the trim tool on the model's accurate reading at 27 °C and 3.3 V, with the model's bias, core and integrator1 runs made on the same cells without self-heating (D = 26260 at ss_cold and 26445 at ff_hot). That is 13 and 16 counts (0.16 and 0.19 °C) above the model bench, whose runs keep self-heating, so the codes are one and two steps above those of the trim example below. The transistors and the model read D = 411 and 412 at tt, 321 and 321 at ss_cold, and 545 and 543 at ff_hot. A fast result moves by a count whenever one decision of the 63-sample window resolves the other way, so the agreement row holds one count for that and the rest for the model's own error. At ff_hot the two counts use nearly all of it.

### Power-down

While en is low the whole IP is off. power_switch turns its sg13_hv header off and pulls VDDC to VSSD, so the controller draws nothing, and switch_drivers holds every controller output at its reset value through iso, with pwr low. The clock may keep running at its pin, because one sg13_hv NAND gates it with en ahead of every other gate. result[16:0] and drdy are driven from VDDC, so they read low while en is low. A host that needs the result after lowering en must read it before.

The powerdown bench runs the whole IP on transistors: the macro, and the controller as its Yosys netlist on the kit's standard-cell transistors with kit buffers at its outputs, all of VDDA and VDDD, en low and the clock running (doc/notes/powerdown.md).

| Corner | VDDA | VDDD | Whole IP | Source |
|---|---|---|---|---|
| ff_hot (row) | 30.8 nA | 5.6 nA | 36.4 nA | schematic with bias_core extracted, run F |
| tt | 0.094 nA | 0.107 nA | 0.20 nA | schematic with bias_core extracted, run F |
| ss_cold | 0.020 nA | 0.044 nA | 0.063 nA | schematic with bias_core extracted, run F |

## Accuracy

![Accurate-mode error](accurate_error.png)

The figure shows the accurate-mode error of the model after a trim at 27 °C and 3.3 V, at every 15 °C from −40 to 125 °C and at 3.0, 3.3 and 3.6 V (run A, read from its run folders by `python3 doc/curves.py accurate_error build/runs doc/accurate_error.png`). These are nominal runs without mismatch. They hold the curvature left after the linear fit, the process spread that one trim cannot remove, the supply and the charge errors of integrator1. `make sweep` adds mismatch at tt and found a worst error of −0.524 °C over 30 draws and 34,860 conversions (doc/sweep.md, model, run at 68e48c8).

| Corner | Trim code found | D at 27 °C before the trim | Model bench CPU |
|---|---|---|---|
| tt | 29 | 26362 | 231 s |
| ss_cold | 18 | 26247 | 273 s |
| ff_hot | 36 | 26429 | 248 s |

Fast mode is limited by the quantization of a 63-sample sinc² window, which reaches about ±1.9 °C for an ideal loop started from reset. Fast readings are therefore held to ±2.5 °C at 27 °C and ±3.5 °C at every corner after trim.

## Bias start-up

![Bias start-up](bias_startup.png)

The figure is the ibc output of ptat_bias, loaded by the bjt_core input diode, from the bias_startup bench at tt and 3.3 V with the chop clock running (extracted bias_core, bias_amp schematic). pwr rises at 4 µs, the start-up kick drives the loop, and the mean over one chop period of 16 µs is within 1 % of its final value 17.2 µs later. The run is `signoff sim signoff/ondie_thermo.toml bias_startup --corner tt --out build/runs/bias_startup_tt`, which writes the waveform into its run folder, and `python3 doc/curves.py bias_startup build/runs/bias_startup_tt/spec/bias_startup/tt doc/bias_startup.png` draws it. The small dips every 8 µs are the chop toggles.

## Bias core layout

![bias_core layout](bias_core_layout.png)

bias_core is the only drawn block. It holds the eight unit npn13G2 of the bias pair in a common-centroid array inside a ring of 16 dummies, the two rppd halves interdigitated in ten segments each with a dummy strip at either end, and the eight chopping switches in mirrored pairs. The cell is 73.3 µm × 43.5 µm. `signoff run signoff/bias_core.toml` at commit 3319275 ends SIGNOFF PASS, with no DRC violation on the kit's KLayout deck, a netgen LVS match and the core's own two-phase offset row at −7.0 µV (3σ of 30 samples, limit ±100 µV). Its capacitance-only extraction is what the "extracted" rows above simulate (doc/notes/bias_core_layout.md). The picture is drawn from the GDS of `make layout` by `$PYTHON_EXE layout/render.py build/layout/bias_core.gds doc/bias_core_layout.png`.

## Trim

The trim sets the unit current of bjt_core through a 6-bit DAC, Iu·(35 + code)/64, so code 29 gives about 1.0 Iu and one step moves VBE by about 0.4 mV (0.11 °C at 27 °C). The DAC covers −15.7 to +11.2 mV of VBE, against −8.6 to +10.7 mV that the process and passive corners need. ΔVBE does not depend on the unit current, so one reading at a known temperature fixes the shift of VBE and with it the code.

1. Hold the die at a known temperature near 27 °C and set the nominal code 29.
2. Run one accurate conversion and read D.
3. Compute the code with `thermo.trim.code_for(mu, reference, 29, coefficients)`, where mu = D/65536 and the coefficients come from `thermo.reading.load()`.
4. Store the code and drive it onto trim[5:0] in every later conversion.

As an example, the model at ss_cold reads D = 26247 at 27 °C with code 29, which is μ = 0.40050 and a reading of 25.69 °C. The trim tool gives code 18:

```python
from thermo import reading, trim

coefficients = reading.load()
density = reading.mu(26247, "accurate")
code = trim.code_for(density, 27.0, trim.NOMINAL_CODE, coefficients)   # 18
```

After the trim the model at ss_cold reads within −0.131 to +0.105 °C over temperature and supply (run A).

## Using the IP

xschem/ondie_thermo_tb.sch places the macro symbol with the co-simulated controller (xschem/thermo_controller.sym) on the macro's clkc and por_n, the eleven kit buffers on VDDC, ramped supplies, a 250 kHz clock, rst_n, en, mode and the trim pins at code 29. Every bench pin is fed through 1 kΩ, and the clock, rst_n and en have 5 ns edges. Its code blocks load the kit's models, the netlists of the leaf cells from build/xschem, spice/ondie_thermo.sp and build/cosim/thermo_cosim.so, so it needs `make netlists cosim` first. `make netlists` also netlists the testbench into build/xschem/ondie_thermo_tb.spice, with the project's xschem/ folder added to the library path. Outside the Makefile, add that folder to XSCHEM_LIBRARY_PATH so that xschem finds both symbols.

The testbench runs one fast conversion at tt and writes the result word and drdy with `eprint`. Its netlist loads and simulates in ngspice, which was checked with a run of the first 1 µs at commit 3f1a06c. A full run was not made. It uses the schematic of bias_core, not its layout.

## Known limits

- The whole-sensor conversion on transistors runs every npn13G2 without self-heating, since ngspice does not finish it otherwise (doc/notes/stall.md), and it took 70 to 74 minutes of CPU a corner in run C, at 840 to 902 accepted points a cycle and 58 to 60 ms a point with up to seven other runs on the machine, against a target of 20 (doc/runs.md).
- At ff_hot, 14 of the 30 mismatch samples of the bias offset bench stop in their dc operating point in a hand run (doc/notes/bias_offset_ff_hot.md). signoff takes the samples at tt, where all 30 run. The transient start-up at ff_hot passes.
- There is no curvature correction in this release. The curvature left after the linear fit is within −0.022 to +0.015 °C in the fit of thermo/coefficients.toml (bias and core, tt).
- At the crossings outside the locked corners four bench runs find no dc operating point, so their phase margin has no figure there: the bias loop at ff with wcs passives, 125 °C, 3.6 V, and the integrators' loop benches with bjt_core as their load (ota1_loop and ota1_cm_loop at ff, bcs, 125 °C, 3.0 V, ota2_loop at ff, wcs, 125 °C, 3.6 V). The bias starts at those crossings in a transient in 17.4 to 17.9 µs, the loop benches passed there with stand-in loads (91.9° for OTA1), and every other bench passes at every crossing (doc/notes/crossings.md, doc/crossings.md).
- The model leaves out the bias settling after a chop toggle, the supply in integrator1, noise and comparator metastability (doc/notes/model.md). Its mismatch sweep takes integrator1 at trim code 29 for every draw. ngspice gives no noise in a transient, so any noise figure would be an estimate from `.noise`.
- The residual offset of the bias and the capacitor ratio of α are not drawn in the model's mismatch sweep.
- The loop benches of the integrators take the bias of the OTAs from ideal 1 µA sinks, not from the PTAT bias, so the OTA currents do not follow temperature there. Their loads are the sensor's own: bjt_core with its hold capacitors, the comparator and the wire loads (doc/notes/integrator1.md).
