# power_switch

## Design

power_switch takes the controller's rail VDDC from VDDD while `en` is high, and pulls it to VSSD while `en` is low, so the controller's sg13_lv cells leak nothing in power-down. The cell itself stays powered from VDDD all the time, so every device in it is sg13_hv (an off sg13_lv device leaks 7 to 12 nA per µm at ff, 125 °C, against about 0.08 nA per µm for sg13_hv at 1.32 V). It also gates the clock, makes the controller's power-on reset `por_n` and the isolation enable `iso` for switch_drivers.

```
.subckt power_switch VDDD VSSD en clk VDDC clkc por_n iso
```

| Pin | Dir | Function |
|---|---|---|
| VDDD, VSSD | supply | always on, 1.08 to 1.32 V |
| en | in, VDDD level | high powers the IP |
| clk | in, VDDD level | 250 kHz bench clock |
| VDDC | out | switched supply of the controller |
| clkc | out | clk gated by en, to the controller's 53 flip-flops and to switch_drivers |
| por_n | out, VDDD level | low while en is low, rises at the first rising clkc edge after VDDC is detected |
| iso | out, VDDD level | en and por_n, low while either is low |

| Part | Devices | Sizes |
|---|---|---|
| en inverter, drives `en_b` | M1, M2 | 2 / 1 µm |
| Header, VDDD to VDDC, gate on `en_b` | M3 | PMOS 40/0.45 µm, 8 fingers |
| VDDC pull-down, gate on `en_b` | M4 | NMOS 2/0.45 µm |
| Decoupling capacitor on VDDC | C1 | cap_cmim 150 × 150 µm, about 34 pF |
| Clock gate: NAND of clk and en, inverter | M5 to M10 | NAND 2 µm, inverter 12 / 4 µm |
| VDDC detector | M11 to M16 | PMOS 8/0.45 µm over three NMOS 0.3/8 µm in series, inverter |
| por_n flip-flop, cleared by en | M17 to M40 | 0.5 µm transmission gates and gates |
| por_n and iso drivers | M41 to M50 | |
| Wire loads (cparasitic) | C2 to C4 | 50 fF on clkc, 20 fF on iso, 10 fF on por_n |

### Header, pull-down and decoupling

The header is one 40 µm sg13_hv PMOS whose gate is `en_b`. Fully on at ss, −40 °C and 1.08 V it gives about 700 Ω with 50 mV across it, and off at ff, 125 °C and 1.32 V it leaks about 3.3 nA. The pull-down is a 2 µm NMOS on the same gate. It turns on only above its threshold while the header turns off below VDDD − |Vtp|, so at ss the two never conduct together, and at ff the overlap lasts about a nanosecond. It empties the decoupling capacitor in well under a microsecond, inside the clock cycle for which the host must hold en low.

VDDC dips at every clock edge, rising and falling alike, whether the controller's state moves or not. The charge goes into the internal clock inverters of the 53 flip-flops, which switch within a few ns of the clkc edge, far faster than the header can refill (its time constant with the decap is several ns at ff and tens of ns at ss). So the dip is that charge shared onto the capacitance of VDDC, which is C1 plus the controller's own cells. The cells add about 2.7 pF at tt and 3.3 pF at ff_hot (a hand run of the controller's netlist alone, held in reset with the clock stopped, charged by a 10 % step of its supply, leakage subtracted, not committed). With C1 at 12 pF the wakeup bench gave 9.4 % at ff_hot, 4.5 % at tt and 2.8 % at ss_cold, which is about 1.8 pC an edge at ff_hot. C1 is therefore 150 × 150 µm (about 34 pF, 30 pF at bcs), which puts ff_hot near 4 %. It can sit above the controller's cells. The header charges the larger VDDC in about a hundred nanoseconds, with a peak of a few mA from VDDD.

### Clock gate

clk meets one sg13_hv NAND with en before anything else. en sits on the NMOS next to the output, so with en low the output node is cut off from the clk transistor, and only the NAND's clk gates see the clock. Nothing else in the cell, the controller or switch_drivers moves while en is low. The inverter after the NAND drives `clkc`: 53 flip-flop clock pins (about 160 fF) and the clock input of switch_drivers, plus 50 fF of estimated wiring. With 250 fF it gives edges of 4.2 ns rising and 2.7 ns falling (10 to 90 %) at ss, −40 °C, 1.08 V, and 1.4 ns at ff_hot.

If en rises while clk is high, clkc rises with en. That edge is harmless: VDDC is still near zero, so the detector's output is low and por_n stays low, and the controller is held in reset.

### VDDC detector and por_n

The architecture asks for por_n to rise only once VDDC is within 10 % of VDDD. A static detector with no current once VDDC is up or down has to compare VDDC with VDDD through a threshold, and a plain inverter on VDDD with its input on VDDC trips near half of VDDD. We skew it as far as is practical: an 8 µm PMOS against three 0.3/8 µm NMOS in series. With VDDC at VSSD the NMOS stack is off, and with VDDC at VDDD the PMOS is off, so the detector draws nothing in either state. Its DC trip point (a DC sweep of these devices alone, hand run, not committed) is

| Corner | ss_cold | tt | ff_hot |
|---|---|---|---|
| DC trip, % of VDDD | 58 | 64 | 77 |

The weak stack is also slow. It needs about 100 ns to pull `vddc_low` down, far longer than the header needs to charge VDDC, so on a wake-up the detector output rises only once VDDC is nearly at VDDD. The wakeup bench prints VDDC at that moment (`detect_pct`, table below).

The controller is safe at the first clock edge after detection for three reasons:

- The controller is held in reset by por_n until that edge, and a held reset needs only a supply at which the lv cells hold a level, which 58 % of 1.08 V is by a wide margin.
- por_n rises about 12 ns after the clkc edge (the flip-flop and two inverters), after the controller's flip-flops have taken that edge in reset, so the edge itself moves no state.
- The next edge that moves state is the falling edge half a cycle later (the decimator, which in the start state loads its reset values) and the rising edge a whole cycle later. VDDC settles with a time constant of tens of nanoseconds, so it is within a fraction of a percent of VDDD by then, whatever its level at detection.

The flip-flop is a static master-slave of transmission gates on VDDD, clocked by `clkc` through two local inverters. Its master holds through a NAND with en and its slave through a NOR with `en_b`, so en low clears it at once and holds it cleared. D is `vddc_ok`, so por_n rises at the first rising clkc edge at which the detector has seen VDDC. The controller's reset is rst_n and por_n together.

### iso

iso is en AND por_n, a NAND and an inverter sized for about 30 fF of hv gates in switch_drivers. It falls with en directly, ahead of the flip-flop's clear, and rises a few ns after por_n.

### Power-down

With en low: `en_b` is high, the header is off and VDDC is held at VSSD, `clkc` is low, the detector's input is at VSSD, and the flip-flop is cleared with its clock low, so por_n and iso are low. Every node sits at a rail.

## Wakeup bench

bench/wakeup.py is a command bench. It synthesises the controller with thermo/gates.py inside the run, simulates power_switch, switch_drivers and the controller's gate-level netlist on the kit's standard-cell transistors, and reads the waveforms. Every controller output that goes to switch_drivers passes a kit sg13g2_buf_1 on VDDC, as the flow's output buffers, and the outputs of switch_drivers carry the gate loads of the analog blocks (kit cparasitic). The bench pins are driven through 1 kΩ with 5 ns edges and carry 50 fF of wiring each.

The supplies ramp in 20 ns from zero, en stays low for two clock cycles with the clock running, then rises 1.3 µs into the clock's high half, and the run continues for four cycles, which hold por_n, pwr_on and two edges of the wake-up count. The clock rises at 2, 6, 10 µs and so on, and en rises at 11.3 µs. switch_drivers takes iso from power_switch.

| Figure | Definition |
|---|---|
| vddc_ramp_ns | en rising (half of VDDD) to VDDC at 90 % of VDDD |
| vddc_droop_pct | largest dip of VDDC below VDDD, in % of VDDD, from por_n rising to the end |
| detect_pct, vddc_por_pct | VDDC in % of VDDD when `vddc_ok` rises and when por_n rises |
| por_us | en rising to por_n rising |
| pwr_on_us, pwr_on_edge | en rising to pwr_on rising at the switch_drivers input, and which rising clock edge after en that was |
| reset_wrong | controller outputs at the switch_drivers inputs off their reset value (against half of VDDC) from 50 ns after VDDC is within 10 % of VDDD until por_n rises, plus switch_drivers outputs (pwr, rst, p1, p2, strb, vbe, chp) off their power-down value (against half of VDDA) from en rising until por_n rises. The controller's outputs follow VDDC up through the kit buffers with a delay, and iso holds the macro meanwhile |
| ipd_na | VDDD current of power_switch alone, averaged over two clock periods with en low and the clock running (2 to 10 µs). A figure near zero can come out slightly negative from the integration |

Reset values: pwr_on 0, run 0, int_rst 1, sel_vbe 0, unit0 1, unit1 to unit5 0, chop 0.

## Results

The figures are from `signoff sim signoff/ondie_thermo.toml wakeup -j 3` at commit 3000344, on the schematics.

| Corner | vddc_ramp_ns | vddc_droop_pct | detect_pct | vddc_por_pct | por_us | pwr_on_us | reset_wrong | ipd_na | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 89.1 | 1.87 | 98.5 | 98.7 | 2.707 | 6.704 | 0 | 0.009 | 996 s |
| ss_cold | 204 | 1.17 | 99.3 | 99.5 | 2.713 | 6.706 | 0 | −0.002 | 1045 s |
| ff_hot | 55.2 | 4.54 | 98.1 | 96.5 | 2.705 | 6.702 | 0 | 5.37 | 946 s |

The droop is measured over the por_n edge, the pwr_on edge and two edges of the wake-up count. The conversion's own edges, where the decimator's 17-bit accumulator also toggles at the falling edge, are not run with the controller on transistors, so the droop there is not measured.

## Leakage

With en low and the clock running, power_switch draws 5.37 nA from VDDD at ff_hot (`ipd_na` above, the header's 3.3 nA included). The powerdown bench counts it with the rest of the IP (doc/notes/powerdown.md).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| VDDC dipped 3.9 % at ss_cold with 7.3 pF of decap, too little margin for the corner's MIM at bcs | the clock edges of 53 flip-flops draw their charge in a few ns, far faster than the header | C1 12 pF |
| With 12 pF VDDC dipped 9.4 % at ff_hot | the same charge is larger at ff, about 1.8 pC an edge | C1 about 34 pF (150 × 150 µm), 4.5 % at ff_hot |
| The wakeup run stopped with a time step too small across the supply and VDDC ramps and at clock edges | steps across fast ramps into the gate-level controller | vmark forces a time point every nanosecond through them |
| A bench pin seeing only MOS gates behind its 1 kΩ stopped the run | no capacitance on the pin node | 50 fF of pin wiring on every bench pin |
| reset_wrong read 2 on the controller's pins in a run before switch_drivers had iso, int_rst and unit0 low while VDDC ramped | the kit buffers follow VDDC up with a delay, and the check started at VDDC at half of VDDD | the check of the pins starts 50 ns after VDDC is within 10 % of VDDD, and the drivers' outputs are checked from en on |
