<!-- written by ammeter/records.py; remake with make crossings -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias current within 1% of final after enable, from power-down | at most 10 | 0.70947 | us | ss_cold | 0.46793 | 0.70947 | met on the schematic |
| Bias current after a slow supply ramp with enable high, over its value after enable | at least 0.99, at most 1.01 | 1 |  | tt | 1 | 1 | met on the schematic |
| Integrator loop phase margin, 20 pF and 1 nF electrodes, extracted | at least 55 | 77.98 | deg | ff_hot cel=1n | 77.98 | 92.702 | met on the schematic |
| Autozero loop (auxiliary pair) phase margin | at least 55 | 89.62 | deg | ff_low_supply | 89.62 | 89.942 | met on the schematic |
| Overshoot of either gain-boost loop after a fold-node current step, integrate phase | at most 13 | 7.4004 | % | ss_passives_low | 5.0082 | 7.4004 | met on the schematic |
| Buffer differential loop phase margin in hold, loaded by the next stage | at least 55 | 88.519 | deg | ss_passives_low | 88.519 | 89.225 | met on the schematic |
| Hold buffer common-mode loop phase margin through sc_cmfb, both signs of full scale | at least 55 | 89.623 | deg | ff_hot | 89.623 | 89.669 | met on the schematic |
| Most negative offset before autozero that one autozero corrects within 20 uV | at most -7.5 | -7.9988 | mV | ff_passives_high | -10.003 | -7.9988 | met on the schematic |
| Most positive offset before autozero that one autozero corrects within 20 uV | at least 7.5 | 9.9985 | mV | ff_low_supply | 9.9985 | 14.499 | met on the schematic |
| OTA open-loop gain at 0.1 Hz, least of seven output levels from 0.30 V to 1.30 V | at least 90 | 68.84 | dB | ff_low_supply | 68.84 | 91.55 | missed on the schematic |
| Buffer output common mode against vcm at the end of hold, switched-capacitor CMFB | at least -25, at most 25 | 26.446 | mV | ss_passives_low | -20.513 | 26.446 | missed on the schematic |
| Input-referred rms noise per sample, 20 pF electrode, .noise estimate plus sampled kT/C, extracted | at most 10 | 8.4083 | pA | ff_hot | 6.8272 | 8.4083 | met on the schematic |
| Input-referred rms noise per sample, stretch | at most 6 | 8.4083 | pA | ff_hot | 6.8272 | 8.4083 | missed on the schematic (stretch) |
