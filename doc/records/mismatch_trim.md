<!-- written by ammeter/records.py; remake with make mismatch -->

| Figure | mismatch_trim_tt_cel_20p | mismatch_trim_tt_cel_20p_sample_1 | mismatch_trim_tt_cel_20p_sample_2 | mismatch_trim_tt_cel_20p_sample_3 | mismatch_trim_tt_cel_20p_sample_4 | mismatch_trim_tt_cel_20p_sample_5 |
|---|---|---|---|---|---|---|
| trim_code | 30 | 30 | 30 | 30 | 30 | 30 |
| trim_code_ideal | 29.86 | 29.87 | 29.84 | 29.86 | 29.62 | 29.85 |
| gain_error_signed_pct | -0.07624 | -0.06784 | -0.09961 | -0.09442 | -1.444 | -0.08409 |
| trim_zero_mv | -0.093 | -0.2496 | -5.072 | -6.143 | -6.271 | -1.768 |
