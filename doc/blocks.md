# Block interfaces

The leaf cells are xschem schematics in `xschem/`, netlisted by `make netlists` into `build/xschem/CELL.spice`. The pin order below is the order of the pins in each schematic, and the hand SPICE in `spice/` relies on it.

All analog blocks run from VDDA (3.0 to 3.6 V) on sg13_hv devices and share VSSA, which is also the substrate. power_switch runs from VDDD, which stays up while the IP is off, and is built from sg13_hv devices as well. Every digital control below marked "VDDA level" swings from VSSA to VDDA and comes from `switch_drivers`. A name ending in `_b` is the complement.

## Conventions

- Loop sign: a ΔVBE cycle (vbe low) moves charge that raises `y1p - y1n`, a VBE cycle (vbe high) lowers it. Integrator2 integrates `y1p - y1n` with a positive sign, and `comp` is high when `sump > sumn`. A high `comp` makes the next cycle a VBE cycle, which closes the loop with negative feedback.
- Loop coefficients: with integrator1 gain b, integrator2 gain c (sampling over integrating capacitance) and summing weights k1 on y1 and k2 on y2, the noise transfer is (1 - z^-1)^2 when k1 = 2·k2·c. The real-number model uses the same k1, k2 and c.
- Bias: `ptat_bias` sinks a PTAT current of 1 µA at 27 °C from each of `ibc`, `ibi1`, `ibi2` and `ibcmp` through a cascoded NMOS sink. The receiving block provides a diode-connected PMOS from VDDA into that pin and mirrors it.
- Power-down: with `pwr` low every block draws no static current, every internal bias node is pulled to a rail, every npn13G2 collector is pulled low, and `comp` is low.

## Clock phases

One sample takes one 4 µs clock cycle. The clock high half is φ1 and the low half is φ2. The phases come from a non-overlap generator of gate delays, so the gaps between them are a few nanoseconds.

| Event | Order |
|---|---|
| `p2` falls, then `p2d` | a few ns after the rising clock edge |
| `strb` rises (comparator evaluates the sum held since the fall of `p2`) | once `p2` has fallen |
| `p1` rises (select latches open), then `p1d` (summing node reset) | after `p2d` has fallen |
| unit and chop already waiting at the latches, `sel_vbe` passes a few ns after the strobe | while `p1` is high |
| `strb` falls | at the falling clock edge |
| `p1` falls (sampling instant), then `p1d` | a few ns after the falling clock edge |
| `p2` rises, then `p2d` (core split swapped in a ΔVBE cycle) | after `p1d` has fallen |

`p1` and `p2` drive the switches that define the sampling instant (the OTA1 unity-gain switch, the top plates), and `p1d` and `p2d` drive the bottom-plate and input switches, which open later. No select, steering change or bottom plate may move while `p1` and `p2` are both low, because OTA1's inputs float then.

## ptat_bias

| Pin | Dir | Function |
|---|---|---|
| VDDA, VSSA | supply | |
| pwr, pwr_b | in, VDDA level | enable, with start-up gated by it |
| chp, chp_b | in, VDDA level | chopping phase, toggles every 2 cycles |
| ibc | out | 1 µA PTAT sink to bjt_core |
| ibi1 | out | 1 µA PTAT sink to integrator1 |
| ibi2 | out | 1 µA PTAT sink to integrator2 |
| ibcmp | out | 1 µA PTAT sink to the comparator |
| vcm | out | common-mode reference for both integrators, 1.0 to 1.4 V |

## bjt_core

| Pin | Dir | Function |
|---|---|---|
| VDDA, VSSA | supply | |
| pwr, pwr_b | in, VDDA level | enable |
| ibc | in | bias current from ptat_bias |
| sl0 … sl5, sl0_b … sl5_b | in, VDDA level | unit source k is steered to QL when slk is high, else to QR |
| tr0 … tr5, tr0_b … tr5_b | in, VDDA level | static trim code, tr5 the most significant bit |
| vl, vr | out | collector and base of QL and QR |

The unit current is Iu·(0.55 + 0.98·code/63), so code 29 gives about 1.0 Iu. The split must swap with `p2d`, after `p2` has opened Cint1, because a swap at the fall of `p2` loses part of the ΔVBE charge (11.5 mV of y1 a cycle in a first trial). `switch_drivers` decodes the steering so that a ΔVBE cycle gives 1:5 in φ1 and 5:1 in φ2 with the DEM unit on QL in φ1, and a VBE cycle keeps the DEM unit on QL in both phases.

## integrator1

| Pin | Dir | Function |
|---|---|---|
| VDDA, VSSA | supply | |
| pwr, pwr_b | in, VDDA level | enable |
| rst, rst_b | in, VDDA level | holds the integrator in reset and precharges the CMFB capacitors |
| p1, p1_b, p1d, p1d_b, p2, p2_b, p2d, p2d_b | in, VDDA level | clock phases |
| vbe, vbe_b | in, VDDA level | VBE cycle when high |
| vl, vr | in | from bjt_core |
| vcm | in | common-mode reference |
| ibi1 | in | bias current |
| y1p, y1n | out | integrator outputs, valid in φ2 |

The OTA is in unity gain during φ1, so its offset is sampled on the input capacitors and cancelled. The 21-unit ΔVBE groups stay on `vl` and `vr` in every cycle. They move no charge in a VBE cycle, because `vl` and `vr` are constant then, and parking them on VSSA would make `vl` sag, since 1 µA can't recharge 3.2 pF within a phase. The 2-unit VBE groups take `vl` in φ1 and VSSA in φ2 on the positive side, and the reverse on the negative side, in VBE cycles, and stay on VSSA otherwise. Their bottom plates move only through switches gated by `p1d` or `p2d`, so they float in the gaps and no charge reaches the floating summing nodes.

## integrator2

| Pin | Dir | Function |
|---|---|---|
| VDDA, VSSA | supply | |
| pwr, pwr_b, rst, rst_b | in, VDDA level | as for integrator1 |
| p1 … p2d_b | in, VDDA level | clock phases |
| y1p, y1n | in | from integrator1 |
| vcm, ibi2 | in | |
| y2p, y2n | out | integrator outputs |
| sump, sumn | out | feed-forward sum for the comparator, held from the fall of `p2` until `p1d` resets it |

The sampling capacitors track `y1` in φ2 and transfer in φ1, so they are part of OTA1's φ2 load.

## comparator

| Pin | Dir | Function |
|---|---|---|
| VDDA, VSSA, VDDD, VSSD | supply | |
| pwr, pwr_b | in, VDDA level | enable, and reset of the output latch |
| strb | in, VDDA level | evaluate while high |
| sump, sumn | in | from integrator2 |
| ibcmp | in | bias current |
| comp | out, VDDD level | decision, held until the next strobe |

## switch_drivers

| Pin | Dir | Function |
|---|---|---|
| VDDA, VSSA, VDDD, VSSD | supply | |
| clk | in, VDDD | 250 kHz sample clock |
| run | in, VDDD | gates the clock into the non-overlap generator while `clk` is low |
| pwr_on, int_rst | in, VDDD | from the controller |
| sel_vbe, unit0 … unit5, chop | in, VDDD | selects, through latches transparent while `p1` is high and cleared to sel_vbe 0, unit0 1, unit1 … unit5 0 and chop 0 while `pwr` is low |
| trim0 … trim5 | in, VDDD | static trim code |
| iso | in, VDDD | from power_switch, low while en is low or the controller is in power-on reset. While it is low, the cell ignores run, pwr_on, int_rst and the selects, which then drive only gates, and holds pwr low, rst high, the run latch cleared and every select at its power-down value |
| pwr, pwr_b, rst, rst_b | out, VDDA level | |
| p1, p1_b, p1d, p1d_b, p2, p2_b, p2d, p2d_b | out, VDDA level | clock phases |
| strb | out, VDDA level | comparator strobe |
| vbe, vbe_b, chp, chp_b | out, VDDA level | latched selects |
| sl0 … sl5, sl0_b … sl5_b | out, VDDA level | core steering, slk = unitk XOR (`p2d` AND NOT `vbe`) |
| tr0 … tr5, tr0_b … tr5_b | out, VDDA level | static trim code |

With `run` low, `p1`, `p1d`, `p2`, `p2d` and `strb` stay low and every latched select keeps its state. While `int_rst` is high `strb` stays low. While `iso` is low the clock is held low on VDDD, so no phase or strobe rises. With VDDA up and VDDD absent the cell comes up with pwr low and rst high.

## power_switch

| Pin | Dir | Function |
|---|---|---|
| VDDD, VSSD | supply | always on |
| en | in, VDDD | high powers the IP |
| clk | in, VDDD | 250 kHz sample clock from the host |
| VDDC | out | the controller's rail, switched from VDDD while en is high and pulled to VSSD while it is low |
| clkc | out, VDDD | clk gated by en, to the controller and switch_drivers |
| por_n | out, VDDD | low while en is low, rises at the first rising edge of clkc at which VDDC is up |
| iso | out, VDDD | en and por_n, isolates the controller's outputs in switch_drivers while low |

## ondie_thermo

spice/ondie_thermo.sp wires power_switch, switch_drivers and sensor_frontend into the analog macro. The controller is placed beside it on VDDC. Its pins, in order:

| Pin | Dir | Connects to |
|---|---|---|
| VDDA, VSSA, VDDD, VSSD | supply | |
| VDDC | out | the controller's supply |
| clk, en | in | host |
| clkc, por_n | out | the controller's clock and power-on reset |
| run, pwr_on, int_rst, sel_vbe, unit0 … unit5, chop | in | controller outputs |
| trim0 … trim5 | in | host |
| comp | out | controller |
