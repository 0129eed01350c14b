<!-- written by ammeter/model_records.py; remake with make model-records -->

# Model records

## 1. Parameters

The parameters come from the model bench at tt (`signoff sim signoff/ammeter.toml model --corner tt`, extracted integrator core, other blocks from their schematics).

| Parameter | Value |
|---|---|
| temperature_c | 27 |
| window_s | 0.0001 |
| electrode_ohm | 100000 |
| double_layer_f | 2e-11 |
| pad_f | 2e-12 |
| input_f | 1.09449e-12 |
| feedback_fixed_f | 4.05437e-12 |
| feedback_unit_f | 3.17783e-14 |
| buffer_gain | 0.999799 |
| hold_f | 3.99976e-12 |
| offset_f | 4.99912e-13 |
| aux_ratio | 52.8155 |
| white_v2 | 4.43477e-16 |
| flicker_v2 | 5.6438e-12 |
| bandwidth_hz | 1.34392e+06 |
| current_noise_a2 | 0 |
| plate_v2 | 3.232e-09 |
| offset_v | -6.01983e-05 |
| autozero_ohm | -431.939 |
| reset_ohm | -5722.77 |
| window_ohm | -10522.7 |

## 2. Noise against the double layer

The input-referred noise per sample at code 32 is listed below for C_dl from 10 pF to 10 nF. The slope is that of log sigma against log C_dl up to the next row. Below about 20 pF the capacitance fixed at we (pad, OTA input and C_F), the sampled capacitors and the plate node set a floor. Up to a few hundred pF the double layer's kT/C rises as the root of C_dl. Once R C_dl passes the window, the electrode looks like R alone in the kernel's band, both its thermal noise and the OTA's noise across it level off, and the slope falls again.

| C_dl | Total | Electrode | Amplifier | Plate node | Sampled | Slope | Regime |
|---|---|---|---|---|---|---|---|
| 10.0 pF | 6.46 pA | 2.88 pA | 4.45 pA | 2.88 pA | 2.31 pA | 0.186 | amplifier and hold floor |
| 17.8 pF | 7.19 pA | 3.84 pA | 4.82 pA | 2.88 pA | 2.31 pA | 0.264 | amplifier and hold floor |
| 31.6 pF | 8.37 pA | 5.12 pA | 5.49 pA | 2.88 pA | 2.31 pA | 0.351 | double-layer kT/C |
| 56.2 pF | 10.24 pA | 6.83 pA | 6.68 pA | 2.88 pA | 2.31 pA | 0.433 | double-layer kT/C |
| 100.0 pF | 13.14 pA | 9.10 pA | 8.73 pA | 2.88 pA | 2.31 pA | 0.492 | double-layer kT/C |
| 177.8 pF | 17.45 pA | 12.12 pA | 12.00 pA | 2.88 pA | 2.31 pA | 0.498 | double-layer kT/C |
| 316.2 pF | 23.24 pA | 15.84 pA | 16.60 pA | 2.88 pA | 2.31 pA | 0.430 | double-layer kT/C |
| 562.3 pF | 29.78 pA | 19.68 pA | 22.04 pA | 2.88 pA | 2.31 pA | 0.330 | double-layer kT/C |
| 1000.0 pF | 36.01 pA | 22.89 pA | 27.56 pA | 2.88 pA | 2.31 pA | 0.243 | electrode resistance |
| 1778.3 pF | 41.43 pA | 25.18 pA | 32.69 pA | 2.88 pA | 2.31 pA | 0.182 | electrode resistance |
| 3162.3 pF | 46.01 pA | 26.66 pA | 37.32 pA | 2.88 pA | 2.31 pA | 0.142 | electrode resistance |
| 5623.4 pF | 49.94 pA | 27.55 pA | 41.48 pA | 2.88 pA | 2.31 pA | 0.116 | electrode resistance |
| 10000.0 pF | 53.40 pA | 28.08 pA | 45.27 pA | 2.88 pA | 2.31 pA |  | electrode resistance |

## 3. INL

The INL below is over 41 currents from -20 nA to +20 nA, 1 nA apart, one cycle each in a shuffled order (seed 1), fitted by least squares and given in % of 20 nA. The settled column holds each current until the double layer has settled. The model holds no nonlinear term, so its INL is the memory of the last cycle that the double layer carries.

| Electrode | Code | INL, one cycle each | INL, settled |
|---|---|---|---|
| 20 pF | 30 | 0.0000% | 0.00000% |
| 20 pF | 32 | 0.0000% | 0.00000% |
| 1 nF | 26 | 3.5775% | 0.00000% |
| 1 nF | 32 | 3.5775% | 0.00000% |

## 4. Gain of every trim code

The settled gain of every trim code is listed below, with its error against 20.0 MOhm. The model picks code 30 with 20 pF and code 26 with 1 nF.

| Code | C_F | Gain, 20 pF | Error, 20 pF | Gain, 1 nF | Error, 1 nF |
|---|---|---|---|---|---|
| 0 | 4.0544 pF | 24.6510 MOhm | +23.255% | 24.0548 MOhm | +20.274% |
| 1 | 4.0861 pF | 24.4593 MOhm | +22.297% | 23.8677 MOhm | +19.339% |
| 2 | 4.1179 pF | 24.2705 MOhm | +21.353% | 23.6835 MOhm | +18.418% |
| 3 | 4.1497 pF | 24.0847 MOhm | +20.423% | 23.5022 MOhm | +17.511% |
| 4 | 4.1815 pF | 23.9016 MOhm | +19.508% | 23.3236 MOhm | +16.618% |
| 5 | 4.2133 pF | 23.7214 MOhm | +18.607% | 23.1476 MOhm | +15.738% |
| 6 | 4.2450 pF | 23.5438 MOhm | +17.719% | 22.9744 MOhm | +14.872% |
| 7 | 4.2768 pF | 23.3689 MOhm | +16.844% | 22.8037 MOhm | +14.018% |
| 8 | 4.3086 pF | 23.1965 MOhm | +15.982% | 22.6355 MOhm | +13.177% |
| 9 | 4.3404 pF | 23.0267 MOhm | +15.133% | 22.4697 MOhm | +12.349% |
| 10 | 4.3722 pF | 22.8593 MOhm | +14.296% | 22.3064 MOhm | +11.532% |
| 11 | 4.4039 pF | 22.6943 MOhm | +13.472% | 22.1455 MOhm | +10.727% |
| 12 | 4.4357 pF | 22.5318 MOhm | +12.659% | 21.9868 MOhm | +9.934% |
| 13 | 4.4675 pF | 22.3715 MOhm | +11.857% | 21.8304 MOhm | +9.152% |
| 14 | 4.4993 pF | 22.2135 MOhm | +11.067% | 21.6762 MOhm | +8.381% |
| 15 | 4.5310 pF | 22.0577 MOhm | +10.288% | 21.5242 MOhm | +7.621% |
| 16 | 4.5628 pF | 21.9041 MOhm | +9.520% | 21.3743 MOhm | +6.871% |
| 17 | 4.5946 pF | 21.7526 MOhm | +8.763% | 21.2265 MOhm | +6.132% |
| 18 | 4.6264 pF | 21.6031 MOhm | +8.016% | 21.0806 MOhm | +5.403% |
| 19 | 4.6582 pF | 21.4558 MOhm | +7.279% | 20.9368 MOhm | +4.684% |
| 20 | 4.6899 pF | 21.3104 MOhm | +6.552% | 20.7950 MOhm | +3.975% |
| 21 | 4.7217 pF | 21.1670 MOhm | +5.835% | 20.6550 MOhm | +3.275% |
| 22 | 4.7535 pF | 21.0255 MOhm | +5.127% | 20.5169 MOhm | +2.585% |
| 23 | 4.7853 pF | 20.8858 MOhm | +4.429% | 20.3807 MOhm | +1.903% |
| 24 | 4.8170 pF | 20.7480 MOhm | +3.740% | 20.2462 MOhm | +1.231% |
| 25 | 4.8488 pF | 20.6121 MOhm | +3.060% | 20.1135 MOhm | +0.568% |
| 26 | 4.8806 pF | 20.4779 MOhm | +2.389% | 19.9826 MOhm | -0.087% |
| 27 | 4.9124 pF | 20.3454 MOhm | +1.727% | 19.8533 MOhm | -0.733% |
| 28 | 4.9442 pF | 20.2146 MOhm | +1.073% | 19.7257 MOhm | -1.371% |
| 29 | 4.9759 pF | 20.0855 MOhm | +0.428% | 19.5997 MOhm | -2.001% |
| 30 | 5.0077 pF | 19.9581 MOhm | -0.210% | 19.4754 MOhm | -2.623% |
| 31 | 5.0395 pF | 19.8322 MOhm | -0.839% | 19.3525 MOhm | -3.237% |
| 32 | 5.0713 pF | 19.7079 MOhm | -1.460% | 19.2313 MOhm | -3.844% |
| 33 | 5.1031 pF | 19.5852 MOhm | -2.074% | 19.1115 MOhm | -4.442% |
| 34 | 5.1348 pF | 19.4640 MOhm | -2.680% | 18.9932 MOhm | -5.034% |
| 35 | 5.1666 pF | 19.3443 MOhm | -3.279% | 18.8764 MOhm | -5.618% |
| 36 | 5.1984 pF | 19.2260 MOhm | -3.870% | 18.7610 MOhm | -6.195% |
| 37 | 5.2302 pF | 19.1092 MOhm | -4.454% | 18.6470 MOhm | -6.765% |
| 38 | 5.2619 pF | 18.9938 MOhm | -5.031% | 18.5344 MOhm | -7.328% |
| 39 | 5.2937 pF | 18.8798 MOhm | -5.601% | 18.4232 MOhm | -7.884% |
| 40 | 5.3255 pF | 18.7671 MOhm | -6.164% | 18.3132 MOhm | -8.434% |
| 41 | 5.3573 pF | 18.6558 MOhm | -6.721% | 18.2046 MOhm | -8.977% |
| 42 | 5.3891 pF | 18.5458 MOhm | -7.271% | 18.0972 MOhm | -9.514% |
| 43 | 5.4208 pF | 18.4371 MOhm | -7.815% | 17.9912 MOhm | -10.044% |
| 44 | 5.4526 pF | 18.3296 MOhm | -8.352% | 17.8863 MOhm | -10.569% |
| 45 | 5.4844 pF | 18.2234 MOhm | -8.883% | 17.7827 MOhm | -11.087% |
| 46 | 5.5162 pF | 18.1184 MOhm | -9.408% | 17.6802 MOhm | -11.599% |
| 47 | 5.5479 pF | 18.0146 MOhm | -9.927% | 17.5789 MOhm | -12.105% |
| 48 | 5.5797 pF | 17.9120 MOhm | -10.440% | 17.4788 MOhm | -12.606% |
| 49 | 5.6115 pF | 17.8106 MOhm | -10.947% | 17.3798 MOhm | -13.101% |
| 50 | 5.6433 pF | 17.7103 MOhm | -11.448% | 17.2820 MOhm | -13.590% |
| 51 | 5.6751 pF | 17.6111 MOhm | -11.944% | 17.1852 MOhm | -14.074% |
| 52 | 5.7068 pF | 17.5131 MOhm | -12.435% | 17.0895 MOhm | -14.552% |
| 53 | 5.7386 pF | 17.4161 MOhm | -12.920% | 16.9949 MOhm | -15.026% |
| 54 | 5.7704 pF | 17.3202 MOhm | -13.399% | 16.9013 MOhm | -15.494% |
| 55 | 5.8022 pF | 17.2253 MOhm | -13.873% | 16.8087 MOhm | -15.956% |
| 56 | 5.8340 pF | 17.1315 MOhm | -14.343% | 16.7172 MOhm | -16.414% |
| 57 | 5.8657 pF | 17.0387 MOhm | -14.807% | 16.6266 MOhm | -16.867% |
| 58 | 5.8975 pF | 16.9469 MOhm | -15.266% | 16.5370 MOhm | -17.315% |
| 59 | 5.9293 pF | 16.8560 MOhm | -15.720% | 16.4484 MOhm | -17.758% |
| 60 | 5.9611 pF | 16.7662 MOhm | -16.169% | 16.3607 MOhm | -18.197% |
| 61 | 5.9928 pF | 16.6773 MOhm | -16.614% | 16.2739 MOhm | -18.630% |
| 62 | 6.0246 pF | 16.5893 MOhm | -17.053% | 16.1881 MOhm | -19.060% |
| 63 | 6.0564 pF | 16.5023 MOhm | -17.489% | 16.1031 MOhm | -19.484% |
