<!-- written by ammeter/records.py; remake with make model-1n -->

| Figure | model-1n_tt |
|---|---|
| conversion_1_model_mv | -6.654 |
| conversion_1_transistor_mv | -8.232 |
| conversion_1_difference_mv | 1.578 |
| conversion_2_model_mv | -3.258 |
| conversion_2_transistor_mv | -3.835 |
| conversion_2_difference_mv | 0.5764 |
| conversion_3_model_mv | -2.501 |
| conversion_3_transistor_mv | -2.728 |
| conversion_3_difference_mv | 0.2272 |
| conversion_4_model_mv | -2.332 |
| conversion_4_transistor_mv | -2.448 |
| conversion_4_difference_mv | 0.1163 |
| conversion_5_model_mv | 182.8 |
| conversion_5_transistor_mv | 183.3 |
| conversion_5_difference_mv | -0.4997 |
| conversion_6_model_mv | 188.4 |
| conversion_6_transistor_mv | 188.2 |
| conversion_6_difference_mv | 0.2433 |
| conversion_7_model_mv | 189.7 |
| conversion_7_transistor_mv | 189.4 |
| conversion_7_difference_mv | 0.2766 |
| conversion_8_model_mv | 189.9 |
| conversion_8_transistor_mv | 189.7 |
| conversion_8_difference_mv | 0.2722 |
| settled_model_mv | 190 |
| agreement_pct | 0.1435 |
