# Power-down of the whole IP

While en is low the whole IP is off, the controller included. power_switch turns its sg13_hv header off and pulls VDDC to VSSD, so the controller's cells hold no charge and leak nothing. Its outputs at the macro's inputs sit near 0 V from unpowered cells, and switch_drivers holds every one at its reset value through iso (doc/notes/switch_drivers.md). The clock keeps running at the pin, but one sg13_hv NAND in power_switch gates it with en, so nothing behind that NAND toggles. What is left is sg13_hv leakage on VDDA and VDDD.

The powerdown bench (bench/powerdown.py) runs the whole IP on transistors: the analog macro with power_switch, and the controller as its Yosys netlist on the kit's standard-cell transistors (thermo/gates.py), with kit buffers at its outputs on VDDC. The supplies ramp up from zero, en stays low, the clock runs from 2 µs, and the current of VDDA and VDDD together is averaged from 20 to 32 µs.

| Supply at ff_hot (ff, bcs, 125 °C, 3.6 V, 1.32 V) | Current |
|---|---|
| VDDA | 30.8 nA |
| VDDD, with VDDC off | 5.6 nA |
| Whole IP | 36.4 nA |

These figures are from `signoff sim signoff/ondie_thermo.toml powerdown --corner tt,ss_cold,ff_hot -j 3` at commit 99eeaed (schematics, bias_core extracted, 3.5 minutes of CPU with two other runs of the bench beside it). The row holds 200 nA and the stretch row 50 nA, both at ff_hot only. The same run gives 0.20 nA at tt and 0.063 nA at ss_cold. The bench runs every npn13G2 without self-heating, which carries no current in power-down anyway.

## Failure: the controller leaked on VDDD

| | |
|---|---|
| What was seen | With the controller on VDDD, as in the first release, the bench drew 10.9 µA at ff_hot: 29.9 nA from VDDA and 10.9 µA from VDDD, 55 times the row (`signoff sim signoff/ondie_thermo.toml powerdown --corner ff_hot` at commit c702ba2, schematics with bias_core extracted, 344 cells with 57 flip-flops, 13.7 minutes of CPU with the clock running into the controller). |
| Cause | The controller is about 340 sg13g2 cells on sg13_lv devices, which leak 7 to 12 nA per µm of width when off at ff and 125 °C, and it stayed powered between conversions to hold result and drdy. The earlier powerdown deck simulated the analog macro alone, and the controller's leakage was taken from the flow's Liberty reports at −40 °C and at the slow process, neither of which is the row's corner, so the row was signed off on the macro only. |
| Fix | The controller runs from VDDC, switched from VDDD by power_switch while en is high. A rising en starts a conversion from the power-on reset, and result and drdy read low while en is low. switch_drivers isolates the controller's outputs with iso, and the clock is gated by en ahead of every other gate. |
| After | 36.4 nA at ff_hot (above). The fix held at the first attempt, so there are no further records. |

## Failure: the bench stopped at ss_cold in the supply ramp

| | |
|---|---|
| What was seen | With a 200 ns step limit the bench stopped at 0.44 µs at ss_cold with "timestep too small" in an npn13G2 of the bias core, with self-heating on and off alike (hand runs of the signoff deck at commit 50cecbf, and a copy with rshunt=1e14 stopped at the same time). ff_hot and tt passed. |
| Cause | Not separated. At −40 °C and about 0.45 V of VDDA and VDDD in the ramp, every sg13_hv device is below threshold and most nodes of the macro and the unpowered controller float. |
| Fix | A 100 ns step limit, as the bench had at first. A copy of the same deck with only that change ran through at ss_cold (0.063 nA). |
