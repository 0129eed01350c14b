<!-- written by ammeter/transfer.py from the inl and trim logs of one sign-off; remake with make transfer -->

Nine conversions of the inl bench at each corner, code 32, 20 pF electrode:

| Current (nA) | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 0 | -0.277 | -0.379 | -0.294 |
| 20 | 394.640 | 350.092 | 448.190 |
| -15 | -296.379 | -263.271 | -336.434 |
| 6 | 118.411 | 105.077 | 134.457 |
| -20 | -395.030 | -350.640 | -448.445 |
| 11 | 217.151 | 192.735 | 246.561 |
| -4 | -79.110 | -70.372 | -89.776 |
| 15 | 296.055 | 262.629 | 336.154 |
| -9 | -177.851 | -158.034 | -201.891 |

| Corner | Gain (MOhm) | Intercept (mV) | INL (% of full scale) |
|---|---|---|---|
| tt | 19.7452 | -0.152 | 0.0317 |
| ss_cold | 17.5256 | -0.252 | 0.0585 |
| ff_hot | 22.4183 | -0.128 | 0.0369 |

Conversions of the trim bench at each code it read, zero current and +20 nA:

| Run | Code | Zero (mV) | +20 nA (mV) | Gain (MOhm) | Picked |
|---|---|---|---|---|---|
| tt_cel_1n | 32 | -2.484 | 381.630 | 19.2057 |  |
| tt_cel_1n | 12 | -2.724 | 435.530 | 21.9127 |  |
| tt_cel_1n | 26 | -1.981 | 397.178 | 19.9580 | yes |
| tt_cel_20p | 32 | -0.166 | 394.574 | 19.7370 |  |
| tt_cel_20p | 12 | -0.118 | 451.164 | 22.5641 |  |
| tt_cel_20p | 30 | -0.092 | 399.697 | 19.9895 | yes |
| ss_cold_cel_1n | 32 | -2.208 | 336.855 | 16.9531 |  |
| ss_cold_cel_1n | 12 | -2.350 | 385.942 | 19.4146 |  |
| ss_cold_cel_1n | 8 | -2.514 | 397.572 | 20.0043 | yes |
| ss_cold_cel_20p | 32 | -0.244 | 349.827 | 17.5035 |  |
| ss_cold_cel_20p | 12 | -0.206 | 401.675 | 20.0941 |  |
| ss_cold_cel_20p | 13 | -0.186 | 398.451 | 19.9318 | yes |
| ff_hot_cel_1n | 32 | -2.919 | 434.840 | 21.8879 |  |
| ff_hot_cel_1n | 52 | -2.517 | 388.442 | 19.5479 |  |
| ff_hot_cel_1n | 48 | -1.745 | 397.719 | 19.9732 | yes |
| ff_hot_cel_20p | 32 | -0.153 | 448.136 | 22.4144 |  |
| ff_hot_cel_20p | 52 | -0.094 | 399.576 | 19.9835 | yes |
