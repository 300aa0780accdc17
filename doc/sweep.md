# Model sweep

`make sweep` writes this file. It runs the real-number model in accurate mode after a trim at 27 °C and 3.3 V, over −40 to 125 °C in 1 °C steps and 3.0 to 3.6 V in 0.1 V steps, for 30 draws of the model's mismatch inputs (seed 1). The model's parameters come from runs of the schematics at tt (bias_core schematic, not its layout), made by the sweep itself as bench/model.py makes them. Between the simulated supplies of 3.0, 3.3 and 3.6 V the core is interpolated by a quadratic in supply. Every figure here is from the model.

| Mismatch input | σ | Source |
|---|---|---|
| Unit current of each of the six sources | 0.36 % | core_ratio, spread of dVBE over the pointer positions |
| Bias current of each chop phase about the two-phase mean | 3 % | 9 % at 3σ, architecture |
| Emitter area of QL | 10 % | the kit's npn13G2 mismatch |
| Comparator offset | 3.76 mV | comparator_offset |
| Integrator1 residual step per cycle | 0.025 mV | integ_offset (step_mv) |
| Integrator1 step at the reset release | 2 mV | integ_offset note |

The capacitor ratio of α and the residual offset of the bias are not drawn, because no project run gives their spread yet.

Nominal parameters at 27 °C and 3.3 V: VBE 666.60 mV, dVBE 42.720 mV, gain_dvbe 2.0905, gain_vbe 0.19908, leak 1.24e-03, comparator offset -0.016 mV.

## Results

Over 34860 conversions the worst error is -0.341 °C. 0 exceed the limit of ±2.0 °C and 0 the stretch target of ±1.0 °C.

| Draw | Trim code | Worst error (°C) | At | Least (°C) | Greatest (°C) | Failed runs |
|---|---|---|---|---|---|---|
| 0 | 20 | -0.147 | 94 °C, 3.6 V | -0.147 | +0.065 | 0 |
| 1 | 32 | -0.341 | 100 °C, 3.4 V | -0.341 | +0.080 | 0 |
| 2 | 32 | +0.113 | -1 °C, 3.0 V | -0.098 | +0.113 | 0 |
| 3 | 42 | +0.097 | 4 °C, 3.0 V | -0.096 | +0.097 | 0 |
| 4 | 36 | +0.158 | 124 °C, 3.0 V | -0.096 | +0.158 | 0 |
| 5 | 26 | -0.140 | 99 °C, 3.6 V | -0.140 | +0.073 | 0 |
| 6 | 32 | -0.214 | 83 °C, 3.6 V | -0.214 | +0.087 | 0 |
| 7 | 13 | -0.107 | -39 °C, 3.6 V | -0.107 | +0.092 | 0 |
| 8 | 21 | +0.238 | 121 °C, 3.0 V | -0.049 | +0.238 | 0 |
| 9 | 24 | +0.225 | 125 °C, 3.1 V | -0.064 | +0.225 | 0 |
| 10 | 19 | +0.231 | 123 °C, 3.1 V | -0.104 | +0.231 | 0 |
| 11 | 36 | -0.144 | 107 °C, 3.6 V | -0.144 | +0.056 | 0 |
| 12 | 36 | -0.168 | 97 °C, 3.6 V | -0.168 | +0.034 | 0 |
| 13 | 31 | -0.172 | 98 °C, 3.6 V | -0.172 | +0.091 | 0 |
| 14 | 22 | +0.133 | 0 °C, 3.0 V | -0.072 | +0.133 | 0 |
| 15 | 24 | +0.097 | 125 °C, 3.0 V | -0.096 | +0.097 | 0 |
| 16 | 14 | +0.125 | 120 °C, 3.1 V | -0.115 | +0.125 | 0 |
| 17 | 26 | -0.165 | 103 °C, 3.6 V | -0.165 | +0.115 | 0 |
| 18 | 34 | +0.115 | 123 °C, 3.0 V | -0.052 | +0.115 | 0 |
| 19 | 10 | +0.236 | 125 °C, 3.0 V | +0.001 | +0.236 | 0 |
| 20 | 24 | +0.112 | -4 °C, 3.0 V | -0.067 | +0.112 | 0 |
| 21 | 41 | -0.149 | 98 °C, 3.6 V | -0.149 | +0.049 | 0 |
| 22 | 31 | +0.112 | 124 °C, 3.0 V | -0.096 | +0.112 | 0 |
| 23 | 40 | -0.197 | 116 °C, 3.6 V | -0.197 | +0.043 | 0 |
| 24 | 39 | -0.226 | 76 °C, 3.6 V | -0.226 | +0.116 | 0 |
| 25 | 34 | -0.138 | 81 °C, 3.6 V | -0.138 | +0.028 | 0 |
| 26 | 38 | -0.168 | 83 °C, 3.6 V | -0.168 | +0.020 | 0 |
| 27 | 35 | +0.167 | 125 °C, 3.0 V | -0.072 | +0.167 | 0 |
| 28 | 26 | +0.121 | -17 °C, 3.0 V | -0.096 | +0.121 | 0 |
| 29 | 37 | -0.115 | 74 °C, 3.6 V | -0.115 | +0.041 | 0 |

## Failed runs

None.

The sweep took 11.4 minutes of wall time.
