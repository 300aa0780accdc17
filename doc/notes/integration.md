# Integration notes

The whole sensor is `spice/ondie_thermo.sp`: switch_drivers and `sensor_frontend` (bias, core, both integrators and the comparator), with estimated wire loads on the lines between the blocks. The controller is not part of the SPICE netlist. The conversion and power-down benches run it from the RTL through ngspice's d_cosim model and Verilator, and a kit buffer (sg13g2_buf_1) drives each of its outputs into switch_drivers.

## Starting a run

Both whole-sensor benches start from `uic` with the supplies ramping up from zero (VDDD over 1 µs, VDDA over 3 µs). With every phase low, several capacitor nodes of the integrators have no dc path, so an operating point of the whole circuit fails, and ngspice's transient fallback alternated with the digital event loop for minutes without converging. Starting from zero with real supply ramps also powers every latch up as it would on a die. A step from zero to the full VDDA at t = 0 stopped the bias at 20 ps ("timestep too small" on its amplifier output), which the ramp avoids.

## Run time of the conversion

The conversion bench misses its budget of 15 minutes of CPU a corner. switch_drivers alone needs about 900 time points a clock cycle at 25 ms each (its bench, 16 µs in 92 s), because each of its seven RC delay stages ramps slowly through an inverter threshold on every edge, and the front end adds about 170 points a cycle. Three attempts at a shorter run are recorded here.

| Attempt | Result | Run |
|---|---|---|
| Relative tolerance 1e-3 (1e-4 is the project's setting) | the front end alone gave the same D (412) in 11 min 35 s instead of 15 min 54 s, but the whole sensor stopped at 22 µs with "timestep too small" in QR of bjt_core | hand runs of the conversion deck at tt |
| Tolerance 1e-3 and the npn13G2 self-heating switched off (selft=0) | stopped at 24 µs with "timestep too small" in the bias pair, so self-heating was not the cause; both changes were taken back | hand run of the conversion deck at tt |
| KLU solver | three times slower on the front end | hand run, 60 µs |

The deck therefore keeps the project's tolerance, and the bench is allowed 90 minutes.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| vcm climbed from 1.22 V to 2.35 V during wake-up, and the integrators' reset switches stopped passing it | both integrators push about 0.6 µA into vcm in reset, plus charge at every phase edge, and the vcm follower could sink only 0.5 µA | the follower sinks 3 µA (ptat_bias, M38) |
| The controller stayed in reset in the first d_cosim run | d_cosim lists a vector's most significant bit first, so the deck's first node was bit 4 | the wrapper numbers its bits in the order of the deck's nodes |
| Our own runs found no `.subckt` for the leaf cells | xschem comments out the top cell's `.subckt` line by default | the netlist rule sets `top_is_subckt` |
| "unknown parameter (cparasitic)" in the top-level netlist | an instance of the kit's cparasitic subcircuit was named with a leading c, so ngspice read it as a capacitor | wire loads are `x` instances |
| A temperature sweep of the bias and core stopped at −35 °C ("timestep too small" in an npn13G2) | a dc sweep of temperature drives the self-heating model through a cold point with no settled state | the fit runs one transient for each temperature, from power-up |
| The whole-sensor conversion stopped at 126 µs (cycle 26, in the conversion window) at tt and ff_hot with "timestep too small" in QR of bjt_core, after about 50 minutes of CPU | not yet found. The stop comes only after the integrators leave reset (about 102 µs), and the front end with ideal 3 ns phases and the same core ran through. A hand run of switch_drivers with ptat_bias, bjt_core and 3.45 pF on vl and vr (tt, 3.6 V and 1.32 V, 40 µs) kept QR at 1.13 µA or more with one-hot 1:5 steering, so a swap that leaves QR without current is not the cause there | open; the coupling of integrator1 onto vl and vr in the gaps is the next suspect |
| KLU made the front end three times slower (7 min 22 s against 2 min 20 s for 60 µs) | | the default sparse solver is kept |

## Front end with ideal drivers

Before switch_drivers and the comparator existed, the four analog blocks of the front end were run with ideal phases, an ideal comparator and the co-simulated controller (a hand run at tt, 27 °C, 3.3 V, not committed). The fast conversion gave D = 412, a reading of 27.09 °C, with data-ready 348 µs after en and 50.4 µA from VDDA. That run took 15 min 54 s of CPU for 370 µs with a 50 ns step limit.
