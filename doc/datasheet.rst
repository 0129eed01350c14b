.. ===========================================================================
.. datasheet.rst   datasheet of the amperometric readout macro
.. ===========================================================================

dividedtime-ammeter datasheet
=============================

1. Description
--------------

dividedtime-ammeter reads the current of one electrochemical working
electrode on SKY130 at 1.8 V (1.62 V to 1.98 V, 0 C to 70 C). Every 150 us
it integrates the electrode current for exactly 100 us on a MIM feedback
capacitor of 5.00 pF and presents V1 - V0, the difference of the integrator
output at the two ends of the window, as a differential voltage about vcm.
The transimpedance is 20.0 MOhm, so the full scale of +-20 nA gives
+-400 mV.

The integrator's folded-cascode OTA is autozeroed once per cycle through an
auxiliary input pair about 50 times weaker than the main pair. The stored
correction sits on a 0.5 pF C_OFF, so its sampled kT/C reaches the input
divided by that ratio. Taking V1 - V0 removes the reset kT/C, the reset
pedestal and low-frequency noise. A fully differential folded-cascode buffer
flips the two hold capacitors around itself and holds the result. A
constant-gm bias with start-up and power-down feeds both amplifiers, and a
sequencer clocked at 1 MHz drives every switch. The feedback capacitor is
trimmed with a 6-bit binary array, and the code is picked with the electrode
in use.

The block diagram below shows the signal path and the control of each
switch.

::

   en, rst_n, clk --> sequencer --> pd azi azs rst pre s0 s1 hold, valid
                                     |
   +-------------------------------- readout ---------------------------------+
   | bias --> ota, fd_ota, vbp                                                |
   |                                                                          |
   |          +-- C_F0 4.04 pF || trim_array (t5..t0) --+                     |
   |          +-- SW_RST (rst) -------------------------+                     |
   | we ------+-- SW_XS (azi) -- vref                   |                     |
   |          +----------------> ota(-)   out ----------+--- s0 --- C_H0 ---+ |
   | vref ---------------------> ota(+)    |            +--- s1 --- C_H1 ---+ |
   |            C_OFF -- SW_AZ (azs) -------+                               | |
   |              +------------> ota(aux)                                   | |
   |                                        C_H0 and C_H1 flipped in hold   | |
   | vcm --> sc_cmfb --> fd_ota <-------------------------------------------+ |
   |                       |                                                  |
   |                       +-----------------------------------------------------> outp, outn
   +--------------------------------------------------------------------------+

2. Pins
-------

2.1 Readout
   The readout macro is the subcircuit ``readout`` of spice/readout.spice,
   and cells/readout.sym is its xschem symbol with the same pins in the same
   order. The symbol netlists as an instance of ``readout``, so a chip's
   deck must include the SPICE levels in spice/ and the cell netlists that
   ``make cells`` writes. The pins are listed in the table below. Digital
   levels are 0 V and vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - supply
     - ground
   * - we
     - analog in
     - working electrode, held at vref in every phase and in power-down
   * - vref
     - analog in
     - electrode potential and integrator reference, 0.80 V
   * - vcm
     - analog in
     - output common mode, vdd / 2
   * - outp, outn
     - analog out
     - V1 - V0 about vcm while valid is high, 2 pF load on each
   * - clk
     - digital in
     - 1 MHz clock of the buffer's common-mode feedback, the same clock as
       the sequencer's
   * - pd
     - digital in
     - power-down, pulls every bias gate to its rail and stops the internal
       clocks
   * - azi
     - digital in
     - SW_XS, holds we, the OTA's inverting input, on vref
   * - azs
     - digital in
     - SW_AZ, C_OFF tracks the OTA output
   * - rst
     - digital in
     - SW_RST, shorts the feedback capacitor
   * - pre
     - digital in
     - returns the integrator side of both hold capacitors to vref and
       their buffer side to the replica of vbp
   * - s0, s1
     - digital in
     - C_H0 and C_H1 track the integrator output, V0 taken when s0 falls
       and V1 when s1 falls
   * - hold
     - digital in
     - flips the hold capacitors around the buffer
   * - t0 to t5
     - digital in, static
     - trim code, t5 the most significant bit, 32 is nominal

2.2 Sequencer
   The controls pd to hold come from the sequencer (rtl/sequencer.sv), whose
   pins are listed below. It is placed beside the readout at the chip's top
   level.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz, may run in power-down
   * - rst_n
     - in
     - asynchronous reset into power-down
   * - en
     - in
     - conversions run while high, power-down while low
   * - pd, azi, azs, rst, pre, s0, s1, hold
     - out
     - to the readout pins of the same names, each straight from a
       flip-flop
   * - valid
     - out
     - outp - outn holds a conversion completed since the last wake-up

3. Timing
---------

The sequencer counts 150 ticks of clk per cycle, so one conversion is
delivered every 150 us. Its phases are listed in the table below. Each
sampling switch opens at least one tick before anything else changes on the
node that it samples.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Ticks
     - Phase
     - Outputs high
   * - 0 to 29
     - autozero, C_OFF tracks
     - azi, azs, hold
   * - 30
     - autozero, C_OFF held
     - azi, hold
   * - 31 to 37
     - reset, we held by the OTA
     - rst, hold
   * - 38
     - reset, hold plates to vref, buffer plates to the vbp replica
     - rst, pre
   * - 39 to 40
     - reset, hold plates on out
     - rst, s0, s1
   * - 41 to 42
     - integrate, V0 tracks
     - s0, s1
   * - 43 to 142
     - integrate, V1 tracks
     - s1
   * - 143
     - V1 held
     -
   * - 144 to 149
     - reset, buffer flipped
     - rst, hold

V0 is taken when s0 falls at tick 43 and V1 when s1 falls at tick 143, so
the window is exactly 100 clock periods. valid is high from tick 149 to
tick 37 of the next cycle once a whole conversion has completed since the
last wake-up. The buffer's common-mode feedback is clocked only while the
buffer samples (ticks 38 to 143 and the wake-up); in hold both of its
phases rest open, so no clock edge reaches the outputs while valid is
high. The result may be read from 0.7 us after valid rises until valid
falls: in the buffer bench (schematic) the held V1 - V0 moved by at most
0.2 uV between that point and the last tick of hold at every corner. Every
conversion in this datasheet was read 0.7 us after valid rose.

The sequencer's states outside conversion are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - State
     - Outputs high
     - Entered
   * - power-down
     - pd, azi
     - on rst_n low at once, on en low during wake-up at the next tick, or
       at the end of the cycle in which en fell
   * - wake-up
     - azi, azs
     - on en high, for 10 ticks before tick 0

4. Conditions
-------------

Every figure is given at the three corners below. The specification's
limits apply at every corner unless a row names one.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

The testbenches feed clk through 1 kOhm with 5 ns edges, hold vref at
0.80 V and vcm at vdd / 2, and load outp and outn with 2 pF each. The
electrode is 100 kOhm in series with a double-layer capacitance C_dl of
20 pF or 1 nF to an electrode potential of vref - 0.1 V, with the signal
current across the whole electrode and 2 pF of pad capacitance on we.

5. Electrical characteristics
-----------------------------

The figures below come from ``.ci/run`` on clean clones, which ran
``signoff run`` on signoff/ammeter.toml and signoff/integrator.toml. The
last row comes from the second and every other row from the first. The two
integrator phase margin rows come from the run of 4c842f9, and every other
row from the run of 6f5d2b8. Typ is the tt figure, and Min and Max are the
least and greatest over tt, ss_cold and ff_hot. The bench column names the run. Benches that place the integrator core simulate its
extracted netlist with parallel fingers merged, and every other block runs
from its schematic. The last column gives the netlist of the block that the
row measures. No figure here comes from the model.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 6 14 12 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench
     - Netlist
   * - V1 - V0 at +20 nA, code 32, 20 pF
     - 349.9
     - 394.5
     - 448.0
     - mV
     -
     - chain
     - extracted core
   * - Full-scale error against 20 MOhm at code 32
     - 1.37
     - 1.37
     - 12.52
     - %
     - 3 at tt, 16
     - chain
     - extracted core
   * - Gain error after trim, 20 pF
     - 0.053
     - 0.053
     - 0.341
     - %
     - 0.6
     - trim
     - extracted core
   * - Gain error after trim, 1 nF
     - 0.021
     - 0.210
     - 0.210
     - %
     - 0.6
     - trim
     - extracted core
   * - Gain error at code 32, 20 pF
     - 1.32
     - 1.32
     - 12.48
     - %
     - printed
     - trim
     - extracted core
   * - Gain error at code 32, 1 nF
     - 3.97
     - 3.97
     - 15.23
     - %
     - printed
     - trim
     - extracted core
   * - INL over nine single-cycle currents, 20 pF
     - 0.032
     - 0.032
     - 0.059
     - % of 20 nA
     - 0.2
     - inl
     - extracted core
   * - Zero-input error, third conversion after -20 nA
     - 1.7
     - 2.4
     - 2.5
     - pA
     - 20 at 70 C (stretch)
     - chain
     - extracted core
   * - Input offset after autozero over 40 samples at codes 0 and 63, mean
       (Typ) and mean +- 3 sigma (Min, Max)
     - -83.8
     - -59.3
     - -37.5
     - uV
     - +-150
     - offset
     - extracted core
   * - Input offset before autozero, sigma of 40 samples
     - 990
     - 990
     - 1003
     - uV
     - 1600 (project)
     - offset
     - extracted core
   * - Offset before autozero that one autozero corrects, low end
     - -12.0
     - -10.5
     - -9.5
     - mV
     - -7.5 (project)
     - az_range
     - extracted core
   * - Offset before autozero that one autozero corrects, high end
     - 12.0
     - 15.0
     - 15.0
     - mV
     - 7.5 (project)
     - az_range
     - extracted core
   * - Input noise per sample, 20 pF, .noise estimate plus sampled kT/C
     - 6.90
     - 7.63
     - 8.52
     - pA rms
     - 10, stretch 6
     - noise
     - extracted core
   * - Supply current, mean over a cycle
     - 52.3
     - 65.8
     - 86.8
     - uA
     - 75 at tt
     - chain
     - extracted core
   * - Power-down current at ff_hot, analog supply alone (the sequencer
       adds its clock power, section 8)
     -
     -
     - 0.166
     - uA
     - 1
     - chain
     - extracted core
   * - First valid after en rises
     - 159.96
     - 159.96
     - 159.96
     - us
     -
     - chain
     - extracted core
   * - Integrator phase margin, 20 pF and 1 nF, codes 0 and 63
     - 67.5
     - 74.4
     - 94.0
     - deg
     - 55
     - loop
     - extracted core
   * - Autozero loop phase margin
     - 89.63
     - 89.66
     - 89.95
     - deg
     - 55 (project)
     - az_loop
     - extracted core
   * - Gain-boost loop overshoot
     - 7.5
     - 8.0
     - 8.0
     - %
     - 13 (project)
     - boost_loop
     - extracted core
   * - Plate node step in the zero conversion after -20 nA
     - 9.1
     - 17
     - 17
     - uV
     - +-40 (project)
     - chain
     - extracted core
   * - OTA open-loop gain, least from 0.30 V to 1.30 V
     - 84.1
     - 96.8
     - 96.8
     - dB
     - 90 (project), not met
     - ota_gain
     - OTA schematic
   * - Buffer phase margin in hold
     - 89.0
     - 89.2
     - 89.3
     - deg
     - 55 (project)
     - buffer_loop
     - buffer schematic
   * - Buffer common-mode loop phase margin
     - 89.5
     - 89.5
     - 89.5
     - deg
     - 55 (project)
     - cmfb_loop
     - buffer schematic
   * - Buffer output common mode against vcm at the end of hold
     - -9.7
     - -6.9
     - 9.2
     - mV
     - +-25 (project)
     - buffer
     - buffer schematic
   * - Bias current within 1% after enable
     - 0.46
     - 0.57
     - 0.72
     - us
     - 10
     - bias
     - bias schematic
   * - Integrator phase margin, drawn core alone, codes 0 and 63
     - 68.1
     - 74.9
     - 94.2
     - deg
     - 55
     - loop (integrator.toml)
     - Magic's extracted core

The full-scale error and the untrimmed gain error reach 12% to 15% at
ss_cold and ff_hot because the kit's MIM capacitance moves by about 12% at
its corners, which the trim removes (section 6). The supply current limit
applies at tt only, and ff_hot draws 86.8 uA. The integrator's phase
margin is least at code 63, where the larger C_F feeds more of the output
back and the loop crosses over at 4.3 MHz at tt against 2.9 MHz at code 0,
and its Typ is the least at tt. The mean offset after autozero
is about -60 uV at every corner with a sigma of 5.5 uV to 7.7 uV, and the
means at codes 0 and 63 agree within 1 uV. The zero-input error is that of
the run without mismatch. Over mismatch the zero-current conversion spreads
far more (section 10).

6. Transfer and trim
--------------------

6.1 Transfer
   The inl bench takes nine conversions of one cycle each at code 32 with
   the 20 pF electrode, in the order 0, +20, -15, +6, -20, +11, -4, +15 and
   -9 nA, so any memory of the previous conversion shows as a bend.
   doc/records/transfer.md holds its conversions at every corner, written
   by ``make transfer`` (ammeter/transfer.py) from the logs of the run of
   section 5. The figure below plots them with their deviation from the
   least-squares line, referred to the input.

.. figure:: transfer.png

   Transfer and INL at code 32, 20 pF, inl bench, extracted core.

6.2 Trim procedure
   The trim code sets C_F = 4.04 pF + 30 fF x code at typical, and the code
   is picked at each corner with the electrode in use (ammeter/trim.py and
   ammeter/trim_bench.py). The steps are listed below.

   #. Apply zero current and +20 nA, each for two conversions with 20 pF
      and four with 1 nF, and read the last of each at code 32.
   #. Take the gain as the difference of the two readings over 20 nA, and
      find the code that the drawn law needs for 20.0 MOhm.
   #. Measure again at code 12 if the law's code is below 32, otherwise at
      code 52, after one conversion with 20 pF and two with 1 nF.
   #. Take the fixed capacitance and the step as built from the two codes,
      since 1 / gain is linear in the code, and round to the nearest code.
   #. Check the gain at +20 nA and -20 nA at that code, each less the
      zero-current reading.

   The zero-current reading is subtracted in every step, because the hold
   buffer's offset appears in full in V1 - V0 and would otherwise move the
   code. A new code acts from the next cycle.

6.3 Codes picked
   The trim bench of the run of section 5 picked the codes below. The
   first code is the one that the drawn law gives from code 32 alone, and
   the ideal code is the one that the two measured codes give before
   rounding.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 12 12 12 12 12

   * - Corner
     - C_dl
     - Gain at code 32 (MOhm)
     - First code
     - Ideal code
     - Code picked
     - Gain error after trim (%)
     - Zero reading (mV)
   * - tt
     - 20 pF
     - 19.74
     - 30
     - 29.90
     - 30
     - -0.053
     - -0.09
   * - tt
     - 1 nF
     - 19.21
     - 25
     - 25.57
     - 26
     - -0.210
     - -1.98
   * - ss_cold
     - 20 pF
     - 17.50
     - 11
     - 12.64
     - 13
     - -0.341
     - -0.19
   * - ss_cold
     - 1 nF
     - 16.95
     - 7
     - 7.97
     - 8
     - +0.021
     - -2.51
   * - ff_hot
     - 20 pF
     - 22.41
     - 52
     - 51.85
     - 52
     - -0.083
     - -0.09
   * - ff_hot
     - 1 nF
     - 21.89
     - 48
     - 47.77
     - 48
     - -0.134
     - -1.75

The figure below shows the gain of every conversion that these runs read
(doc/records/transfer.md), against the drawn law at typical. At code 32 the
tt conversion reads 1.3% below the law, which the measured codes take up. At ss_cold the fixed
capacitor and the trim units move by different amounts, so the law alone
picked code 11 where 13 was needed, and the second measured code corrects
it.

.. figure:: trim_gain.png

   Gain against trim code, drawn law and trim-bench conversions at each
   corner (filled markers are the codes picked), extracted core.

6.4 Trim table of every code
   The settled gain of each code at tt comes from the model with the
   parameters of the model bench at tt (``make model-records``, extracted
   core, doc/records/model.md, which lists all 64 codes). Some of the codes
   are listed in the table below. The model picks code 30 with 20 pF, as the
   trim procedure does on the transistors, and code 26 with 1 nF, whose
   memory lowers the settled gain by about 2.4%.

.. list-table::
   :header-rows: 1

   * - Code
     - C_F
     - Gain, 20 pF
     - Error, 20 pF
     - Gain, 1 nF
     - Error, 1 nF
   * - 0
     - 4.0544 pF
     - 24.6510 MOhm
     - +23.255%
     - 24.0548 MOhm
     - +20.274%
   * - 16
     - 4.5628 pF
     - 21.9041 MOhm
     - +9.520%
     - 21.3743 MOhm
     - +6.871%
   * - 24
     - 4.8170 pF
     - 20.7480 MOhm
     - +3.740%
     - 20.2462 MOhm
     - +1.231%
   * - 26
     - 4.8806 pF
     - 20.4779 MOhm
     - +2.389%
     - 19.9826 MOhm
     - -0.087%
   * - 28
     - 4.9442 pF
     - 20.2146 MOhm
     - +1.073%
     - 19.7257 MOhm
     - -1.371%
   * - 30
     - 5.0077 pF
     - 19.9581 MOhm
     - -0.210%
     - 19.4754 MOhm
     - -2.623%
   * - 32
     - 5.0713 pF
     - 19.7079 MOhm
     - -1.460%
     - 19.2313 MOhm
     - -3.844%
   * - 34
     - 5.1348 pF
     - 19.4640 MOhm
     - -2.680%
     - 18.9932 MOhm
     - -5.034%
   * - 40
     - 5.3255 pF
     - 18.7671 MOhm
     - -6.164%
     - 18.3132 MOhm
     - -8.434%
   * - 48
     - 5.5797 pF
     - 17.9120 MOhm
     - -10.440%
     - 17.4788 MOhm
     - -12.606%
   * - 63
     - 6.0564 pF
     - 16.5023 MOhm
     - -17.489%
     - 16.1031 MOhm
     - -19.484%

7. Electrode
------------

7.1 Gain
   With the 1 nF electrode (R C_dl = 100 us) the summing node moves by
   about 0.2 mV between autozero and the window at full scale, and C_dl
   follows it through 100 kOhm, so part of the signal charges the double
   layer. At code 32 the gain with 1 nF is 2.3% (ff_hot) to 3.1% (ss_cold)
   below that with 20 pF (trim bench), and the code picked with 1 nF lies
   four or five codes below the code for 20 pF. A code picked with one
   electrode must not be used with the other.

7.2 Settling
   The number of conversions to discard is given below for a settled error
   of 0.2 mV (0.05% of full scale). A step is a change of current at the
   start of a cycle, and a wake-up is en rising after power-down. The
   figures are those of ``make memory`` (doc/records/memory.md, code 32,
   each current held four cycles in the order +20, -20 and 0 nA from
   power-down) and of ``make wake`` (+20 nA in the first three conversions
   after wake-up, 20 pF), both on the extracted core. Both start from an
   operating point computed before the sequencer's outputs are valid and
   let en rise 3.3 us after reset (benches/fixture.spice), so neither shows
   the long power-down that the 20 pF wake-up row states, and no bench in
   the repository starts from one.

.. list-table::
   :header-rows: 1
   :widths: 16 12 44 28

   * - Event
     - C_dl
     - Conversions after the event, against the settled value
     - Conversions to discard
   * - step
     - 20 pF
     - first within 0.5 mV (ss_cold) and 0.1 mV elsewhere, second equal
       to the settled value within the record's 0.1 mV
     - 1
   * - step
     - 1 nF
     - +20 nA after wake-up at tt reads 3.8%, 0.9% and 0.2% below the
       fourth, and after the step from -20 nA to zero the fourth still
       reads -0.26 mV (ff_hot) to -0.51 mV (ss_cold)
     - 4
   * - wake-up
     - 20 pF
     - after a long power-down the first fails the 0.2 mV criterion at
       ss_cold and at ff, 1.62 V, 70 C, and the second is within 0.05 mV
       of the third
     - 1
   * - wake-up
     - 1 nF
     - zero-current conversions 4 to 8 of the trim runs read -1.5 mV to
       -3.3 mV
     - more than 12, not bounded by any run

The record holds four conversions a current, so the fifth conversion after
a step with 1 nF is an estimate. Fitted with a settled value and a geometric
decay, most tails of the record fall by a factor of 0.22 to 0.28 per
conversion, as a quarter of C_dl's state passing into the next cycle would
give. The fifth conversion after the 40 nA step is then within 0.12 mV of
its settled value at tt and 0.17 mV at ss_cold.

After wake-up with 1 nF the zero-current reading drifts far more slowly. It
read -3.2, -2.5 and -2.1 mV in conversions 2 to 4 at tt (design note 10.5),
and the zero-current conversions of the memory record still read -0.26 mV
to -0.51 mV twelve conversions after wake-up. The model carries it as the
offset after autozero (about -60 uV) charging C_dl through R from vref, and
follows the transistors' zero readings after wake-up within 1.6 mV in the
first conversion and 0.12 mV in the fourth (section 11). A zero reading
with 1 nF must therefore be taken late and close to the measurement.

With 1 nF the inl bench's order of single-cycle steps gives an INL of 1.9%
at tt and 1.6% to 2.3% over the corners (doc/records/memory_inl.md),
against 0.04% with 20 pF, so single-cycle readings after a step are not
usable with that electrode.

7.3 Noise
   The noise row holds the 20 pF electrode. The estimate of the noise bench
   splits into the parts below, at the code nearest 5.00 pF at each corner
   (30, 12 and 52). Each part is rms per sample and referred to the input,
   and the parts add in power.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - electrode thermal noise
     - 3.70 pA
     - 3.40 pA
     - 4.05 pA
   * - integrator, including vbp
     - 5.65 pA
     - 5.04 pA
     - 6.35 pA
   * - buffer in hold
     - 2.70 pA
     - 2.51 pA
     - 3.01 pA
   * - sampled kT/C of the hold capacitors
     - 2.28 pA
     - 2.05 pA
     - 2.59 pA
   * - bound on the CMFB's switched-capacitor noise
     - 0.36 pA
     - 0.37 pA
     - 0.35 pA
   * - total
     - 7.63 pA
     - 6.90 pA
     - 8.52 pA

ngspice has no periodic noise analysis, so these are estimates from
``.noise`` of each phase as a static circuit plus the sampled kT/C. The
noise with 1 nF was not simulated on the transistors.

The model's sweep of C_dl from 10 pF to 10 nF at tt (``make
model-records``, doc/records/model.md) is plotted below with the noise
bench's point at 20 pF. It shows three regimes. Below about 20 pF the
capacitance fixed at we, the hold capacitors and the plate node set a floor
near 6.5 pA (log-log slope under 0.27). Up to a few hundred pF the double
layer's kT/C and the OTA's noise across it rise as the root of C_dl (slope
0.43 to 0.50). Once R C_dl passes the window the electrode looks like R
alone in the kernel's band and the slope falls again (under 0.25 above
1 nF). The model reads 36.0 pA with 1 nF, so the noise row holds for the
20 pF electrode only. The model leaves out the hold buffer and the CMFB,
which the noise bench includes.

.. figure:: noise_cdl.png

   Input noise per sample against C_dl (make plots).

8. Power-down and wake-up
-------------------------

When en falls, the sequencer finishes the cycle in progress. valid rises at
tick 149 as usual, and one tick later the sequencer enters power-down with
pd and azi high and every other output low, so valid falls and the last
conversion can be read only between 0.7 us and 1 us after valid rises. In
power-down pd pulls every bias gate to its rail, so the OTA and the buffer
draw only leakage, and SW_XS holds we on vref. pd also holds both phases of
the buffer's nonoverlap generators low, so neither the flip-around
switches nor the output short are closed and outp and outn are not driven.
rst_n low enters the same state at once.

The outputs then keep roughly the last result on their own capacitance and
drift. In a run of the chain deck of section 5 at tt with en falling at
75 us (ngspice on the extracted core, a deck outside the repository, on
a revision before the CMFB clock was stopped in hold), the
first conversion read 394.38 mV at 0.7 us after valid. After pd rose,
outp - outn fell to 392.4 mV in 4 us and to 390.0 mV in 135 us, while the
common mode rose from 0.905 V to 0.979 V. we was kicked by about 3 mV as
the OTA turned off and returned within 10 uV of vref within 9 us. A value on
outp and outn while valid is low must therefore not be used.

When en rises, 10 ticks of wake-up with azi and azs high precede tick 0,
so the first autozero lasts 40 ticks and we never leaves vref. The bias
settles within 0.72 us and the first valid comes 159.96 us after en at
every corner. The first conversion after wake-up must be discarded
(section 7.2). Power-down draws 0.035 uA at tt and at most 0.17 uA at
ff_hot, 1.98 V and 70 C on the analog supply alone. The sequencer is placed
beside it and keeps its 1 MHz clock in power-down. OpenSTA on its routed
netlist (stock OpenROAD flow, default switching activity, outside CI) gives
the sequencer's own supply in the table below. The kit has no Liberty view
at 70 C, so the fast figure is taken at 100 C.

========================= ========== =========== ==========
Liberty                   Total      Leakage     Current
========================= ========== =========== ==========
tt, 1.80 V, 25 C          1.39 uW    0.7 nW      0.77 uA
ss, 1.60 V, 100 C         2.02 uW    939 nW      1.26 uA
ff, 1.95 V, 100 C         3.45 uW    1.78 uW     1.77 uA
========================= ========== =========== ==========

Nearly all of it is the clock. A chip that stops clk while en is low
leaves the leakage alone, which is below 1 nW at tt.

9. Layout
---------

The integrator core (OTA, C_F0, trim array, switches, C_OFF and their
drivers) is drawn in Magic Tcl (layout/integrator.tcl). The bias cell, the
hold buffer, vbp_replica, the nonoverlap generators and the sequencer are
not drawn yet. The core's figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - size
     - 303.8 um x 329.0 um (0.100 mm2)
   * - drc
     - no violation (antenna and density rules not run)
   * - lvs against the schematic
     - 178 devices and 19 ports match
   * - extracted wiring capacitance
     - 2679 fF

Every matched group is drawn in one row as single fingers of the
schematic's finger width, so the extracted devices fall in the model bins
that were designed. The input pair (16 units of W = 10 um, L = 1 um a side)
alternates as ABBA BAAB four times with a dummy at each end, which puts the
centroids of both sides at the middle of the row. The auxiliary pair, the
NMOS cascodes and the PMOS mirror are drawn as ABBA, and the 17-unit
folding sinks as eight ABBA groups and one AB. The tail is split into two
halves of 12 units on both sides of the auxiliary pair. The MIM area holds
C_F0 (44.79 um square), the trim units (3.72 um square, 30 fF, each column
holding units of a single bit) and C_OFF on a 6.8 um by 5.4 um grid inside
a ring of dummy units tied to vss. The C_F0 top plate
is contacted on five pads under the we bar and the trim units on half
their width, which keeps the metal over the plates from adding to C_F
(14.6 fF counted in all). az runs between quiet tracks (vss, vref, vdd),
because 2 fF from a control line onto C_OFF moves the input offset by
about 120 uV.

.. figure:: integrator_layout.png

   The drawn integrator core (make plot).

10. Rows not met
----------------

The rows and cases below are not met or not measured yet, and each stands
in signoff/pending with its best figure. No release is cut while a binding
row stands there.

.. list-table::
   :header-rows: 1
   :widths: 24 14 30 32

   * - Row
     - Limit
     - Best figure
     - Run and state
   * - OTA open-loop gain, 0.30 V to 1.30 V
     - 90 dB (project)
     - 84.1 dB at ff_hot (0.30 V), 89.0 dB at ss_cold (1.30 V)
     - ota_gain, schematic, three attempts
   * - OTA gain at ff, 1.62 V, 70 C
     - 90 dB (project)
     - 68.9 dB at 1.30 V
     - make crossings, schematic
   * - Plate node after a +20 nA conversion
     - 40 uV (project)
     - 160 uV at ss_cold, 67 uV in a rework not kept
     - chain with order 1, extracted core, three attempts
   * - Noise, stretch
     - 6 pA
     - 6.90 pA at ss_cold, 8.52 pA at ff_hot
     - noise, extracted core

Over five mismatch samples at tt (make mismatch, extracted core) the trim
picks code 30 in each, and the gain error after trim reads -0.074% to
-0.106%. The zero-current conversion over ten samples reads -6.34 mV to
+1.27 mV, a sigma of 2.77 mV (139 pA at the input). It is the hold buffer's
own offset, which the flip-around circuit passes to the output, so a chip
must subtract a zero-current conversion taken after wake-up, as the trim
procedure does.

11. Model
---------

The Python model (ammeter/model.py) gives V1 - V0 as I T / C_F(code)
through the buffer's flip-around gain, plus the charge that C_dl draws
through R while we moves between its autozero, reset and window levels.
Its noise per sample is the electrode's current density and the OTA's
voltage density across the admittance at we, weighted by the
integrate-and-difference kernel, plus the kT/C of both hold capacitors,
that of C_OFF divided by the auxiliary ratio squared, and the plate node.
The model bench (``signoff sim signoff/ammeter.toml model``) takes every
parameter from block runs at the corner in hand on the extracted core and
compares the model with one transistor conversion at +10 nA, code 32 and
20 pF. Its figures are listed below.

The figures of the run of section 5 are listed below. The model's noise
leaves out the hold buffer and the CMFB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - V1 - V0 at +10 nA, model
     - 197.07 mV
     - 174.78 mV
     - 223.84 mV
   * - V1 - V0 at +10 nA, transistors
     - 197.24 mV
     - 174.79 mV
     - 223.99 mV
   * - agreement (limit 1%)
     - 0.085%
     - 0.007%
     - 0.067%
   * - C_F at code 0, trim unit
     - 4.054 pF, 31.78 fF
     - 4.538 pF, 36.88 fF
     - 3.595 pF, 27.19 fF
   * - auxiliary ratio
     - 52.8
     - 48.0
     - 56.6
   * - offset after autozero
     - -60.2 uV
     - -55.6 uV
     - -60.6 uV
   * - noise per sample, 20 pF (model)
     - 7.39 pA
     - 7.03 pA
     - 7.74 pA

The noise bench of section 7.3, which adds the hold buffer and the CMFB,
reads 7.63 pA, 6.90 pA and 8.52 pA. ``make kernel`` checks the kernel on
the transistors at tt: 30 conversions under a seeded white current noise of
2e-24 A^2/Hz spread by 1.922 mV against the model's 1.971 mV
(doc/records/kernel.md), where a spread of 30 samples is known to about
13%.

With 1 nF the electrode's memory dominates. ``make model-1n`` at tt
(doc/records/model-1n.md) gives the fourth conversion at 10 nA after four
at zero as 189.95 mV in the model and 189.68 mV on the transistors (0.14%).
The conversions after a step follow in the same way, which is why a chip
discards conversions after a step with 1 nF (section 7.2).

12. Sequencer verification
--------------------------

The sequencer (rtl/sequencer.sv) is signed off as logic by the three runs
below, benches of signoff/ammeter.toml. The figures are from
``signoff sim signoff/ammeter.toml sequencer`` and ``... flow``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Bench
     - What it runs
     - Figure
   * - sequencer
     - benches/sequencer_tb.sv in Icarus against a reference model of the
       phase table of section 3, every tick of a cycle, wake-up, en falling
       mid-cycle, rst_n at several ticks, valid only after a whole
       conversion, and 600,000 ticks of random en and rst_n from three
       fixed seeds
     - failures = 0
   * - sequencer
     - benches/sequencer_reset.sv in Icarus, outputs unknown after reset
     - reset_unknowns = 0
   * - flow
     - the stock OpenROAD flow for sky130hd (flow/config.mk), slow
       (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) corners with a
       5% derate
     - 0 violations, setup slack 795.5 ns, hold slack 0.106 ns

The planted slip tests/faults/sequencer_s1_late.patch, which lets s1 fall
one tick late, makes the testbench fail. The flow's routed netlist also
passes the testbench and the reset test with the kit's functional cell
models (outside CI).
