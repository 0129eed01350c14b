<!-- written by ammeter/transfer.py from the inl and trim logs of one sign-off; remake with make transfer -->

Nine conversions of the inl bench at each corner, code 32, 20 pF electrode:

| Current (nA) | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 0 | -0.324 | -0.365 | -0.381 |
| 20 | 394.540 | 349.851 | 448.166 |
| -15 | -296.308 | -263.097 | -336.417 |
| 6 | 118.384 | 105.015 | 134.461 |
| -20 | -394.929 | -350.400 | -448.423 |
| 11 | 217.099 | 192.609 | 246.550 |
| -4 | -79.093 | -70.328 | -89.789 |
| 15 | 295.992 | 262.453 | 336.136 |
| -9 | -177.820 | -157.916 | -201.895 |

| Corner | Gain (MOhm) | Intercept (mV) | INL (% of full scale) |
|---|---|---|---|
| tt | 19.7405 | -0.158 | 0.0421 |
| ss_cold | 17.5137 | -0.248 | 0.0589 |
| ff_hot | 22.4173 | -0.140 | 0.0537 |

Conversions of the trim bench at each code it read, zero current and +20 nA:

| Run | Code | Zero (mV) | +20 nA (mV) | Gain (MOhm) | Picked |
|---|---|---|---|---|---|
| tt_cel_1n | 32 | -2.448 | 381.575 | 19.2011 |  |
| tt_cel_1n | 12 | -2.679 | 435.480 | 21.9079 |  |
| tt_cel_1n | 26 | -1.537 | 396.830 | 19.9183 | yes |
| tt_cel_20p | 32 | -0.166 | 394.483 | 19.7325 |  |
| tt_cel_20p | 12 | -0.119 | 451.055 | 22.5587 |  |
| tt_cel_20p | 30 | -0.093 | 399.602 | 19.9848 | yes |
| ss_cold_cel_1n | 32 | -2.253 | 336.583 | 16.9418 |  |
| ss_cold_cel_1n | 12 | -2.401 | 385.625 | 19.4013 |  |
| ss_cold_cel_1n | 8 | -2.383 | 397.371 | 19.9877 | yes |
| ss_cold_cel_20p | 32 | -0.243 | 349.588 | 17.4916 |  |
| ss_cold_cel_20p | 12 | -0.206 | 401.383 | 20.0795 |  |
| ss_cold_cel_20p | 13 | -0.186 | 398.164 | 19.9175 | yes |
| ff_hot_cel_1n | 32 | -2.700 | 435.051 | 21.8876 |  |
| ff_hot_cel_1n | 52 | -2.320 | 388.634 | 19.5477 |  |
| ff_hot_cel_1n | 48 | -3.339 | 397.254 | 20.0297 | yes |
| ff_hot_cel_20p | 32 | -0.153 | 448.114 | 22.4134 |  |
| ff_hot_cel_20p | 52 | -0.094 | 399.567 | 19.9831 | yes |
