<!-- written by ammeter/records.py; remake with make kernel -->

| Figure | kernel_tt |
|---|---|
| kernel_count | 30 |
| kernel_mean_mv | -0.337 |
| kernel_spread_mv | 1.922 |
| kernel_model_mv | 1.971 |
| kernel_ratio | 0.9754 |
| kernel_ratio_sampling_pct | 13.1 |
