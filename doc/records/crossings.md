<!-- written by ammeter/records.py; remake with make crossings -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias current within 1% of final after enable, from power-down | at most 10 | 0.71393 | us | ss_cold | 0.44264 | 0.71393 | met on the schematic |
| Bias current after a slow supply ramp with enable high, over its value after enable | at least 0.99, at most 1.01 | 1 |  | tt | 1 | 1 | met on the schematic |
| Integrator loop phase margin, 20 pF and 1 nF electrodes, extracted | at least 55 | 88.203 | deg | ff_hot cel=1n | 88.203 | 105.46 | met on the schematic |
| Autozero loop (auxiliary pair) phase margin | at least 55 | 89.656 | deg | ff_hot | 89.656 | 90.051 | met on the schematic |
| Overshoot of either gain-boost loop after a fold-node current step, integrate phase | at most 13 | 0.96936 | % | ss_passives_low | 0.019226 | 0.96936 | met on the schematic |
| Buffer differential loop phase margin in hold, loaded by the next stage | at least 55 | 88.519 | deg | ss_passives_low | 88.519 | 89.225 | met on the schematic |
| Buffer output common mode against vcm at the end of hold, switched-capacitor CMFB | at least -25, at most 25 | 26.436 | mV | ss_passives_low | -19.508 | 26.436 | missed on the schematic |
| Input-referred rms noise per sample, 20 pF electrode, .noise estimate plus sampled kT/C, extracted | at most 10 | 9.9644 | pA | ss_cold | 8.6452 | 9.9644 | met on the schematic |
| Input-referred rms noise per sample, stretch | at most 6 | 9.9644 | pA | ss_cold | 8.6452 | 9.9644 | missed on the schematic (stretch) |
