<!-- written by ammeter/records.py; remake with make memory -->

| Figure | memory_tt_cel_20p | memory_ss_cold_cel_20p | memory_ff_hot_cel_20p |
|---|---|---|---|
| step_1_mv | 399.9 | 354.3 | 455.3 |
| step_2_mv | 399.6 | 352.6 | 455.3 |
| step_3_mv | 399.7 | 352.7 | 455.3 |
| step_4_mv | 399.7 | 352.7 | 455.3 |
| step_5_mv | -401.3 | -356.5 | -456.3 |
| step_6_mv | -400.3 | -353.7 | -455.8 |
| step_7_mv | -400.3 | -353.7 | -455.8 |
| step_8_mv | -400.3 | -353.7 | -455.8 |
| step_9_mv | 0.2833 | 0.9283 | 0.0072 |
| step_10_mv | -0.1089 | -0.0279 | -0.1594 |
| step_11_mv | -0.1062 | -0.0204 | -0.1428 |
| step_12_mv | -0.0974 | -0.0203 | -0.156 |
| zero_mv | -0.0974 | -0.0203 | -0.156 |
| we_autozero_p20_uv | -15.32 | -67.71 | -9.06 |
| we_autozero_m20_uv | 3 | 2.68 | 2.97 |
| we_reset_p20_uv | -122.2 | -167 | -102.3 |
| we_reset_m20_uv | 116.8 | 160.2 | 97.13 |
| we_window_p20_uv | -221.7 | -279.2 | -189.8 |
| we_window_m20_uv | 211.5 | 270.9 | 177.3 |
