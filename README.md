# dividedtime-ammeter

dividedtime-ammeter is an amperometric readout macro for a wearable electrochemical-sensing chip, on SKY130 at 1.8 V (1.62 V to 1.98 V, 0 °C to 70 °C). Every 150 µs it integrates the working-electrode current for exactly 100 µs on a MIM feedback capacitor of 5.00 pF and presents V1 − V0, the difference of the integrator output at the two ends of the window, on a differential output about vcm. Full scale is ±20 nA, which gives ±400 mV through 20.0 MΩ.

The integrator's folded-cascode OTA is autozeroed once per cycle through an auxiliary input pair about 50 times weaker than the main pair, referred to vref. The auxiliary pair holds the offset on a 0.5 pF C_OFF and injects a correcting current into the folding node, so the sampled kT/C of C_OFF reaches the input divided by about 50. Taking V1 − V0 removes the reset kT/C, the reset pedestal and low-frequency noise. A fully differential folded-cascode buffer flips the two hold capacitors around itself, and their buffer-side plates return through a unity-gain copy of vbp before they sample it. A constant-gm bias with start-up and power-down feeds both amplifiers, and a SystemVerilog sequencer clocked at 1 MHz drives every switch.

```
 en, rst_n, clk ─► sequencer ─► pd azi azs rst pre s0 s1 hold valid
                                 │
 ┌────────────────────────── readout ──────────────────────────────────┐
 │ bias ─► ota, fd_ota, vbp                                             │
 │          ┌── C_F0 4.04 pF ∥ trim_array (6 bits, 30 fF to 960 fF) ──┐ │
 │ we ──────┼── SW_RST (rst) ──────────────────────────────────────────┤ │
 │          ├─ SW_XS (azi) ─ vref     ota(−)   out ──┬─ s0 ─ C_H0 ─┐   │
 │ vref ────┴─────────────────────►   ota(+)         └─ s1 ─ C_H1 ─┤   │
 │             SW_AZ (azs) ─ C_OFF ─► ota(aux) ◄─ vref             │   │
 │ vcm ──────► sc_cmfb ─► fd_ota (flip-around, plates sampled at vbp) ◄─┘──► outp, outn
 └──────────────────────────────────────────────────────────────────────┘
```

## Results

The integrator core (OTA, C_F0, trim array, switches, C_OFF and drivers) is drawn. signoff/integrator.toml signs it off with drc, lvs and its integrate-phase phase margin at trim codes 0 and 63 on Magic's extracted netlist (capacitance only). The readout's benches in signoff/ammeter.toml simulate the core's extracted netlist with parallel fingers merged (`make pex`), and the other blocks' schematics. The table gives the worst figure of each row over tt, ss_cold and ff_hot from one `.ci/run` on a clean clone of commit 6f5d2b8, which took 2372 s (39.5 minutes) on 8 cores with nothing else running. The clean-clone run of 4c88fe4, the same circuit, ended green in 2958 s (49.3 minutes) and read the same rows, the chain's within 0.003 points of full-scale error, 0.05 pA and 1 uV (design note 13.6). The integrator phase margin row comes from the clean-clone run of 4c842f9, which took 3711 s (61.9 minutes). In each of these runs signoff/integrator.toml ended in SIGNOFF PASS and signoff/ammeter.toml in SIGNOFF OPEN: every row that failed stands in signoff/pending with its reason.

| Row | Limit | Worst (where) | Netlist of the core |
|---|---|---|---|
| Full-scale error at code 32, tt | 3% | 1.37% | extracted |
| Full-scale error at code 32, every corner | 16% | 12.5% (ss_cold) | extracted |
| Gain error after trim, 20 pF and 1 nF | 0.6% | 0.34% (ss_cold, 20 pF), 0.21% (tt, 1 nF) | extracted |
| INL of full scale, 20 pF | 0.2% | 0.059% (ss_cold) | extracted |
| Offset after autozero, mean ± 3 sigma of 40, codes 0 and 63 | ±150 uV | −83.8 uV (ff_hot, code 0) | extracted |
| Noise per sample, 20 pF | 10 pA | 8.52 pA (ff_hot) | extracted |
| Supply current at tt | 75 uA | 65.8 uA | extracted |
| Power-down current at ff_hot, analog supply alone (the sequencer adds its clock power, datasheet section 8) | 1 uA | 0.17 uA | extracted |
| Integrator phase margin, 20 pF and 1 nF, codes 0 and 63 | 55° | 67.5° (ff_hot, 1 nF, code 63) | extracted |
| Autozero loop phase margin | 55° | 89.6° (ff_hot) | extracted |
| Buffer phase margin | 55° | 89.0° (ss_cold) | buffer schematic |
| Buffer common-mode loop phase margin | 55° (project) | 89.5° (ff_hot) | buffer schematic |
| Gain-boost loop overshoot | 13% (project) | 8.0% (tt) | extracted |
| Buffer common mode | ±25 mV | −9.7 mV (ff_hot) | buffer schematic |
| Bias settling | 10 us | 0.72 us (ss_cold) | bias schematic |
| Plate node step after −20 nA | ±40 uV (project) | 17 uV (tt) | extracted |
| Autozero window | ±7.5 mV (project) | −9.50 mV (ff_hot), +12.0 mV (ss_cold) | extracted |
| Offset before autozero, sigma | 1600 uV (project) | 1003 uV (ss_cold, 40 samples); 1366 uV over 120 seeds outside CI (design note 10.7) | extracted |
| OTA open-loop gain, 0.30 V to 1.30 V | 90 dB (project) | 84.1 dB (ff_hot), pending after three attempts | OTA schematic |
| Zero-input error at 70 °C (stretch) | 20 pA | 2.5 pA | extracted |
| Model against transistors, V1 − V0 at 10 nA, code 32, 20 pF | 1% | 0.085% (tt) | extracted (model parameters from its block runs) |
| Model noise per sample, 20 pF, without the hold buffer and CMFB | none | 7.74 pA (ff_hot) | model (parameters from the extracted core) |
| Model against transistors with 1 nF, fourth conversion at 10 nA after zero, tt (`make model-1n`, outside CI) | none | 0.14% | extracted (model parameters from its block runs) |
| Spread of 30 conversions under 100 pA rms of white current noise against the model, tt (`make kernel`, outside CI) | none | 1.922 mV against 1.971 mV (ratio 0.975, sampling error about 13%) | extracted |

The first two model rows come from the model bench of that `.ci/run`, and the last two from `make model-1n` and `make kernel` at tt, which ran on the revision before the hold buffer's sinks were widened (design note 10.11), and before the buffer's common-mode feedback was clocked only while it samples (design note 13), and were not repeated.

The records of the runs outside CI are in doc/records, and the design notes give each failure met while building, with its cause and fix.

The sequencer is signed off as logic. Its testbench checks every output at every tick against a reference model of the phase table, through wake-up, en falling, rst_n at any time and 600,000 ticks of random en and rst_n from three fixed seeds. The reset test counts outputs that read x or z after rst_n falls. The stock OpenROAD flow places and routes it on sky130hd and times it at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate. The table below gives the figures of `signoff sim signoff/ammeter.toml sequencer` (RTL in Icarus) and `signoff sim signoff/ammeter.toml flow` (routed netlist, 1 MHz clock); no analog corner applies to either.

| Row | Limit | Value | Run |
|---|---|---|---|
| Testbench failures | 0 | 0 | sequencer |
| Outputs unknown after reset | 0 | 0 | sequencer |
| Routing DRC, antenna, slew, capacitance, fanout, setup and hold violations | 0 | 0 | flow |
| Worst setup slack, both corners | 0 ns | 795.5 ns | flow |
| Worst hold slack, both corners | 0 ns | 0.106 ns (fast) | flow |
| Leakage at ss_100C_1v60 | none | 931 nW | flow |
| Power at 1 MHz, OpenSTA's default activity | none | 2.51 uW (slow), 2.34 uW (fast) | flow |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), and `make plots` remakes its figures with matplotlib, which the rest of the project does not need.

## Use

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with XSPICE and its `ivlng` d_cosim shim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

`make all` builds the cell netlists from the xschem sheets, the sequencer for d_cosim, the integrator's GDS from layout/integrator.tcl and its merged extracted netlist from layout/extract.tcl, which netgen must match with Magic's per-finger netlist of the same layout. The main job runs the whole readout at typical (wake-up from power-down, then +20, −20 and 0 nA, then power-down) and prints V1 − V0 of each conversion:

    make chain

The tests run the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ (signoff/ammeter.toml for the readout, signoff/integrator.toml for the drawn integrator's drc, lvs and pex):

    make test

The sequencer's benches also run alone. `make sequencer` runs the testbench and the reset test in Icarus (about 10 s). `make flow` takes the sequencer through OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow unless set) with OpenROAD and Yosys, from scratch in build/flow on every call, and prints the figures from the flow's final reports (about 80 s on two cores).

The targets below run outside CI and write their tables into doc/records. Each takes tens of minutes on 8 cores.

| Target | Runs |
|---|---|
| `make memory` | each electrode at tt, ss_cold and ff_hot: +20, −20 and 0 nA held four cycles each, we's level in each phase, and with 1 nF the inl bench's order |
| `make mismatch` | the trim at tt over 5 mismatch samples (20 pF), and a zero-current conversion over 10 |
| `make crossings` | each block's shortest bench at the three corners and at ff with 1.62 V and 70 °C, ss with low passives and ff with high passives |
| `make wake` | +20 nA in all three conversions after wake-up, at every corner |
| `make plot` | doc/integrator_layout.png from the GDS |
| `make model-records` | the model bench at tt, then from the model alone the noise over C_dl from 10 pF to 10 nF, INL over 41 single-cycle currents and the gain of every trim code |
| `make model-1n` | model against transistors with the 1 nF electrode at tt, four conversions at zero and four at 10 nA |
| `make kernel` | 30 conversions at tt under a seeded white current noise of 2e-24 A²/Hz, their spread against the model's sqrt(S/2T) |

## Layout of the repository

The directories of the project are listed below.

| Directory | Contents |
|---|---|
| cells | xschem leaf cells |
| layout | Magic Tcl script of the integrator core, and its plot |
| spice | integrator, hold buffer and readout levels in SPICE |
| rtl | sequencer in SystemVerilog |
| flow | OpenROAD flow configuration and timing constraints of the sequencer |
| benches | ngspice testbenches, the sequencer's d_cosim wrapper, and the configurations of the records outside CI |
| ammeter | Python measurement code (trim procedure, INL, noise, records) and the model of the readout |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | unit tests, test cases and planted faults |
| doc | design review, design notes, records of the runs outside CI, layout plot |
