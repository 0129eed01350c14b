<!-- written by ammeter/transfer.py from the inl and trim logs of one sign-off; remake with make transfer -->

Nine conversions of the inl bench at each corner, code 32, 20 pF electrode:

| Current (nA) | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 0 | -0.324 | -0.367 | -0.383 |
| 20 | 394.519 | 349.843 | 448.135 |
| -15 | -296.291 | -263.105 | -336.399 |
| 6 | 118.375 | 105.004 | 134.443 |
| -20 | -394.921 | -350.412 | -448.408 |
| 11 | 217.086 | 192.602 | 246.535 |
| -4 | -79.089 | -70.324 | -89.770 |
| 15 | 295.975 | 262.448 | 336.118 |
| -9 | -177.802 | -157.928 | -201.874 |

| Corner | Gain (MOhm) | Intercept (mV) | INL (% of full scale) |
|---|---|---|---|
| tt | 19.7395 | -0.159 | 0.0418 |
| ss_cold | 17.5138 | -0.255 | 0.0587 |
| ff_hot | 22.4160 | -0.141 | 0.0540 |

Conversions of the trim bench at each code it read, zero current and +20 nA:

| Run | Code | Zero (mV) | +20 nA (mV) | Gain (MOhm) | Picked |
|---|---|---|---|---|---|
| tt_cel_1n | 32 | -2.449 | 381.559 | 19.2004 |  |
| tt_cel_1n | 12 | -2.680 | 435.452 | 21.9066 |  |
| tt_cel_1n | 26 | -2.212 | 396.802 | 19.9507 | yes |
| tt_cel_20p | 32 | -0.166 | 394.456 | 19.7311 |  |
| tt_cel_20p | 12 | -0.119 | 451.027 | 22.5573 |  |
| tt_cel_20p | 30 | -0.093 | 399.577 | 19.9835 | yes |
| ss_cold_cel_1n | 32 | -2.253 | 336.571 | 16.9412 |  |
| ss_cold_cel_1n | 12 | -2.401 | 385.624 | 19.4013 |  |
| ss_cold_cel_1n | 8 | -2.385 | 397.368 | 19.9876 | yes |
| ss_cold_cel_20p | 32 | -0.244 | 349.577 | 17.4911 |  |
| ss_cold_cel_20p | 12 | -0.207 | 401.391 | 20.0799 |  |
| ss_cold_cel_20p | 13 | -0.186 | 398.167 | 19.9177 | yes |
| ff_hot_cel_1n | 32 | -2.701 | 435.020 | 21.8860 |  |
| ff_hot_cel_1n | 52 | -2.321 | 388.607 | 19.5464 |  |
| ff_hot_cel_1n | 48 | -3.347 | 396.166 | 19.9757 | yes |
| ff_hot_cel_20p | 32 | -0.154 | 448.083 | 22.4118 |  |
| ff_hot_cel_20p | 52 | -0.095 | 399.528 | 19.9811 | yes |
