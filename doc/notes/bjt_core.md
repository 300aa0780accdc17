# bjt_core design notes

The core makes VBE and ΔVBE for the modulator. Six PMOS unit sources of Iu are steered one by one to QL or QR, which are single npn13G2 devices with base tied to collector, so VCE = VBE and never exceeds about 0.8 V. A unit npn at 1 µA gives VBE of about 0.665 V at 27 °C, as the architecture assumes, so each side is one unit device.

## Operation

The 1 µA from ibc enters a PMOS diode (M1) made of 256 cells of 1u/4u. The trim DAC is built from the same cell, so each cell carries Iu/256. A fixed group of 35 cells (M2) and binary groups of 1 to 32 cells (M3 to M8), switched by M9 to M14, add into the NMOS diode trim. This current, Iu/4·(35 + code)/64, is mirrored 1:1 (M15, M16) into the PMOS diode pu (M17), and each unit source (M18 to M23) is four times pu. With ibc = Iu the unit current is

    Iu·(35 + code)/64

which is 0.55, 1.00 and 1.53 Iu at codes 0, 29 and 63, matching Iu·(0.55 + 0.98·code/63) to within 0.5 %. One code step moves the unit current by 1/64 of its nominal value, or 0.40 mV of VBE at code 29.

The DAC switches (PMOS, gate trk_b) and the steering switches (NMOS, gate slk to QL and slk_b to QR) all sit in series with a current source, so their resistance adds no error. NMOS is used for steering because the collectors sit at 0.45 to 0.85 V, where a PMOS switch with its gate at VSSA would barely turn on.

With pwr low, ibc and pu are pulled to VDDA, trim to VSSA, and vl and vr to VSSA.

## Sizes

| Device | Size | Reason |
|---|---|---|
| M1 | 1u/4u, m = 256 | same cell as the DAC, so the code sets the ratio exactly |
| M2 to M8 | 1u/4u, m = 35, 1, 2, 4, 8, 16, 32 | fixed part and bits |
| M15, M16 | 1u/10u | 1:1 NMOS mirror |
| M17 | 2u/10u | a quarter of one unit source |
| M18 to M23 | 2u/10u, m = 4 | Iu, long L for matching |
| QL, QR | npn13G2, Nx = 1 | 1 µA for VBE of 0.665 V |

The unit sources are not cascoded. Their drains sit 2 V or more below VDDA, where a 2u/10u source changes by about 0.1 % for 0.5 V, and the DEM of the modulator averages the unit-to-unit errors.

## Results

From the schematic with ptat_bias supplying ibc, chop phase held, 3.45 pF on vl and vr for the sampling capacitors of integrator1. idd_ua is the VDDA current of bjt_core alone at code 29 and includes the 1 µA input branch.

| Corner | vbe_mv | dvbe_mv | iu0_ua | iu29_ua | iu63_ua | idd_ua |
|---|---|---|---|---|---|---|
| tt, 27 °C, 3.3 V | 666.6 | 42.72 | 0.577 | 1.049 | 1.601 | 7.84 |
| ss_cold, −40 °C, 3.0 V | 756.8 | 32.83 | 0.406 | 0.738 | 1.126 | 5.51 |
| ff_hot, 125 °C, 3.6 V | 529.4 | 57.58 | 0.851 | 1.545 | 2.355 | 11.55 |

The core takes 7.84 µA at tt against a budget of 8 µA. Iu at code 29 is 2 % above ibc (1.026 µA), from the two mirrors. With pwr low it draws 3.0 nA at ff, 125 °C, 3.6 V (hand operating point).

The bench runs five operating points and takes 8 s of CPU at tt. vbe_mv is vl with unit 0 on QL. dvbe_mv is the VBE of QL with five units minus that with one, so QL's own mismatch drops out. For the unit currents vl is held at 0.3 V through vforce, which keeps QL off, and the current of unit 0 flows out through vforce.

core.sp has no [[bench]] entry in signoff/ondie_thermo.toml yet. The figures above were run through a configuration outside the project that includes signoff/ondie_thermo.toml and adds the bench with `deck = "bench/core.sp"`.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Operating points after the first failed to converge, or fell back to a transient operating point that failed | `alterparam` with `reset` rebuilds the circuit and the solver starts from zero, where the self-biased ptat_bias is hard to find | code and steering are changed with `alter` on the sources, and `.nodeset` starts each point near the running bias |
| The first DAC with 0.5u cells and a 4u/4u input diode gave 1.47 µA at code 29 | narrow-width effect between cells of different width | input diode and DAC use one cell size |

## Not tried

The steering has only been run in DC. The settling of vl and vr when the sampling capacitors switch onto them, the charge injection of the steering switches, and the supply sensitivity of the uncascoded unit sources have not been simulated.
