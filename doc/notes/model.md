# Real-number model

## Design

The model is model/thermo_frontend.sv, a SystemVerilog module that holds the analog front end in real variables: the chopped bias and bjt_core, integrator1, integrator2 with its feed-forward sum, and the comparator. model/thermo_model_tb.sv connects it to the project's own controller, rtl/thermo_controller.sv, so the wake-up, the forced first bit, the DEM pointer, the chop phase and the sinc² decimator are the real ones. It runs in Icarus Verilog (`iverilog -g2012`). Verilator is not used for it. The testbench stands in for power_switch as well: en gates the clock of both modules, and por_n is released 5 ns after the first rising edge with en high, so a conversion starts from the power-on reset as on silicon. The model bench at tt read the same as before this start sequence (`signoff sim signoff/ondie_thermo.toml model --corner tt` at 8c7ab14: D = 26362 at 27 °C, trim code 29, error_c −0.088 to +0.051 °C).

Each clock cycle the model does what the switch drivers make the circuit do, in the same order.

| When | Circuit | Model |
|---|---|---|
| 6 ns after the rising clock edge | the strobe evaluates the sum held since `p2` fell | `comp = held > comparator_offset`, skipped while int_rst is high, cleared while pwr_on is low |
| phase 1 | integrator2 moves the charge its sampling capacitors took from y1 in phase 2 | `y2 += integrator2_gain * y1` |
| end of phase 1 | the select latches close on sel_vbe, unit and chop | the same signals are read at the falling clock edge |
| phase 2, ΔVBE cycle | the 1:5 split swaps and integrator1 takes the charge | `y1 += gain_dvbe * dvbe(k, chop) + leak * y1`, plus after_vbe if the cycle before was a VBE cycle |
| phase 2, VBE cycle | the VBE groups take VBE of QL with the DEM unit alone | `y1 += -gain_vbe * vbe(k, chop) + leak * y1`, plus after_dvbe if the cycle before was a ΔVBE cycle |
| end of phase 2 | the sum holds | `held = weight_y1 * y1 + weight_y2 * y2 + sum_kick` |

While int_rst is high both integrators and the held sum are zero. The first phase 2 after the release adds release_step, and every phase 2 adds residual_step (zero in the bench, drawn in the sweep).

The core follows its equations. With unit k alone on one side and the trim code in use,

    vbe(k, chop)  = VBE_chop + n·VT·ln((35 + trim)/(35 + code_sim)) + n·VT·ln(1 + e_k)
    dvbe(k, chop) = ΔVBE_chop + n·VT·ln((Σ_{j≠k} (1 + e_j))/5 / (1 + e_k))

where VBE_chop and ΔVBE_chop are the transistor figures at trim code code_sim, (35 + code)/64 is the unit current of the trim DAC, e_k is the relative error of unit k (zero in the bench) and n = ΔVBE/(VT·ln 5) is the emission coefficient that the core's own ΔVBE gives (1.026 at tt, 27 °C). The same ΔVBE holds for QL and QR, because each side sees the five others against unit k, so their own mismatch drops out as it does in the circuit.

## Parameters

The model reads one file of `name value` lines, named by `+params=FILE`. The bench writes it for every run, and the model stops with `$fatal` on a missing, unknown or garbled line. The testbench takes `+mode=fast` or `+mode=accurate` and `+trim=CODE`, and prints `result = D` at data-ready.

| Parameter | Meaning | Taken from |
|---|---|---|
| temp_c, emission | die temperature, n | the run's temperature, the core's ΔVBE |
| vbe_chop0_v, vbe_chop1_v | VBE of QL with unit 0 alone, in each chop phase | core run (thermo/core.py) |
| dvbe_chop0_v, dvbe_chop1_v | ΔVBE of the 1:5 split, mean of QL and QR, in each chop phase | core run |
| code_sim | trim code of the core run | 29 in the bench |
| unit_error0 to unit_error5 | relative error of each unit source | zero, drawn in the sweep |
| gain_dvbe, gain_vbe | y1 step per volt of ΔVBE and of VBE | charge run (thermo/charge.py) |
| leak | y1 step per volt of y1 | charge run |
| after_vbe_v, after_dvbe_v | extra step when the cycle kind changes | charge run |
| release_step_v | extra step of the first cycle out of reset | charge run |
| residual_step_v | y1 step of every cycle from mismatch | zero, drawn in the sweep |
| integrator2_gain, weight_y1, weight_y2, sum_kick_v | c, k1, k2, and the jump of the sum when `p2` opens | charge run |
| comparator_offset_v | sump − sumn at which `comp` turns high | bench/comparator_offset.sp at the corner |

### Core runs

The core run is the deck of thermo/core.py: ptat_bias and bjt_core from power-up with a transient, which thermo/fit.py also uses, with the chop phase held in each window so that both phases come out. It runs at trim code 29. The model bench runs it at −40, 27 and 125 °C at 3.0, 3.3 and 3.6 V, nine runs of 8 to 10 s each.

Three temperatures are enough because the curvature of VBE over this range is close to a parabola. A quadratic through −40, 27 and 125 °C misses the 12-temperature fit in thermo/coefficients.toml by at most 0.06 mV of VBE, or 0.012 °C, while a straight line between the ends misses it by 2.9 mV (1.5 °C). A fourth temperature brings the miss to 0.003 °C, which no row needs. 27 °C is one of the three because the trim is taken there.

Away from code 29 the model moves VBE by n·VT·ln of the DAC ratio. That stands in for a core run at the trimmed code, which would double the runs. At 3.3 V the charge runs at the trimmed code (below) take up what this leaves out, because their steps are real and only their scale comes from the moved VBE. The n that ΔVBE gives runs from 1.015 at −40 °C to 1.044 at 125 °C, and the slope of VBE against the unit current over the trim range has not been simulated. If that slope were n = 1.0, the shift to code 18 (the ss_cold trim) would be off by about 4 %, 0.2 mV or about 0.03 °C.

### Charge runs

The charge run (thermo/charge.py) takes sensor_frontend as it is (bias, core, both integrators and the comparator with its strobe held low) in the phase timing of the switch drivers, with clean 1 ns edges through 1 kΩ. The chop phase is held at 0. After one reset cycle it runs the pattern d d d v v v d d, which walks y1p − y1n from 0 to about +0.27 V, down to −0.13 V and back, with the DEM pointer moving as the controller moves it. Each step of y1 is read at the end of phase 2.

A least-squares fit over the seven steps after the release gives the step of a ΔVBE cycle and of a VBE cycle at y1 = 0, the leak per volt of y1, and the extra steps after a change of cycle kind. The first cycle gives the release step. The two gains are the fitted steps over ΔVBE and VBE of chop phase 0 from the core run at the same temperature, so they carry everything that separates the charge that moves from the settled core: the capacitor ratio, OTA1's finite gain, charge injection, leakage and the settling of the one-unit side. c, k1 and k2 come from y2 and the tracked sum as in bench/integ.sp, and the sum kick from the held sum.

The bench makes this run once at 27 °C, 3.3 V and code 29 for the trim, and then at −40, 27 and 125 °C at 3.3 V and the trimmed code, and the model takes each term on straight lines between those three. At tt the trimmed code is 29, so the run at 27 °C serves both. The runs at the trimmed code matter because the charge that integrator1 takes each cycle depends on the unit current. At a lower code the one-unit side settles more slowly, ΔVBE itself is a little smaller, and vl takes longer to return the charge that a VBE group draws from it (doc/notes/bjt_core.md). At ss_cold and −40 °C, code 18 against code 29 lowers the settled ΔVBE of the core run by 5.8e-4, and the settling takes another 2.6e-4 of the dVBE step. Away from code 29 the VBE that a charge run's steps are taken against is that of the core run at code 29 moved to the run's code as the model moves it (`model.moved_vbe`), so the shift is not counted twice. The figures at tt (`signoff sim signoff/ondie_thermo.toml model --corner tt`, schematic, bias_core extracted) are:

| Temperature | gain_dvbe | gain_vbe | leak | release_step | c | k1 | k2 | sum_kick |
|---|---|---|---|---|---|---|---|---|
| −40 °C | 2.09045 | 0.19907 | 1.19e-3 | 0.025 mV | 0.99972 | 0.6101 | 0.3057 | 6.4 mV |
| 27 °C | 2.09052 | 0.19908 | 1.24e-3 | 0.031 mV | 0.99961 | 0.6137 | 0.3055 | 9.0 mV |
| 125 °C | 2.09078 | 0.19905 | 1.21e-3 | 0.020 mV | 0.99870 | 0.6108 | 0.3089 | 13.3 mV |

Note that the leak is positive: y1 grows by about 0.12 % of itself every cycle at tt (0.07 to 0.09 % at ss_cold, 0.16 to 0.19 % at ff_hot), where a finite OTA gain alone would make it shrink by about 0.02 %. Both the ΔVBE and the VBE steps show the same slope against y1 (a 0.27 mV change over 0.22 V), so it is a property of integrator1 and not of the fit. It costs nothing in steady state, because integrator2 forces the mean of y1 to zero, and the model carries it for the transient after the release. The after-change terms are 0.05 mV or less at every corner. k1 and k2 sit about 2 % below the values of bench/integ.sp, because this run has the comparator's input capacitance on the sum (about 28 fF a side) instead of 20 fF.

### Comparator offset

The bench runs bench/comparator_offset.sp through the same header and netlist and hands its offset_mv to the model. Without mismatch it is ±0.016 mV, which moves an accurate result by a small fraction of a count.

## The model bench

bench/model.py is the command bench `model` (`signoff sim signoff/ondie_thermo.toml model --corner tt`). At its corner it makes the nine core runs, the charge run for the trim and the comparator offset run, compiles the model, and reads the model in accurate mode at 27 °C, 3.3 V and code 29. thermo/trim.py turns that reading into the trim code. The bench then makes the charge runs at that code (two at tt, three elsewhere) and reads accurate mode at −40 to 125 °C in 15 °C steps at 3.0, 3.3 and 3.6 V with that code and prints each error as `error_c`, 36 figures that the rows accurate_error (±2.0 °C) and accurate_error_stretch (±1.0 °C) take the worst of. Any failed simulation, measure or model run stops it with a non-zero exit.

### Results

All figures are from the model, `signoff sim signoff/ondie_thermo.toml model --corner CORNER`, with the transistor runs on the schematics and the extracted bias_core. CPU is the bench's own count of its children and itself (cpu_s), with other runs on the machine.

| Corner | Trim code | Reading at 27 °C before the trim | error_c, least to greatest | CPU |
|---|---|---|---|---|
| tt | 29 | D = 26362 | −0.088 to +0.051 °C | 222 s |
| ss_cold | 18 | D = 26247 | −0.262 to +0.004 °C | 291 s |
| ff_hot | 36 | D = 26429 | −0.011 to +0.306 °C | 279 s |

These are single runs at each corner, the ss_cold and ff_hot ones side by side on a loaded machine. The bench now makes four charge runs at ss_cold and ff_hot instead of three, which brings it to 280 to 290 s of CPU against its budget of 5 minutes.

Before the charge runs followed the trim code they read −0.131 to +0.105 °C at ss_cold and −0.069 to +0.201 °C at ff_hot. A hand run of that older bench (commit dfaf06b) through the same header and netlist as the ss_cold run above gave the same −0.131 to +0.105 °C in 238 s. At every temperature and supply the reading at code 18 moved down by 0.08 to 0.15 °C (7 to 13 counts), nearly an offset, and at code 36 (ff_hot) the range moved up by 0.06 to 0.1 °C. The trim reads at code 29 and takes the code from VBE alone, so it cannot see what the new code does to integrator1's charge. The table below takes the ss_cold run apart at 27 °C and 3.3 V: the model reads at code 18 with the charge terms of code 29, and one term at a time is replaced by its value at code 18 (hand calls of the model on the bench's own runs).

| Charge terms | Error at 27 °C, 3.3 V |
|---|---|
| all from code 29 | +0.066 °C |
| gain_dvbe from code 18 (8.5e-4 lower) | −0.108 °C |
| gain_vbe from code 18 (6.3e-4 lower) | +0.170 °C |
| after_vbe from code 18 (+0.030 mV against +0.006 mV) | +0.089 °C |
| after_dvbe from code 18 (−0.110 mV against −0.022 mV) | −0.038 °C |
| all from code 18 | −0.062 °C |

The leak, release, c, k1, k2 and the sum kick move the reading by less than one count. So the shift is the sum of several small changes of the charge with the unit current, of both signs, and no single one of them is the settling of the one-unit side. The worst error stays within a third of the stretch target, so the circuit was not changed for it.

Every corner meets the row and its stretch target. These are nominal runs without mismatch, so they hold the curvature left after the linear fit, the process spread that the trim cannot remove, the supply and the charge errors of integrator1, but not the spread of matching.

`make sweep` adds matching at tt. It draws the unit currents, the chop-phase split of the bias, QL's emitter area, the comparator offset and integrator1's residual and release steps 30 times, trims each draw at 27 °C and 3.3 V, and reads accurate mode at every 1 °C and every 0.1 V. Over the 34,860 conversions of its run at 68e48c8 the worst error was −0.524 °C (draw 1, trim code 33, 120 °C and 3.5 V) and none failed (doc/sweep.md, model, with the transistor runs on the schematics). The run took 9.8 minutes on two cores. The run before (committed at e0ef5e8, residual step drawn at 0.025 mV) gave −0.341 °C. Its draw 1 trimmed to code 32, and now trims to 33 with a curve about 0.18 °C lower. Every residual step draw is now 4 % smaller, and the transistor runs behind the model were made again on the current benches; which of the two moved that draw's code was not separated.

## Fast reading for the conversion bench

`thermo.model.fast_reading(header, netlist, temp, vdd, code, folder)` returns the model's fast-mode result word and reading at one corner, temperature, supply and trim code. header and netlist are the paths that signoff hands the conversion bench ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), and folder is a new folder under $SIGNOFF_DIR. It makes one core run and one charge run at exactly that point and code, so nothing is interpolated and the settling of bjt_core at that code is in the charge, runs the comparator offset bench unless `comparator_offset_v` is given, and reads with thermo/coefficients.toml unless `coefficients` is given. For example:

    result, reading_c = model.fast_reading(where["header"], where["netlist"], float(where["temp"]),
                                           float(where["vdd"]), code, Path(where["dir"]) / "model")
    print(f"agree_c = {reading_c - transistor_reading:.4f}")

At ss_cold (−40 °C, 3.0 V, code 18) it took 102 s of CPU, most of it the charge run, and read D = 321 (−40.41 °C). That was a hand call of the function with the header and netlist of a model bench run, not the conversion bench itself. None of the conversion bench's present runs can be reused, since its trim run is at 27 °C and the nominal code and the conversion itself holds the controller.

## What the model leaves out

- The bias after a chop toggle. The model takes the settled current of each chop phase, and bias_chop_settling holds the distance at the first sample to 1 % of the step.
- The supply in integrator1. The charge runs are at 3.3 V only, and the supply reaches the model through the core runs.
- The trim code of each draw in integrator1, in the sweep only. `make sweep` still takes its charge runs at code 29, while its draws trim to codes 10 to 42. At tt the one-unit side leaves less than at ss_cold, where code 0 leaves 3.4e-3 of ΔVBE and code 18 2.8e-4 (doc/notes/bjt_core.md).
- The edges of the real switch drivers. The charge runs take clean 1 ns edges. The frontend bench, which takes the drivers, gives the same current shares of QL and QR within 1 % (doc/notes/bjt_core.md), but the charge per cycle has not been compared.
- Noise, which ngspice does not give in a transient, and comparator metastability.
- Mismatch, except in the sweep, and there only of the inputs listed in doc/sweep.md.
