# Integration notes

The whole sensor is `spice/ondie_thermo.sp`: switch_drivers and `sensor_frontend` (bias, core, both integrators and the comparator), with estimated wire loads on the lines between the blocks. The controller is not part of the SPICE netlist. The conversion and power-down benches run it from the RTL through ngspice's d_cosim model and Verilator, and a kit buffer (sg13g2_buf_1) drives each of its outputs into switch_drivers.

## Starting a run

Both whole-sensor benches start from `uic` with the supplies ramping up from zero (VDDD over 1 µs, VDDA over 3 µs). With every phase low, several capacitor nodes of the integrators have no dc path, so an operating point of the whole circuit fails, and ngspice's transient fallback alternated with the digital event loop for minutes without converging. Starting from zero with real supply ramps also powers every latch up as it would on a die. A step from zero to the full VDDA at t = 0 stopped the bias at 20 ps ("timestep too small" on its amplifier output), which the ramp avoids.

## Run time of the conversion

The conversion's target is 20 minutes of CPU a corner on one core, its own bias and core run for the trim code included. Its cost is time points times CPU a point. The whole sensor (about 600 MOS and 11 npn13G2 on the schematic) costs 37 to 40 ms of CPU an accepted point, and a plateau of either phase needs only about 25 points. Nearly all the points of a cycle fall in the 20 ns after each clock edge, where the gate transitions of switch_drivers, the select latches and the comparator follow one another and each holds the step at 3 to 20 ps while it moves.

ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device, and the controller and its bridges are XSPICE devices. The deck takes trtol back with `set xtrtol`. At 7 the run at ss_cold stopped at power-up (22.8 µs, QR, "temperature limiting function received NaN" while vl discharged towards zero current before the bias had started), so the deck uses 4, which passed that point with the pulse clock. The deck now drives the clock from a behavioural trapezoid with forced time points around each edge, a 50 ns step limit, and every npn13G2 without self-heating (see `doc/notes/stall.md`).

These are hand runs of the conversion deck on the schematic (a scratch copy that stops after N cycles and writes the waveforms), at tt unless said otherwise. A cycle is 4 µs, and the window opens in cycle 17.

| Attempt | Points a cycle (wake-up, conversion) | CPU a point | Result |
|---|---|---|---|
| First gate-delay drivers, reltol 1e-4, trtol 1 (XSPICE), 20 cycles | 1,060 to 1,150, 1,170 to 1,370 | 40 ms | too slow, about 75 minutes for the fast conversion |
| The same with reltol 1e-3, 22 cycles | 510 to 546, 550 to 630 | 40 ms | half the points, but vl fell by 92 mV at the start of a ΔVBE cycle after a VBE cycle (see below) |
| trtol 20 or itl4 30 with reltol 1e-4, 6 cycles | no change | | trtol is forced to 1 by XSPICE, so neither option acts |
| method=trap, reltol 1e-4, 6 cycles | 25 % fewer | | taken no further, since gear was chosen for the PSP models |
| reltol 1e-4 and xtrtol 7, vbe break before make, 22 cycles | 570 to 617, 620 to 707 | 37 ms | about 33 minutes for the fast conversion |
| reltol 1e-3 and xtrtol 7, 22 cycles | | | stopped at 0.39 µs in QR during the supply ramp |
| reltol 1e-3 and xtrtol 3, 22 cycles; method=trap and xtrtol 7 | | | both stopped below 0.5 µs in QR during the supply ramp |
| reltol 1e-4 and xtrtol 7, ss_cold, 9 cycles | | | stopped at 22.8 µs in QR at power-up |
| reltol 1e-4 and xtrtol 4, ss_cold, 9 cycles | about 590 in wake-up | 47 ms | passed power-up; taken for the bench |
| reltol 1e-4 and xtrtol 4, behavioural clock with marks around the edges, 100 ns limit, 81 cycles, tt, on a machine running eight such runs | 775 over the whole run (65,151 accepted, 25,687 rejected) | 46 ms | finished; about 50 minutes of CPU |
| reltol 1e-3 and xtrtol 7 with the committed bench of dfaf06b (behavioural clock and marks, 50 ns limit, no self-heating), tt, `signoff sim signoff/ondie_thermo.toml conversion --corner tt` on a copy | 847 points in the first 22.9 µs | | stopped at 22.9 µs in QR of the core during the bias start-up, so the looser tolerance still does not survive the power-up |

The figures of the bench's own runs at each corner are in `doc/runs.md`. The 20-minute target is missed: the points a cycle follow the number of separate gate transitions at the clock edges, and the remaining way down is fewer of them in switch_drivers (for example the select latches written only when their input changes, and fewer inverters behind each phase) or a looser tolerance that survives the power-up. A looser tolerance was tried again on the bench as it stands (reltol 1e-3, table above) and still stopped in the bias start-up, so the figure stays at 35 to 39 minutes a corner (CI at 7042542). Fewer gate transitions would mean changing switch_drivers, whose timing every block bench and the drivers rows rest on, and that was not attempted.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| vcm climbed from 1.22 V to 2.35 V during wake-up, and the integrators' reset switches stopped passing it | both integrators push about 0.6 µA into vcm in reset, plus charge at every phase edge, and the vcm follower could sink only 0.5 µA | the follower sinks 3 µA (ptat_bias, M38) |
| The controller stayed in reset in the first d_cosim run | d_cosim lists a vector's most significant bit first, so the deck's first node was bit 4 | the wrapper numbers its bits in the order of the deck's nodes |
| Our own runs found no `.subckt` for the leaf cells | xschem comments out the top cell's `.subckt` line by default | the netlist rule sets `top_is_subckt` |
| "unknown parameter (cparasitic)" in the top-level netlist | an instance of the kit's cparasitic subcircuit was named with a leading c, so ngspice read it as a capacitor | wire loads are `x` instances |
| A temperature sweep of the bias and core stopped at −35 °C ("timestep too small" in an npn13G2) | a dc sweep of temperature drives the self-heating model through a cold point with no settled state | the fit runs one transient for each temperature, from power-up |
| The whole-sensor conversion stopped at 126 µs (cycle 26, in the conversion window) at tt and ff_hot with "timestep too small" in QR of bjt_core, after about 50 minutes of CPU | vl and vr were dragged by integrator1's summing nodes through the 3.2 pF ΔVBE groups until QR carried almost nothing | see `doc/notes/stall.md`: the VBE groups gated by `p1d` and `p2d` with 400 kΩ in series, 4 pF on vl and vr, and gaps of a few ns |
| vl fell by 92 mV (QL at 3 % of its current) 5 ns into φ1 of every ΔVBE cycle that followed a VBE cycle, in the first whole-sensor runs with the gate-delay drivers | `vbe` and `vbe_b` overlapped for a few ns while `sel_vbe` was written, and integrator1's VBE switches then joined vl to VSSA | `vbe` and `vbe_b` break before make in switch_drivers |
| The trim run of the conversion bench failed its operating point at ff, 27 °C, 3.6 V ("timestep too small" in the bias pair), once bjt_core had its hold capacitors | the power-down operating point of the self-biased bias is fragile, and a new node order was enough to lose it | the bias and core runs start with pwr high from `.nodeset` values near the running bias, as bench/core.sp does |
| With the gate-delay drivers and the mended front end, the conversion stopped at a rising clock edge (126 µs at ss_cold and ff_hot, 138 µs at tt, CI at 09e6ac7) | a Newton attempt that failed at the edge was never recovered by a shorter retry; the same edge failed with the co-simulated controller replaced by PWL sources, and with self-heating off | a behavioural clock with forced time points 2 ns before and 2 and 12 ns after each edge, a 50 ns step limit, and every npn13G2 without self-heating in this run (`doc/notes/stall.md`) |
| In the CI run at 7ce7c20 the conversion reached data-ready at every corner, but the bench exited 1 | its VCE measures named the 16 dummy npn13G2 of the drawn bias core, whose collector is VSSA, and ngspice rejected `v(0)` | the VCE list leaves out npn13G2 whose collector and emitter share a net (add430a) |
| In the conversion bench at add430a the model's charge run at ff_hot stopped in its operating point at a dummy npn13G2 | it took the netlist with self-heating, whose model returns NaN at zero current | the model's runs take the same cells without self-heating as the conversion (a519b85); its ff_hot reading was then run by hand |
| With the trim code taken from the model (19 at ss_cold instead of 18), the conversion at ss_cold stopped at 23.0 µs in an npn13G2 of the extracted bias core | a Newton failure in the bias amplifier's slew about 1 µs after pwr_on rises, which a 20 ns step limit did not avoid | a forced time point every 10 ns from 22 to 26 µs (`doc/notes/stall.md`) |
| KLU made the front end three times slower (7 min 22 s against 2 min 20 s for 60 µs) | | the default sparse solver is kept |

## Front end with ideal drivers

Before switch_drivers and the comparator existed, the four analog blocks of the front end were run with ideal phases, an ideal comparator and the co-simulated controller (a hand run at tt, 27 °C, 3.3 V, not committed). The fast conversion gave D = 412, a reading of 27.09 °C, with data-ready 348 µs after en and 50.4 µA from VDDA. That run took 15 min 54 s of CPU for 370 µs with a 50 ns step limit.
