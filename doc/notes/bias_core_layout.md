# bias_core layout

bias_core is the part of ptat_bias whose matching sets the residual offset: the eight unit npn13G2 of the pair, the two rppd halves and the eight chopping switches. It is drawn by layout/bias_core.tcl, a Magic script that places the kit's own npn13G2 from sg13g2_pr.gds (read after `gds readonly true`), takes the rppd strips and the sg13_hv_nmos switches from Magic's device generators, and draws every wire itself. `make layout` runs it and writes build/layout/bias_core.gds. The cell is 73.3 µm × 43.5 µm (3189 µm²).

![bias_core](../bias_core_layout.png)

The picture is generated from the GDS by layout/render.py (`$PYTHON_EXE layout/render.py build/layout/bias_core.gds doc/bias_core_layout.png`).

## Floorplan

| Region | Position | Contents |
|---|---|---|
| npn array | left, 40.2 µm × 28.4 µm | 6 × 4 npn13G2 at the cell pitch (6.7 µm × 7.11 µm), with a substrate tie column on its left |
| ya and yb risers | between the arrays | two Metal3 risers from the pair tracks down to the buses |
| rppd array | right, 22 strips at 0.98 µm pitch | R1 and R2 interdigitated, one dummy strip at each end |
| buses | below the arrays | VSSA, yb, ya, xb and xa on Metal2 |
| switches | bottom right | four mirrored pairs of sg13_hv_nmos, the gate buses chp and chp_b and a substrate tie strip below them |

The pair sits in the middle two rows of the npn array, with side A on ya and side B on yb:

| Row | Column 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| 3 | D | D | D | D | D | D |
| 2 | D | B | A | A | B | D |
| 1 | D | A | B | B | A | D |
| 0 | D | D | D | D | D | D |

Both sides have their centroid at the centre of the array, and every unit sees a neighbour on each side, the dummies included. Each unit has base and collector joined by a Metal1 bar on its left, which rises through a via to the ya or yb track of its row. The emitters drop on Metal2 to the VSSA track of the row. A dummy has its bar on the VSSA track as well, so all three of its terminals are on VSSA.

The rppd strips run in the order D, then ABBA five times, then D, counted from the left. Each half is ten segments of 23.25 µm in series. Side A is chained with Metal1 over the heads (jumps over the B pair at the top, short joins at the bottom), and side B with short Metal1 joins at the top and Metal2 jumps at the bottom. Both ends of each half come out at the bottom, at strips 1 (xa), 2 (xb), 19 (yb) and 20 (ya). The dummy strips are tied to VSSA at both ends.

The switches are placed in the pairs M5/M6 (c1), M8/M7 (c10), M9/M11 (g1) and M12/M10 (g2). The right device of a pair is the mirror image of the left one, so the shared net is the inner diffusion of both and is joined by a short Metal1 bridge. The outer diffusions rise to the signal buses and the gates drop to chp and chp_b.

## Ports

| Port | Layer | Where |
|---|---|---|
| VSSA | Metal2 | bus below the npn array |
| chp, chp_b | Metal2 | gate buses below the switches |
| c1, c10, g1, g2 | Metal1 | bridge between the two switches of each pair |
| xa, xb, ya, yb | Metal2 | right end of the signal buses |

## Devices

| Device | In the layout | In the schematic |
|---|---|---|
| npn13G2, Nx = 1 | 8 units and 16 dummies | 8 units (Q1 to Q8) |
| rppd, w = 0.5 µm, l = 23.25 µm | 20 segments and 2 dummy strips | 20 segments (R1_0 to R1_9, R2_0 to R2_9) |
| sg13_hv_nmos, w = 1 µm, l = 0.5 µm | 8 | 8 (M5 to M12) |

The dummies are not in the schematic. Every terminal of a dummy is on VSSA, so LVS drops them as shorted devices. They stay in the extracted netlist, where they carry no current.

The schematic holds the same ten segments a half. A single strip of 235 µm and ten of 23.5 µm differ by 1.05 % in resistance, because each segment brings its own pair of contact heads (about 70 Ω each). So each segment is 23.25 µm long, which keeps the resistance of a half at 119.47 kΩ (−0.008 % at typical, −0.10 % at wcs and +0.11 % at bcs, from a hand run of the kit's rppd model). That also keeps LVS inside its 1 % size tolerance, which a total of 232.5 µm against 235 µm would not be.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, the kit's KLayout deck on one thread | `signoff run signoff/bias_core.toml --only drc,lvs` | no violation |
| LVS, Magic extraction and netgen | the same run | 36 devices and 11 ports match |
| Extraction, capacitance only | `signoff run signoff/bias_core.toml` (pex) | 181 capacitors in build/signoff/bias_core/netlists/bias_core.spice |

## Results

In signoff/ondie_thermo.toml bias_core has its layout key, so every bench of the models configuration simulates the extracted core (capacitance only) with the schematic of bias_amp. The estimated wire loads on xa, xb, ya and yb are gone from spice/ptat_bias.sp, and the 5 fF on g1 and g2 stay for the run to the amplifier. Every figure below is at tt.

| Bench | Schematic core (ten segments, estimated loads) | Extracted core |
|---|---|---|
| bias_startup | startup_us = 17.19, ibc_ua = 1.0223 | startup_us = 17.21, ibc_ua = 1.0213 |
| bias_offset, 30 samples | −43.2 to +18.7 µV (σ 12.4), row −42.8 µV | −32.3 to +16.0 µV (σ 12.7), row −42.9 µV |
| bias_core, 30 samples | | row −7.0 to +6.3 µV (3σ about the mean) |
| bias_loop | pm_deg = 80.29, fu_khz = 373.4 | pm_deg = 81.33, fu_khz = 373.6 |
| core | vbe_mv = 666.6, dvbe_mv = 42.72, iu29_ua = 1.049 | the same |
| frontend | ql_share = 0.45011, qr_share = 0.84144 (before the segments) | ql_share = 0.44992, qr_share = 0.84135 |

The first two rows come from `signoff sim signoff/ondie_thermo.toml BENCH --corner tt`, with `--schematic` for the schematic column. The last comes from `signoff run signoff/bias_core.toml`, which ends SIGNOFF PASS. The limit of bias_offset and of bias_core is ±100 µV.

bias_core drives the core alone through an ideal chopped loop (a controlled source sets I into c1 and 10 I into c10 so that g1 meets g2), averages the resistor voltage over both chop phases, and takes the reference dVBE of four separate npn13G2 at the same two currents. The loop's residual between g1 and g2 (about 50 µV) is subtracted from the resistor voltage, so the figure does not depend on the loop gain. The second phase is reached by a transient from the first.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| `gds write` stopped with "Failure to read entire subtree" | the script saved the top cell first, and Magic then looked for the generated device cells on disk | the script writes the GDS straight from memory, and `make layout` runs Magic in an emptied folder so that no stale .mag is loaded |
| LVS found no rppd at all | Magic writes the rppd without EXTBlock (111/0) | layout/extblock.py adds EXTBlock to the GDS after Magic |
| 42 EXTB.b violations (space or notch under 0.31 µm) | the first extblock.py drew a block around each strip's heads only, which left notches between strips | one EXTBlock rectangle over the whole strip array, 0.2 µm beyond the poly |
| 44 M2.d violations (Metal2 area under 0.144 µm²) | the rppd generator's head pads of Metal2 (0.36 µm × 0.37 µm) with `vias 1` | the strips are drawn with `vias 0`, and vias are placed only on the B heads that the Metal2 jumps join |
| In the core's offset bench, the ideal loop settled at zero current | with no current every node sits at zero and the loop equation holds as well | the loop's current has a smooth floor near 0.05 µA, far below the 0.5 µA it settles at |
| In the same bench, a third of the samples failed to find the second operating point | a hard floor, `max(v(ctl), 0.05)`, gave the solver a kink | a smooth floor, `(x + sqrt(x² + 0.01))/2` |
| On the extracted core, 19 of 30 samples of the same bench failed their operating point ("singular matrix" at nodes between rppd segments, then gmin and source stepping failed) | a loop gain of 10 µA per µV and no starting point for the core's nodes | a gain of 0.01 µA per µV with its residual subtracted, nodesets on the core's ports, and the second phase reached by a transient |
| bias_loop on the extracted core failed its operating point | it started from zero, with no nodeset | the nodesets of bias_offset, on the amplifier's nets and the X and Y nodes |
| One of 30 samples of bias_offset on the schematic failed its operating point after the rppd halves were split into segments | a singular matrix at a node between two segments, from the start | nodesets on xbias.xa, xbias.ya, xbias.xb and xbias.yb |
