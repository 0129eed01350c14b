<!-- written by ammeter/records.py; remake with make mismatch -->

| Figure | mismatch_zero_tt_sample_1 | mismatch_zero_tt_sample_10 | mismatch_zero_tt_sample_2 | mismatch_zero_tt_sample_3 | mismatch_zero_tt_sample_4 | mismatch_zero_tt_sample_5 | mismatch_zero_tt_sample_6 | mismatch_zero_tt_sample_7 | mismatch_zero_tt_sample_8 | mismatch_zero_tt_sample_9 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero_mv | -0.3239 | -0.3984 | -5.133 | -6.222 | -6.322 | -1.842 | -1.847 | -5.191 | 1.258 | -4.598 |
| zero_error_pa | 16.2 | 19.92 | 256.7 | 311.1 | 316.1 | 92.08 | 92.33 | 259.5 | 62.89 | 229.9 |
