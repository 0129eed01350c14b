<!-- written by ammeter/records.py; remake with make mismatch -->

| Figure | mismatch_zero_tt_sample_1 | mismatch_zero_tt_sample_10 | mismatch_zero_tt_sample_2 | mismatch_zero_tt_sample_3 | mismatch_zero_tt_sample_4 | mismatch_zero_tt_sample_5 | mismatch_zero_tt_sample_6 | mismatch_zero_tt_sample_7 | mismatch_zero_tt_sample_8 | mismatch_zero_tt_sample_9 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero_mv | -0.4062 | -0.2982 | -5.171 | -6.28 | -6.339 | -1.804 | -1.793 | -5.223 | 1.272 | -4.615 |
| zero_error_pa | 20.31 | 14.91 | 258.6 | 314 | 316.9 | 90.22 | 89.63 | 261.2 | 63.59 | 230.7 |
