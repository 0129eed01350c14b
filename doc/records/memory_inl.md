<!-- written by ammeter/records.py; remake with make memory -->

| Figure | memory_ff_hot_cel_1n | memory_ss_cold_cel_1n | memory_tt_cel_1n |
|---|---|---|---|
| inl_1_mv | -1.596 | -4.936 | -1.947 |
| inl_2_mv | 432.4 | 327.4 | 376.3 |
| inl_3_mv | -315.1 | -236.2 | -272.9 |
| inl_4_mv | 124.8 | 92.85 | 107.9 |
| inl_5_mv | -431.3 | -327.4 | -375.4 |
| inl_6_mv | 228.6 | 170 | 197.6 |
| inl_7_mv | -83.63 | -62.68 | -72.38 |
| inl_8_mv | 322.9 | 245.1 | 281.4 |
| inl_9_mv | -187.7 | -140.3 | -162.5 |
