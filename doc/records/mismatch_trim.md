<!-- written by ammeter/records.py; remake with make mismatch -->

| Figure | mismatch_trim_tt_cel_20p | mismatch_trim_tt_cel_20p_sample_1 | mismatch_trim_tt_cel_20p_sample_2 | mismatch_trim_tt_cel_20p_sample_3 | mismatch_trim_tt_cel_20p_sample_4 | mismatch_trim_tt_cel_20p_sample_5 |
|---|---|---|---|---|---|---|
| trim_code | 30 | 30 | 30 | 30 | 30 | 30 |
| trim_code_ideal | 29.85 | 29.86 | 29.83 | 29.85 | 29.82 | 29.83 |
| gain_error_signed_pct | -0.08245 | -0.07382 | -0.1056 | -0.09885 | -0.1049 | -0.09186 |
| trim_zero_mv | -0.0932 | -0.3307 | -5.11 | -6.203 | -6.29 | -1.731 |
