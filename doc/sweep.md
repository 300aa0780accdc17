# Model sweep

`make sweep` writes this file. It runs the real-number model in accurate mode after a trim at 27 °C and 3.3 V, over −40 to 125 °C in 1 °C steps and 3.0 to 3.6 V in 0.1 V steps, for 30 draws of the model's mismatch inputs (seed 1). The model's parameters come from runs of the schematics at tt (bias_core schematic, not its layout), made by the sweep itself as bench/model.py makes them. Between the simulated supplies of 3.0, 3.3 and 3.6 V the core is interpolated by a quadratic in supply. Every figure here is from the model.

| Mismatch input | σ | Source |
|---|---|---|
| Unit current of each of the six sources | 0.36 % | core_ratio, spread of dVBE over the pointer positions |
| Bias current of each chop phase about the two-phase mean | 3 % | 9 % at 3σ, architecture |
| Emitter area of QL | 10 % | the kit's npn13G2 mismatch |
| Comparator offset | 3.76 mV | comparator_offset |
| Integrator1 residual step per cycle | 0.024 mV | integ_offset (step_mv) |
| Integrator1 step at the reset release | 2 mV | integ_offset note |

The capacitor ratio of α and the residual offset of the bias are not drawn, because no project run gives their spread yet.

Nominal parameters at 27 °C and 3.3 V: VBE 666.60 mV, dVBE 42.720 mV, gain_dvbe 2.0905, gain_vbe 0.19908, leak 1.24e-03, comparator offset -0.016 mV.

## Results

Over 34860 conversions the worst error is -0.524 °C. 0 exceed the limit of ±2.0 °C and 0 the stretch target of ±1.0 °C.

| Draw | Trim code | Worst error (°C) | At | Least (°C) | Greatest (°C) | Failed runs |
|---|---|---|---|---|---|---|
| 0 | 20 | -0.149 | 112 °C, 3.6 V | -0.149 | +0.061 | 0 |
| 1 | 33 | -0.524 | 120 °C, 3.5 V | -0.524 | -0.017 | 0 |
| 2 | 32 | +0.117 | -16 °C, 3.0 V | -0.098 | +0.117 | 0 |
| 3 | 42 | +0.090 | 6 °C, 3.0 V | -0.088 | +0.090 | 0 |
| 4 | 36 | +0.154 | 122 °C, 3.0 V | -0.084 | +0.154 | 0 |
| 5 | 26 | -0.167 | 100 °C, 3.6 V | -0.167 | +0.074 | 0 |
| 6 | 32 | -0.189 | 65 °C, 3.6 V | -0.189 | +0.076 | 0 |
| 7 | 13 | -0.100 | 94 °C, 3.6 V | -0.100 | +0.094 | 0 |
| 8 | 22 | -0.186 | 92 °C, 3.6 V | -0.186 | +0.041 | 0 |
| 9 | 24 | +0.236 | 125 °C, 3.0 V | -0.059 | +0.236 | 0 |
| 10 | 19 | +0.231 | 123 °C, 3.0 V | -0.096 | +0.231 | 0 |
| 11 | 36 | -0.142 | 89 °C, 3.6 V | -0.142 | +0.036 | 0 |
| 12 | 36 | -0.168 | 97 °C, 3.6 V | -0.168 | +0.029 | 0 |
| 13 | 31 | -0.179 | 107 °C, 3.6 V | -0.179 | +0.088 | 0 |
| 14 | 22 | +0.130 | -6 °C, 3.0 V | -0.074 | +0.130 | 0 |
| 15 | 24 | -0.092 | 81 °C, 3.6 V | -0.092 | +0.089 | 0 |
| 16 | 14 | +0.109 | 125 °C, 3.1 V | -0.101 | +0.109 | 0 |
| 17 | 26 | -0.187 | 106 °C, 3.6 V | -0.187 | +0.129 | 0 |
| 18 | 35 | -0.209 | 109 °C, 3.6 V | -0.209 | -0.004 | 0 |
| 19 | 10 | +0.225 | 125 °C, 3.0 V | -0.001 | +0.225 | 0 |
| 20 | 24 | +0.112 | 3 °C, 3.1 V | -0.088 | +0.112 | 0 |
| 21 | 41 | -0.142 | 110 °C, 3.6 V | -0.142 | +0.047 | 0 |
| 22 | 31 | +0.126 | 113 °C, 3.0 V | -0.084 | +0.126 | 0 |
| 23 | 40 | -0.195 | 105 °C, 3.6 V | -0.195 | +0.042 | 0 |
| 24 | 39 | -0.242 | 105 °C, 3.6 V | -0.242 | +0.115 | 0 |
| 25 | 34 | -0.135 | 87 °C, 3.6 V | -0.135 | +0.028 | 0 |
| 26 | 38 | -0.168 | 83 °C, 3.6 V | -0.168 | +0.014 | 0 |
| 27 | 35 | +0.162 | 123 °C, 3.0 V | -0.056 | +0.162 | 0 |
| 28 | 27 | -0.280 | 113 °C, 3.6 V | -0.280 | +0.016 | 0 |
| 29 | 37 | -0.112 | 94 °C, 3.6 V | -0.112 | +0.046 | 0 |

## Failed runs

None.

The sweep took 9.8 minutes of wall time.
