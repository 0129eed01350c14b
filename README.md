# dividedtime-ammeter

dividedtime-ammeter is an amperometric readout macro for a wearable electrochemical-sensing chip, on SKY130 at 1.8 V (1.62 V to 1.98 V, 0 °C to 70 °C). Every 150 µs it integrates the working-electrode current for exactly 100 µs on a MIM feedback capacitor of 5.00 pF and presents V1 − V0, the difference of the integrator output at the two ends of the window, on a differential output about vcm. Full scale is ±20 nA, which gives ±400 mV through 20.0 MΩ.

The integrator's folded-cascode OTA is autozeroed once per cycle through an auxiliary input pair about 60 times weaker than the main pair, referred to vref. The auxiliary pair holds the offset on a 0.5 pF C_OFF and injects a correcting current into the folding node, so the sampled kT/C of C_OFF reaches the input divided by 60. Taking V1 − V0 removes the reset kT/C, the reset pedestal and low-frequency noise. A fully differential folded-cascode buffer flips the two hold capacitors around itself, and their buffer-side plates return through a unity-gain copy of vbp before they sample it. A constant-gm bias with start-up and power-down feeds both amplifiers, and a SystemVerilog sequencer clocked at 1 MHz drives every switch.

```
 en, rst_n, clk ─► sequencer ─► pd azi azs rst pre s0 s1 hold valid
                                 │
 ┌────────────────────────── readout ──────────────────────────────────┐
 │ bias ─► ota, fd_ota, vaz, vbp                                        │
 │          ┌── C_F0 4.04 pF ∥ trim_array (6 bits, 30 fF to 960 fF) ──┐ │
 │ we ──────┼── SW_RST (rst) ──────────────────────────────────────────┤ │
 │          ├─ SW_XS (azi) ─ vref     ota(−)   out ──┬─ s0 ─ C_H0 ─┐   │
 │ vref ────┴─────────────────────►   ota(+)         └─ s1 ─ C_H1 ─┤   │
 │             SW_AZ (azs) ─ C_OFF ─► ota(aux) ◄─ vref             │   │
 │ vcm ──────► sc_cmfb ─► fd_ota (flip-around, plates sampled at vbp) ◄─┘──► outp, outn
 └──────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure comes from the schematic (transistor-level netlists of the xschem cells with estimated wire loads); nothing has been extracted yet. The table below gives the figures of the `make test` run on a clean clone of this revision (signoff run of signoff/ammeter.toml, schematic at every corner). Rows not met stand in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Full-scale error at code 32 (function) | 3% at tt, 16% | 0.35% | 11.4% | 14.1% |
| V1 − V0 at +20 / −20 nA, code 32 | | 399.9 / −401.4 mV | 354.3 / −356.7 mV | 455.3 / −456.4 mV |
| Gain error after trim, 20 pF (code) | 0.6% | 0.04% (32) | 0.19% (13) | 0.04% (56) |
| Gain error after trim, 1 nF (code) | 0.6% | 0.20% (27) | 0.82% (7), pending | 0.22% (52) |
| INL of full scale | 0.2% | 0.094% | 0.247%, pending | 0.050% |
| Noise per sample, 20 pF | 10 pA | 8.9 pA | 9.97 pA | 8.6 pA |
| Supply current | 75 uA at tt | 55.4 uA | | |
| Power-down current | 1 uA at ff_hot | | | 0.15 uA |
| Integrator phase margin, 20 pF | 55° | 94° | 105° | 88° |
| Autozero loop phase margin | 55° | 90° | 90° | 90° |
| Buffer phase margin | 55° | 89° | 89° | 89° |
| Buffer common mode | ±25 mV | −10.3 mV | 20.9 mV | −19.5 mV |
| Bias settling | 10 us | 0.56 us | 0.71 us | 0.44 us |

The offset after autozero meets ±150 uV over 40 mismatch samples at each corner and both trim codes. The model, the sequencer's own bench and its flow come in a later stage and stand in signoff/pending.

## Use

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with XSPICE and its `ivlng` d_cosim shim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

`make all` builds the cell netlists from the xschem sheets, the sequencer for d_cosim and the integrator's GDS from layout/integrator.tcl. The main job runs the whole readout at typical (wake-up from power-down, then +20, −20 and 0 nA, then power-down) and prints V1 − V0 of each conversion:

    make chain

The tests run the unit tests of the measurement code, then `signoff run` on every configuration in signoff/ (signoff/ammeter.toml for the readout, signoff/integrator.toml for the drawn integrator's drc, lvs and pex):

    make test

The targets below run outside CI and write their tables into doc/records. Each takes tens of minutes on 8 cores.

| Target | Runs |
|---|---|
| `make memory` | each electrode at tt, ss_cold and ff_hot: +20, −20 and 0 nA held four cycles each, we's level in each phase, and with 1 nF the inl bench's order |
| `make mismatch` | the trim at tt over 5 mismatch samples (20 pF), and a zero-current conversion over 10 |
| `make crossings` | each block's shortest bench at the three corners and at ff with 1.62 V and 70 °C, ss with low passives and ff with high passives |
| `make wake` | +20 nA in all three conversions after wake-up, at every corner |
| `make plot` | doc/integrator_layout.png from the GDS |

## Layout of the repository

The directories of the project are listed below.

| Directory | Contents |
|---|---|
| cells | xschem leaf cells |
| layout | Magic Tcl script of the integrator core, and its plot |
| spice | integrator, hold buffer and readout levels in SPICE |
| rtl | sequencer in SystemVerilog |
| benches | ngspice testbenches, the sequencer's d_cosim wrapper, and the configurations of the records outside CI |
| ammeter | Python measurement code (trim procedure, INL, noise, records) |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | unit tests, test cases and planted faults |
| doc | design review, design notes, records of the runs outside CI, layout plot |
