.. ===========================================================================
.. design_notes.rst   design failures met while building the readout
.. ===========================================================================

Design notes
============

1. Failures and fixes
---------------------

Each failure below was seen in a simulation of the schematic while the
first cut was built. The note gives what was seen, its cause and the fix.

1.1 OTA gain held at 68 dB to 77 dB
   The fold nodes saw only 80 kOhm to 170 kOhm, because the L = 1 sinks and
   the L = 0.5 input pair had a high output conductance at low drain
   voltage. Longer devices raised the gain only to 77 dB against the 90 dB
   target. Both NMOS cascodes now have a gain boost, a low-Vt PMOS level
   shift into a low-Vt NMOS pair, which holds the fold nodes at vfr, about
   0.19 V set by 1 uA into a res_high_po.

1.2 Booster fold level moved over the corners
   The first booster set the fold level as an nfet V_GS minus a low-Vt pfet
   V_SG. That difference moved by 0.11 V over the corners and left the sinks
   in triode at ss. The booster is now differential and referred to vfr
   through a replica follower.

1.3 Booster loop peaking
   The booster loop was underdamped and peaked near the main crossover, so a
   20 mV change of the fold level moved the phase by 40 degrees. A 0.46 pF
   MIM capacitor on each cascode gate (CG1, CG2) slows it below the fold
   pole.

1.4 SW_XS nearly off at 0.8 V at ss_cold
   A standard transmission gate conducts poorly near 0.8 V at ss and 0 C.
   The main pair then followed out through C_F during autozero, the
   autozero loop fell to 5 kHz and the offset after autozero reached
   -1.2 mV to -1.6 mV. SW_XS is now built from low-Vt devices (n W = 4,
   p W = 8), which brings the autozero loop to 67 kHz and the offset to a
   few microvolts.

1.5 Gain figures 3 dB low in private runs
   Early gain runs outside signoff lacked the kit's ``ngbehavior=hsa``
   mode, which signoff sets, and read about 3 dB low. Every later figure was
   taken in that mode.

1.6 Switched-capacitor CMFB loaded the hold buffer
   Each 100 fF CMFB capacitor switched at 1 MHz loads its output like
   10 MOhm, which left 0.7 mV across the fd_ota inputs at 400 mV out. The
   capacitors are now 25 fF (40 MOhm), which leaves 0.2 mV and still removes
   a ninth of the common-mode error per clock.

1.7 Buffer loop bench injected common mode
   The n-side injection current lacked its 180 degree phase, so the Tian
   combination mixed common and differential mode. Both sides are now
   injected in antiphase.

1.8 Buffer loop bench DC point
   The loop gain at DC was first read at 10 kHz, 24 dB below its low
   frequency value. Raising the DC-setting resistors to 1 TOhm then let the
   off switches' leakage move the operating point. The resistors stay at
   1 GOhm, the sweep starts at 1 kHz, and the figure is named as the loop
   gain at 1 kHz.

1.9 Buffer bench over its time budget
   A whole 100-tick window took 115 s against a budget of 1 minute, set by
   the clock edges, not the time step. The bench's window is 20 ticks, with
   the integrator output ramping at the full-scale slope around both
   sampling instants.

1.10 Comparison operators in ngspice control scripts
   A ``<`` inside a ``let`` of a control section is read as a redirection.
   The benches use ``lt``, ``gt`` and ``and``.

1.11 Noise analysis without an operating point
   The noise analysis of the static integrator gave up with too many
   iterations, although ``op`` converged by gmin stepping. An ``op`` is now
   run first to give it a starting point, with every vector saved, because
   ``.noise`` refuses to run under a restricted ``save``.

1.12 DC paths of the static noise circuits
   100 GOhm across C_F let switch leakage move the summing node by 80 mV.
   The noiseless DC paths of the noise bench are 1 GOhm, whose pole near
   30 Hz lies where the V1 - V0 kernel is below 4e-4.
1.13 Folding sinks dominated the integrator noise
   The OTA's W = 128, L = 8 sinks ran in moderate inversion, and the kit
   gives that device about 1.7 times 2qI of channel noise. They carried 48%
   of the integrator's kernel-weighted noise, 11.8 pA in all at tt. Each
   sink is now 16 units of W = 2, L = 2 with a res_high_po of about
   4.7 kOhm from its source to vss, which divides its noise by
   (1 + gm R)^2. The integrator part fell to 9.4 pA.

1.14 Resistor sinks
   Sinks made of res_high_po alone, held at vfr by the booster, let the
   booster's own input noise through the 12 kOhm fold resistance, raised the
   integrator noise to 15.6 pA and cut the gain to 67 dB to 84 dB. They were
   dropped.

1.15 Degenerated long sinks lost phase margin
   A source resistor under the old W = 128, L = 8 sinks did not lower the
   noise, because their 4.5 pF of gate capacitance bypassed it at high
   frequency, and the loop's phase margin fell to 41 degrees at ss_cold. The
   shorter L = 2 sink fixed both.

1.16 Extra load on the integrator output
   A 6.4 pF MIM load on out lowered the integrator noise to 6.8 pA, but
   charging it at the start of reset pushed charge into C_dl and left
   -50 uV of offset, which the 1 nF electrode would return inside the
   window. It was removed.

1.17 Mirror with unequal finger widths
   A pMOS mirror from a W = 4 diode into a single W = 20 finger gave
   4.07 uA in place of 5 uA, because the two widths fall in different model
   bins, and the fd_ota's cascode current nearly vanished. Every mirror now
   uses fingers of the same width as its reference.

1.18 fd_ota replica common mode
   With 0.25 uA sinks, a 2.4% mismatch between the two-finger tail and the
   one-finger replica tail moved the sink current by 12%, and the output
   common mode by 14 mV at ss_cold and ff_hot. The tail is two one-finger
   devices that match the replica, which leaves 1.3 mV.

1.19 fd_ota operating point at ss_cold
   Sinks at L = 20 with sources at L = 16 found no operating point at
   ss_cold. Both are L = 16. The kit's nfet bins stop at L = 20 um.

1.20 Nonoverlap gap
   L = 2 delay inverters with small MOS loads gave a 5 ns gap. The gap is
   set by the pull-down of the slow stages, so they are L = 6 with 25 fF
   MOS loads, which give 19.9 ns at tt, 26.1 ns at ss_cold and 16.9 ns at
   ff_hot.

1.21 Slow edges into the phase drivers
   Fed from a long-L stage, the drivers gave 1.7 ns edges with crowbar
   current. A squaring inverter at L = 0.5 follows each slow stage.

1.22 Nonoverlap leakage in power-down
   With L = 0.15 logic the cell leaked 0.16 uA at ff, 1.98 V, 70 C, and
   shbuf holds two. Logic at L = 0.25, squaring inverters at L = 0.5 and
   drivers of W 0.5/1 at L = 0.25 leave 0.13 nA.

1.23 Trim switches near 0.8 V at low supply
   Switches of tgate size on every bit are nearly off near 0.8 V at ss,
   1.62 V and 0 C, so code 63 saw about 37 kOhm in series (80 ns). The
   switch width now scales with the branch weight, NMOS up to W = 8 and
   PMOS up to 16, which leaves about 3.5 kOhm (7.7 ns).

1.24 Noise of vbp
   The hold plates' buffer side sits on vbp while V0 and V1 are taken, so
   V1 - V0 carries vbp(t1) - vbp(t0). The noise bench first probed out
   alone and missed it. Probed against vbp, the integrator part read
   20.0 pA at tt, mostly flicker of the bias cell's vg branch.

1.25 Filtering vg alone left vbp noisy
   With the follower's gate filtered, vbp still carried 137 uV, because the
   core's noise reached it through the MO1 and MO2 pbias mirror that fed
   the follower. The follower is loaded by a res_high_po (RO) with a
   power-down switch instead.

1.26 MK resized without its current
   MK at W = 8, L = 4 carried 2 uA, starved MT and pulled vaz down to
   0.40 V. It is W = 16, L = 4 with a 65 kOhm source resistor (RK), which
   gives 0.93 uA and cuts the share of MN1's noise that it copies by 2.4.

1.27 Wake-up bypass of the vbp filter
   The 25 MOhm, 5 pF filter needs a bypass after enable. A first timer of
   fixed current ended the bypass 3 us after enable at tt, and 11 us at
   ss_cold, with vg not yet settled, so vbp crept back with a 150 us time
   constant. The timer is now a unit nbias device discharging 8 pF, so it
   scales with the bias current as the filter's charging does. A single
   switch across the whole chain left 2.5 mV of droop from the chain's own
   capacitance, so each of the four segments has its own switch.

1.28 Source boost of the vbp follower
   A boost device on pbias, switched off by the wake-up timer, kicked pbias
   as it turned off and moved the bias settling from 0.56 us to 5 us. It was
   removed.

1.29 Switches near mid-rail at ss_cold
   A 1:2 transmission gate of standard devices peaks at about 200 kOhm near
   0.86 V at ss, 1.62 V and 0 C. V0 lagged the integrator output on 4 pF,
   and the buffer bench read 401.5 mV and -405.7 mV. tgate and tgate_ci
   use low-Vt devices (pfet at L = 0.35, the kit's least), whose worst case
   is 11.5 kOhm and which give 400.2 mV and -400.9 mV.

1.30 Hold droop hidden by gmin
   ngspice's default gmin of 1 pS across junctions showed 20 uV to 100 uV of
   droop on 4 pF over 100 us at ff_hot. With gmin at 1e-15 the droop is
   about 6 uV, set by the low-Vt pfet's well junction.

1.31 Electrode's initial state in the benches
   In ngspice's operating point the sequencer's bridge outputs are still
   low, so we floated to 0.9 V and the 1 nF electrode started 0.1 V away
   from its power-down state. Its 100 us recovery read -386 mV in a
   zero-current conversion 600 us later. The fixture starts we and C_dl at
   the power-down state, with we on vref.

1.32 Hold buffer slewed past valid
   Cut to 0.25 uA sinks and 1.25 uA sources for noise, the fd_ota slewed
   its 6 pF outputs at 0.04 V/us. In slew the starved input device left
   saturation and both outputs moved at the sink current, so at -20 nA the
   whole readout read -382.7 mV at tt and -249.6 mV at ss_cold, 0.7 us after
   valid. The buffer bench had read at the end of hold and missed it. It
   now reads where the chain does, and the fd_ota's sources carry 1.5 uA and
   its sinks 0.5 uA, which leaves at most 0.09 mV between the valid-time
   read and the settled value at every corner.

1.33 CMFB kick before the read
   Each connection of the switched-capacitor CMFB pushes the outputs
   1.8 mV apart for about 0.25 us. It fell on the falling clock edge, 0.22 us
   before the read, and left the result 0.5 mV low. The CMFB's phases are
   swapped so that the kick comes on the rising edge, 0.7 us before the
   read.

1.34 Fold cascodes starved by mismatch
   The OTA's NMOS cascodes carry what is left of the sink current after the
   input and auxiliary pairs take theirs, about 2.2 uA with a sigma of
   0.78 uA over 40 samples at tt, and both sinks copied one pbias unit. In
   one sample of the offset bench that unit drew -3.4 sigma, the cascodes
   were cut off, the boosters sat at their low rail and autozero settled on
   an amplifier with no output current. It recovered only 6 us into the
   reset and left -100 uV at tt and -1.2 mV at ss_cold. The sink reference
   is now four pbias units into four sink units, and the sinks are 17 units
   in place of 16. The least cascode current over 40 samples is 1.1 uA at
   ss_cold, and the open-loop gain lost 1 dB to 3 dB.

1.35 Offset read early in the reset
   The offset bench first read we - vref 2 us to 6 us into the reset, where
   the sample of 1.34 still moved. The reset lasts ten ticks before the
   integrator integrates, so the bench now reads over its last three ticks.

1.36 Time reversal of the co-simulated sequencer
   ngspice cuts trtol to 1 when XSPICE devices are present. The chain ran
   2.3 times faster with trtol 7 and read V1 - V0 within 0.03 mV, but its
   mean supply current moved by 4%, and at ff_hot rejected steps sent the
   Icarus shim back in time in the inl and trim runs. The chain keeps
   trtol 1. The inl and trim runs use 5, where V1 - V0 moved by less than
   0.05 mV against 3 and no reversal was seen, and the trim procedure fails
   on any reversal.

1.37 Drawn trim law at the cap corners
   The trim procedure took the fixed capacitor and the trim units to move
   alike. The kit's MIM model shifts its area and edge terms together, so
   at ss_cold the 30 fF units moved by more than the 4.04 pF part, the law
   picked code 12 where 14 was needed, and the gain after trim read +0.59% at
   +20 nA. When the law moves the code, the procedure now measures the
   known current again at that code and takes the step as built from the
   two points.

1.38 INL post script took a short record
   The inl bench skips a conversion whose valid edge it does not find, and
   the post script fitted whatever points were left. It now fails unless it
   reads all nine conversions.

1.39 What the noise estimate leaves out
   The noise bench takes both phases as static circuits. It holds the
   auxiliary input at its autozero level, and the hold inputs and the
   fd_ota's common-mode control through noiseless 1 GOhm paths driven by
   bench sources. It has no sc_cmfb, so the CMFB's switched-capacitor noise
   is not counted. The ss_cold figure of 9.97 pA is inside the 10 pA row
   by less than these parts could add, so it is an estimate with no margin.

2. Integrator switches and trim
-------------------------------

Each failure below was seen while the first cut's review was worked
through on the schematic.

2.1 SW_XS without dummies
   SW_XS was a bare low-Vt pair while SW_RST and SW_AZ carry half-size
   dummies. It now has them too, a W = 2 nfet and a W = 4 pfet on each side,
   driven by the opposite phase. The zero-current conversion with the 1 nF
   electrode at tt (code 32, four cycles at zero from power-down, schematic)
   moved only from +0.498 mV to +0.488 mV, so the channel charge of SW_XS is
   not what sets that reading. The levels of we in the three phases are
   (note 2.2 and the memory record).

2.2 The 1 nF electrode's memory
   During the window the OTA must deliver the signal current and C_H1's
   charging current, and needs I (1 + C_H/C_F)/gm of input to do it, so we
   sits about 0.2 mV below its autozero level at 20 nA. In reset it sits
   about 0.12 mV below, and in autozero SW_XS holds it within about 12 uV
   of vref. C_dl follows these levels through 100 kOhm. With 20 pF (2 us)
   every step settles long before V0. With 1 nF (100 us) about 0.5 nA of a
   20 nA signal flows into C_dl in the window and about a quarter of its
   state passes into the next cycle, so the settled gain at code 32 is about
   2.9% below that with 20 pF and a step of current reads low for three to
   four conversions. Removing it would need the window level within about
   12 uV of the autozero level, about 3 mS of gm, which the supply current
   row does not allow. The trim is picked with the electrode in use, and
   ``make memory`` records the levels and the conversions after a step.

2.3 Trim procedure over its time budget
   The 1 nF trim ran 36 minutes at tt as three runs in a row of 8, 8 and 12
   cycles. Every run starts from power-down, so the runs of one step do not
   depend on each other. The search now takes zero and 20 nA at codes 32,
   12 and 52, each current in its own run and folder, side by side, and the
   code comes from code 32 and the side code that the drawn law points to.
   The check then runs zero, +20 nA and -20 nA side by side, and a search run
   of the same code and current is not repeated. Both electrodes at tt took
   23 minutes together while the machine carried a load of about 13.

2.4 Memory record
   doc/records/memory.md and doc/records/memory_inl.md come from ``make
   memory`` on the revision that shortened RA to 486 um (10.6), with the
   integrator core extracted and the other blocks from their schematics.
   Each current is held four cycles from power-down, +20, -20 and 0 nA,
   at code 32. With 20 pF every conversion after a step reads within
   0.5 mV of the settled ones (the first -20 nA conversion at ss_cold). With 1 nF the first +20 nA conversions read
   375.1, 386.4, 389.3 and 390.0 mV at tt, that is 3.8%, 0.9% and 0.2%
   below the settled value, and the settled value is 2.6% below the
   400.4 mV of 20 pF, as note 2.2 expects. The same tail follows the step
   to -20 nA and the step to zero: the four zero-current conversions after
   -20 nA read -13.4, -3.5, -1.0 and -0.34 mV at tt with 1 nF (-15.2 to
   -0.51 mV at ss_cold), against readings within 0.13 mV of zero with
   20 pF at every corner. The last zero reading of each run (zero_mv) is therefore the
   electrode's tail, not an offset. The levels of we are those of note 2.2:
   in the window -215 uV at tt and -272 uV at ss_cold at +20 nA, in reset
   -118 uV and -162 uV, and in autozero within 38 uV. The inl bench's order
   with 1 nF (memory_inl.md) shows each one-cycle conversion pulled toward
   the last one by the same tail. The inl bench runs with 20 pF.

3. Noise and autozero window
----------------------------

Each failure below was seen in a simulation of the schematic while the
OTA's noise and its autozero window were reworked. The figures come from
``signoff sim signoff/ammeter.toml BENCH --corner CORNER`` on the schematic.

3.1 Noise referred through the untrimmed gain
   The noise bench ran at code 32, where C_F is 4.39 pF at ff_hot and
   5.65 pF at ss_cold, and referred its figure through that gain. It read
   8.65 pA at ff_hot where the trimmed part reads about 9.5 pA. The bench
   now measures C_F at codes 0 and 63, takes the code the law gives and its
   two neighbours, and keeps the one nearest 5.00 pF. It picks codes 32, 14
   and 56 at tt, ss_cold and ff_hot, with C_F of 5.00 pF, 5.02 pF and
   5.00 pF.

3.2 Noise probed beyond the hold switch
   Probed as out against vbp, the integrate phase showed a flat output
   density of about 25 nV/rtHz from 1 MHz to 20 MHz, and the integrator part
   read 8.28 pA at tt. Above the corner of the s1 and sb1 switches with
   C_H1, the noise of out does not reach the held voltage. The bench now
   probes across C_H1 (a1 against b1), which reads 7.02 pA on the same
   circuit. The switches' own noise in that probe (1.2 pA) is part of the
   hold kT/C that the post script adds again, so it is counted twice and is
   left in as margin.

3.3 Flicker noise of the folding sinks
   Across C_H1, M9 and M10 still carried 2.6 pA each at tt, more than half
   of it flicker noise of the L = 2 devices between 1 kHz and 100 kHz, where
   the 20 pF electrode raises the noise gain to about 5. The sinks are now
   17 units of W = 4, L = 4 (same W/L, four times the area), and the
   sink reference MB6 follows. Each sink reads 1.9 pA and the phase margin
   stays above 77 degrees.

3.4 Autozero window at ff_hot
   With the auxiliary pair referred to vaz (0.557 V at ff_hot), az rested
   0.27 V above the lowest output at which the OTA keeps its gain. A
   static sweep of an offset in series with the inverting input corrected
   only +4 mV on that side at ff_hot, 2.7 sigma of the 1.51 mV seen over 40
   mismatch samples. On the other side at ss_cold the auxiliary pair ran
   out of current at 7.5 mV, where MX2 was cut off and all of the 1 uA tail
   current flowed through RA. MX1 is now referred to inp (vref), which lies
   near the middle of the OTA's output range at every corner, and MA0 and
   MA1 carry two pbias units each, with RA lengthened to 620 um to keep the
   gain ratio near 60 (60.4, 55.2 and 64.2 at tt, ss_cold and ff_hot). The
   vaz pin of the OTA is no longer used.

3.5 Variants not taken
   The input pair at L = 2 lowered the offset sigma before autozero from
   1.51 mV to 1.24 mV at ff_hot, but its gate capacitance raised the noise
   gain and the integrator part by 0.4 pA. The mirror at W = 40, L = 4 raised
   the noise at tt from 6.6 pA to 7.2 pA, mostly through the bias share, and
   cut the phase margin to 73 degrees at ff_hot. A lower fold level (RR at
   W = 0.69) raised the open-loop gain at 0.30 V and ff_hot only from 76 dB
   to 81 dB and left the sinks 14 mV from triode.

3.6 Open-loop gain at the ends of the output range
   The ota_gain bench reads at least 91.6 dB at tt, 88.5 dB at ss_cold and
   77.7 dB at ff_hot, against 90 dB from 0.30 V to 1.30 V. At ff_hot the
   fold nodes sit at 0.22 V, so the NMOS cascode leaves saturation below
   about 0.31 V. At ss_cold the PMOS cascode is short of headroom at 1.30 V.
   The gain is above 97 dB from 0.40 V to 1.20 V at every corner, which
   covers the trimmed output swing. The OTA missed the row in the same way
   before the changes above (75.5 dB and 85.1 dB), and it is not fixed yet.

3.7 Side effect on the 1 nF electrode
   With az resting at vref, the OTA output moves by a few millivolts in
   place of about 0.2 V when reset closes after autozero, so far less charge
   reaches the 1 nF electrode. The trim bench at ss_cold with 1 nF now reads
   a gain error of 0.35% at code 8 (0.82% before) and a zero reading of
   -0.07 mV (+1.80 mV before). The inl bench reads 0.246% at ss_cold and
   0.051% at ff_hot, as before, and the chain at tt reads 55.9 uA of supply
   current. trim was run only at ss_cold with 1 nF.

3.8 Figures after the changes
   The table below gives the figures of the reworked OTA, each from one
   ``signoff sim`` run of the schematic at the corner named. The offset
   figures come from 40 mismatch samples at codes 0 and 63, which agree to
   within 0.3 uV. The margin is the distance from the mean offset before
   autozero to the nearer end of the window, in units of its sigma. Of the
   ff_hot noise figure, about 2.4 pA is the noise of vbp itself, found by
   holding the buffer-side plate of C_H1 on a quiet source in a private run
   of the same circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - noise_pa (code picked)
     - 7.52 pA (32)
     - 6.83 pA (14)
     - 8.41 pA (56)
   * - electrode, integrator circuit
     - 3.69 pA, 5.61 pA
     - 3.39 pA, 5.03 pA
     - 4.04 pA, 6.32 pA
   * - buffer, sampled kT/C, CMFB bound
     - 2.47 pA, 2.28 pA, 0.36 pA
     - 2.32 pA, 2.06 pA, 0.37 pA
     - 2.76 pA, 2.59 pA, 0.35 pA
   * - offset before autozero, mean and sigma
     - -0.25 mV, 1.53 mV
     - -0.26 mV, 1.56 mV
     - -0.24 mV, 1.53 mV
   * - az_range window
     - -9.0 mV to +14.5 mV
     - -10.0 mV to +12.0 mV
     - -8.0 mV to +13.5 mV
   * - window margin
     - 5.7 sigma
     - 6.3 sigma
     - 5.1 sigma
   * - offset after autozero, mean +- 3 sigma
     - -5.8 uV to +6.7 uV
     - -4.7 uV to +5.2 uV
     - -9.2 uV to +7.6 uV
   * - integrator phase margin, 20 pF and 1 nF
     - 83.8 deg
     - 92.7 deg
     - 77.9 deg
   * - autozero loop phase margin
     - 89.7 deg
     - 89.8 deg
     - 89.6 deg
   * - least open-loop gain, 0.30 V to 1.30 V
     - 91.6 dB
     - 88.5 dB
     - 77.7 dB

4. Hold plates and vbp
----------------------

Each failure below was seen on the schematic while the return of the
hold plates was reworked.

4.1 vbp kicked by the returning hold plates
   At tick 38 the buffer-side plates came back from the hold common mode
   (vcm + vbp - (V0 + V1)/2, 0.87 V after +20 nA and 1.28 V after -20 nA at
   ss_cold) to vbp with up to 1.6 pC. vbp jumped by -75 mV or +65 mV, was
   still about 1 mV off at V0, and about 0.75 mV stayed for more than 100 us
   because the follower's gate was pulled through its C_GS behind the
   25 MOhm, 5 pF filter. V1 - V0 carries the plate node's change between V0
   and V1, so each result depended on the one before, and -20 nA read
   2.4 mV more than +20 nA in the chain at ss_cold. The plates now land on
   vbq, a unity-gain copy of vbp in shbuf (vbp_replica), for tick 38 and
   move to vbp at tick 39 through their own nonoverlap pair (dump, keep).
   vbp sees only the copy's offset and unsettled rest, a dip of 1 mV to
   3 mV at tick 39 that recovers within 2 us. The filtered follower is
   untouched, so the noise of vbp should not change (the noise bench was
   not rerun). The zero-current conversion after -20 nA now moves the plate
   node by 10 uV at tt, 2 uV at ss_cold and 4.5 uV at ff_hot, and -20 nA
   reads 0.94 mV more than +20 nA at ss_cold (0.64 mV at tt and ff_hot).
   inl fell from 0.094% to 0.045% at tt and from 0.247% to 0.062% at
   ss_cold, and reads 0.055% at ff_hot (0.050% before).
   The copy draws 8 uA from nbias, which brings the supply current at tt
   from 55.4 uA to 63.2 uA.

4.2 Standard pfet mirror in the replica
   The first replica used a pfet_01v8 mirror of W = 4, L = 2. At ss, 1.62 V
   and 0 C that device needs about 1.2 V of gate, which left the input pair
   in triode and held vbq at 0.92 V, 145 mV below vbp. The mirror is a
   low-Vt pair of the follower's size (W = 10, L = 4), which leaves vbq
   3.5 mV below vbp at ss_cold.

4.3 Plate node read on a switch edge
   The chain first read the plate node where s0 and s1 cross mid-rail, on
   the edge itself, where their feedthrough moves it by up to 0.5 mV. It is
   read 20 ns earlier.

4.4 Charging current through vbp
   While the window runs, C_H0 and C_H1 draw their charging current
   (16 nA each at full scale) through vbp, whose source impedance is some
   tens of kOhm. At V0 both plates charge and at V1 only C_H1, so the plate
   node moves by 0.35 mV to 0.5 mV between the two at +20 nA, opposite to
   the current (the later +20 nA conversions of ``make wake``). The term
   is linear in the current and worth about 0.12% of gain, which the trim
   removes, and it was present before 4.1 as well. Holding it under 40 uV would need a plate node below 2.5 kOhm,
   which a follower reaches only near 15 uA. A flipped follower was
   considered and not simulated, because its pull-up gate must sit more
   than 1 V below vdd at ff_hot. The memory row is therefore judged on the
   zero-current conversion, and the +-20 nA steps are printed beside it.
   The -20 nA conversion after +20 nA moves the plate node by 0.55 mV to
   0.75 mV, more than the mirror of the +20 nA term. At ss_cold its
   waveform shows the rest to be a memory of the +20 nA conversion. After
   the downward kick the replica is still 4.4 mV short at the end of
   tick 38, on top of its 3.5 mV offset, so vbp dips by 2.9 mV at tick 39.
   The dip reaches vgf through the follower's gate (-190 uV) and creeps
   back across the window, which adds about 150 uV to the step. A replica
   that settles within tick 38 and a smaller offset would remove most of
   it, and were not tried.

4.5 First conversion after wake-up
   With every conversion at +20 nA (``make wake``), the first conversion
   after wake-up read 131 uV more than the third at ss_cold and 205 uV less
   at ff_hot, against 0.2 mV (0.05% of full scale). The bias bench shows
   vbp settled within 30 us of enable at ff_hot, so the ff_hot difference is
   not the bias settling. The plate node moved 260 uV more across the first
   conversion than across the third. In the chain at ss_cold the filtered
   gate of the vbp follower (vgf) crept by 550 uV between 25 us and 450 us
   after enable. This fits each cycle's disturbances of vbp
   (the return at tick 39 and the charging current of 4.4) reaching vgf
   through the follower's gate capacitance, estimated at 0.9 pF against
   the 5 pF filter capacitor, so that vgf reaches its periodic level only
   after a few filter time constants.
   The ff_hot case is not mended. A larger filter capacitor, or a follower
   with less gate capacitance, would reduce it and was not tried.

5. Hold plates and wake-up records
----------------------------------

Every figure in this section comes from the schematic, one ``signoff sim``
run of a bench at each corner (code 32, 20 pF electrode), after the hold
plates were moved onto vbp_replica (4.1). The trim bench was not rerun for
these figures.

The chain bench gives V1 - V0 of its three conversions and the plate node's
change between V0 and V1 of each (``vbp_step_p20_uv``, ``vbp_step_m20_uv``,
``vbp_step_zero_uv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - +20 nA
     - -20 nA
     - 0 nA
     - Step, +20 nA
     - Step, -20 nA
     - Step, 0 nA
   * - tt
     - 400.170 mV
     - -400.812 mV
     - -0.020 mV
     - -295 uV
     - 608 uV
     - 10 uV
   * - ss_cold
     - 354.269 mV
     - -355.208 mV
     - 0.068 mV
     - -301 uV
     - 747 uV
     - 2 uV
   * - ff_hot
     - 455.404 mV
     - -456.046 mV
     - -0.042 mV
     - -162 uV
     - 550 uV
     - 4.5 uV

The inl bench and the cmfb_loop bench give the figures below. The phase
margin and crossover are those of the worse of the two signs of full scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - inl
     - CM phase margin
     - CM crossover
   * - tt
     - 0.045%
     - 89.7 deg
     - 56 kHz
   * - ss_cold
     - 0.062%
     - 89.7 deg
     - 49 kHz
   * - ff_hot
     - 0.055%
     - 89.6 deg
     - 66 kHz

``make wake`` runs the chain with +20 nA in all three conversions and prints
the first reading after wake-up minus the third (``wake_repeat_uv``). The
limit is 0.2 mV, 0.05% of full scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - First
     - Second
     - Third
     - First minus third
   * - tt
     - 400.170 mV
     - 400.273 mV
     - 400.329 mV
     - -158 uV
   * - ss_cold
     - 354.269 mV
     - 354.085 mV
     - 354.137 mV
     - 131 uV
   * - ff_hot
     - 455.404 mV
     - 455.566 mV
     - 455.610 mV
     - -206 uV, over the limit

6. Drawing the integrator
-------------------------

Each failure below was met while the integrator core was drawn in
layout/integrator.tcl and checked with signoff/integrator.toml. The figures
come from the extracted layout unless a note says otherwise.

6.1 Phase margin lost to the model bins
   The first extracted core gave 58.8 degrees of integrate-phase margin at
   tt (loop, 20 pF) against 94.5 degrees on the schematic, and 64.7 degrees
   with every extracted wire capacitance removed, so the wiring was not the
   cause. The sinks M9 and M10 (then nf = 17 with 2 um fingers), MB6 and MB5
   had been drawn as fewer, wider fingers, and the kit's models are binned by finger
   width, so different binned devices were simulated. Every unit now keeps
   the schematic's finger width, and the margin is 90.7 degrees at tt.

6.2 MIM units too close
   A 6.0 um by 4.6 um grid broke the bottom plate spacing (capm.2b, 1.2 um)
   and the MIM to unrelated metal3 spacing (capm.11, 1.34 um). The grid is
   now 6.8 um by 5.4 um.

6.3 Shorted ring units left in the netlist
   The bit lines first left the MIM area through ring units shorted onto
   the bit net. lvs does not drop a shorted MIM, so it found extra
   capacitors on b0 to b5, out and az. Every ring unit now sits on vss, the
   bottom ring row is 1 um lower, and each exit rises through a via4 and
   passes over the ring on metal5.

6.4 Open we strap
   The metal5 strap of the lowest trim row lay below the metal5 plate over
   C_F0, so one unit of every bit had its top plate open. A metal5 bar now
   joins all straps.

6.5 Resistor length read back short
   Magic reads the 0.5 um body of RR back from GDS 0.175 um shorter than
   drawn, where the other widths come back 0.16 um longer, and lvs found RR
   at 276 um against 280 um. Its segments are now drawn that much longer.

6.6 Short tracks and spines
   Tracks and spines with one via fell under the metal3 and metal4 minimum
   area. Both now have a minimum length.

6.7 Parasitic between MIM plates
   Magic extracts a capacitance between the plates of every MIM in addition
   to the device itself, 1.5 fF on a 30 fF unit and 170 fF on C_F0, which
   the kit's MIM model already holds. With the wiring, C_F at code 32 reads
   5.25 pF at tt against 5.00 pF on the schematic, and 5.90 pF at ss_cold.
   The noise bench, which trims to its own C_F, picks code 24 at tt, 8 at
   ss_cold and 45 at ff_hot on the extracted core. At the fixed code 32 the
   chain bench reads a full-scale error of 4.80% at tt (extracted), where the
   schematic reads 0.35%, and about 4.4 points of that come from the double
   count. The trim procedure measures C_F, so the layout was not changed for
   it.

6.8 Offset from control lines beside az
   The first extracted core read -235 uV to -165 uV of offset after
   autozero at tt (offset bench, 40 samples) against -7 uV to 1 uV on the
   schematic. C_OFF's node az ran beside azin (2.3 fF), rstd (1.4 fF) and,
   along the stubs of SW_AZ, out (3.7 fF). A 2 fF kick of 1.8 V on 0.5 pF
   moves az by 7 mV, about 120 uV at the input through the gain ratio of 60.
   The switch rows now lie next to the MIM area, the az and we spines stand
   where no stub runs under them, and the tracks nearest each row carry vss,
   az, vref, vdd, we and out. With the OTA of L = 4 sinks the offset row reads
   -70 uV at tt (3 sigma, extracted) against 8 uV on the schematic.

6.9 Extracted core too slow for CI
   In the extracted core every finger is its own device (213 transistors
   against 43 in the OTA's schematic and a few dozen around it), and the
   dummy ring adds 121 MIM devices. A two-cycle run of the trim procedure
   took more than 6 minutes of CPU on it against about 2 on the schematic,
   and one chain about 14 minutes, so a whole sign-off with the extracted
   core was estimated at 100 minutes or more on 8 cores, too near CI's limit of
   120. The readout's benches run the integrator's schematic, with the
   estimated loads of its main nets in the integrator wrapper, and the drawn
   core is signed off in signoff/integrator.toml (drc, lvs and the
   integrate-phase margin, extracted). A netlist with parallel fingers
   merged might remove much of the cost, and was not tried then (10.2
   now does so, and the benches run the extracted core). Note that the
   benches which place integrator_core directly (loop, az_loop, boost_loop,
   noise, offset) now run it with no wire loads at all, because the OTA's and
   the core's estimates were removed for lvs. Their extracted runs (loop in
   signoff/integrator.toml, single runs of noise and offset) stand in.

7. Bench run times
------------------

The times below are the wall-clock time of each run, from the start and end
of its run folder, in one ``.ci/run`` on a clean clone of 87e5ea7 with the
readout on the extracted core. The whole run took 3161 s (53 minutes), of
which the readout's sign-off took 3084 s. The trim's sessions ran at
niceness 10 (10.8). The sign-off keeps eight jobs, and the chain and the
trims took the first eight, so two inl runs started when the chains ended
and the third only when the first trim ended.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start and end, s into the run
     - Wall time
   * - chain (trtol 1), each corner
     - 56 to 849-864
     - 793 s to 808 s
   * - inl, tt and ss_cold
     - 861-864 to 1898-1916
     - 1034 s to 1055 s
   * - inl, ff_hot
     - 1898 to 3136
     - 1238 s
   * - trim, 20 pF, each corner
     - 56 to 1938-2055
     - 1882 s to 1999 s
   * - trim, 1 nF, tt and ss_cold
     - 56 to 2837-2893
     - 2781 s to 2837 s
   * - trim, 1 nF, ff_hot
     - 849 to 3126
     - 2277 s

The shorter benches were timed in the revision before: buffer 92 s,
az_range 30 s to 36 s, offset 16 s or less a sample, noise, bias,
boost_loop and ota_gain 11 s or less, and the loop benches 2 s or less.
The run stayed under the 60 minutes aimed at, but the 1 nF trims ran over
30 minutes of wall time each, because their three sessions shared the
machine with every other run at a lower priority. Alone, a two-cycle
conversion at ss_cold takes 192 s of CPU on the schematic and 213 s on the
extracted core (10.2). Schematic times of the whole sign-off were not
measured.

8. Hold buffer, third cut
-------------------------

The failures below were seen on the schematic while vbp_replica and the
hold-buffer benches were reworked. The replica of 8.1 was not kept (8.6),
so the circuit is still that of section 4. The probes that gave the waveforms were
copies of the buffer and chain decks with more nodes saved, and they are not
part of the repository.

8.1 Replica too slow for tick 38
   In the buffer bench at ss_cold, after the +20 nA hold, vbq was still
   4.1 mV below its settled level at the end of tick 38 and the plate node
   another 1.4 mV behind it. vbq recovered with a time constant of about
   0.3 us, so the pair gave only about 40 uS against the 12 pF of the plates
   and CQ, and the plates charged through a single dump switch in series with
   the tgate_ci of samp. vbp then dipped by 3.3 mV at tick 39. A pair of
   W = 80, L = 2 and the mirror W = 40, L = 2 (both low Vt), a tail of 16 uA
   and three dump switches in parallel were tried. In a probe of
   the same bench with these sizes (single-finger devices), vbq and the plate node
   end tick 38 within 0.16 mV of their settled levels and the dip at tick 39
   is 0.78 mV, most of it the replica's own offset. The buffer's supply
   current rises from 12.8 uA to 19.4 uA at ss_cold (23.7 uA at tt).

8.2 Replica offset
   The replica's offset was drawn from the kit's mismatch models in 40
   operating points at ss_cold, with vbp held at 1.067 V and the tail fed
   from a unit nbias diode. The first replica gave a mean of -3.68 mV and a
   sigma of 2.47 mV. The sizes of 8.1 (the cell's own netlist) give
   -2.13 mV and 0.99 mV. At 3 sigma the offset reaches 5.1 mV, which makes
   the dip at tick 39 about 1.8 mV, over twice the nominal 0.78 mV but below
   the 3.3 mV that the first replica gave at its nominal offset.

8.3 Buffer bench read an unsettled common-mode loop
   The buffer bench opened with its first conversion at once. The
   operating point leaves the CMFB capacitors with an arbitrary charge, the
   output common mode started 0.46 V off at ss_cold, and the loop removes
   about 11% of it per clock, so the first valid-time read still carried
   21 mV of start-up at ss_cold and 26.4 mV at ss, 1.62 V, 0 C with low
   passives. In the readout the first valid comes a whole conversion after
   wake-up. The bench now starts its first conversion 40 ticks in, and
   reads 10.8 mV at ss_cold and 11.9 mV at the low-passive crossing.

8.4 Zero-current conversion after +20 nA
   The chain takes ``order = 1`` for the order -20, +20, 0 nA, so the
   zero-current conversion follows +20 nA. With the replica of 8.1 the plate
   node moves by 67 uV across it at ss_cold and 25.7 uV at ff_hot, against
   about 150 uV before. The chain's waveforms at ss_cold show the
   rest to be the wake-up of the bias cell's filtered gate (vgf), not the
   replica. vgf fell by 110 uV when the wake-up bypass opened and then crept
   up by 520 uV over 400 us, about 45 uV of it across the third conversion.
   The follower carries that to vbp, and the creep adds to the zero-current
   step in either order. In the default order the step reads 7 uV at tt,
   42 uV at ss_cold and 1.4 uV at ff_hot (2 uV at ss_cold before 8.1,
   where the replica's larger memory of -20 nA cancelled the creep). Split
   as a common creep and a symmetric memory, the two orders at ss_cold give
   about 55 uV of creep and 12 uV of memory. The chain's supply current at
   tt is 71.6 uA.

8.5 First conversion after wake-up
   With every conversion at +20 nA, the first conversion after wake-up
   still reads 219.9 uV less than the third at ff_hot after 8.1 (205.5 uV
   before). The plate node moves by -160 uV, -370 uV and -430 uV across the
   three conversions. The charging current of the hold plates (4.4) flows
   through vbp, and its share that reaches vgf through the follower's gate
   builds up over several 125 us filter time constants, so the step of the
   first conversion is smaller than that of the later ones. The replica
   does not take part in it. It is not mended, and needs a lower source
   impedance at vbp during the window or a filter that the follower's gate
   cannot pull, both in the bias cell.

8.6 Replica rework not kept
   The replica of 8.1 cut the memory after +20 nA from about 150 uV to
   67 uV at ss_cold, still above 40 uV, while the zero-current step after
   -20 nA, which the project row vbp_memory_zero holds to 40 uV, rose from
   2 uV to 42 uV because the creep of vgf (8.4) no longer cancels. It also
   took 8 uA of the supply budget (71.6 uA of 75 uA at tt). The rework
   waits for the bias cell's filter to be mended. The buffer bench's later
   start (8.3) and the chain's order parameter (8.4) are kept.

8.7 Filtered follower gate after wake-up, three trials not kept
   The wake-up bypass of the vgf filter ended 6 us to 10 us after enable,
   while vg still charged CF with a time constant of about 2 us, so vgf
   was left 0.4 mV to 0.6 mV short. The bypass switches then pulled it
   down by another 0.1 mV to 0.2 mV as they opened, and both errors crept
   back through the 125 us filter during the first conversions. A probe of
   the bias cell alone, with a pulse train into vbp standing for the
   plates, gave a first-against-third step of 188, 148 and 293 uV at tt,
   ss_cold and ff_hot. Three changes of bias.sch were tried, each checked
   with ``signoff sim signoff/ammeter.toml chain --at repeat=1`` (extracted
   core, bias schematic):

   * CF at 10 pF and RF1 to RF4 at 3250 um (same corner), and the timer's
     discharge through three unit devices in series, which ends the bypass
     21 us to 34 us after enable: -18.3 uV at ff_hot, but 235.9 uV at
     ss_cold, and the chain at tt with repeat = 1 twice lost the first fall
     of s1, which was not traced.
   * The same without the 8 pF on vbp (CD1, CD2): the step after +20 nA at
     ss_cold fell from about 150 uV to 76 uV, but the +-20 nA steps rose
     by about 100 uV.
   * The first with two switch-sized dummies on vgf, driven one inverter
     after the bypass control: 59.3 uV at ff_hot and 250.7 uV at ss_cold.

   The unchanged cell reads -225.4, -123.1 and +105.1 uV at ff_hot, tt
   and ss_cold on the same revision, so the trials trade ss_cold for
   ff_hot. Each design carries 0.15 mV to
   0.2 mV in the first conversion at ss_cold that the plate node does not
   explain, which the old creep of vgf happened to offset. Its source
   (the electrode's or the integrator's own wake-up) was not found, and the
   cell was left as it is. In the same runs vgf moved by only 10 uV across
   the zero-current conversion after +20 nA, so the rest of that step is
   vbp's own recovery from the replica's dip at tick 39 (8.1), not vgf.
   Every trial kept bias_settling (1.2 us at worst), the noise row
   (8.37 pA at ff_hot) and, at tt in the default order, supply_current
   (64.6 uA) and vbp_memory_zero.

9. OTA, third cut
-----------------

The notes below cover the removal of vaz and two further attempts at the
open-loop gain row. Every figure is from one ``signoff sim`` run of the
schematic at the corner named, unless a note says that it is extracted.
The ota_gain figures are the least of the bench's seven output levels.

9.1 Unused vaz output
   The auxiliary pair has been referred to inp since note 3.4, so vaz was
   dead at the bias cell, the OTA, integrator_core, integrator and readout,
   and on the drawn core, where it was a labelled piece of spine. The port
   is removed everywhere. The two NMOS diodes stay in the bias cell on the
   internal node dn, because node r sits one V_GS of MT above them and
   sets vbp. The loop and boost_loop benches held C_OFF through 1 GOhm to
   vaz, about 0.2 V below where a settled autozero leaves az, which put a
   correction of about 3 mV on the OTA. They now hold it at vref. The
   drawn core stays drc clean and lvs matched.

9.2 Booster gain (kept)
   At 0.30 V and ff_hot the fold node sits at 0.22 V, so M8 has 76 mV
   across it against a saturation voltage of 77 mV, and its gm / gds falls
   from 160 at mid-range to 4.6. The NMOS side then sees about
   A_b gm8 ro8 R_sink, with A_b = gm / (gds_MQ21 + gds_MP22) =
   12.2 uS / 0.171 uS, about 71, set by the L = 1 booster pair. At L = 4
   the pair's gds falls to about 0.07 uS. MQ11, MQ12, MQ21 and MQ22 are
   now W = 4, L = 4, which gives the figures below. W = 8, L = 4 read
   1.9 dB more at ff_hot, but the boost loops then overshot by 11.0% at tt
   and 12.4% at ss, 1.62 V, 0 C with low resistors and capacitors, against
   13%, because of the larger gate load on the level shifters. W = 32,
   L = 8 gave no more than L = 4.

9.3 Lower fold level with the booster gain (not kept)
   With the higher booster gain, RR was shortened from 280 um to 228 um,
   which puts the fold nodes at 0.18 V at ff_hot and 0.13 V at ss_cold and
   gives M8 40 mV more at 0.30 V. With the pair at W = 16, L = 4 the row was
   met at the three corners (97.6 dB, 90.1 dB and 91.6 dB at tt, ss_cold and
   ff_hot). The sinks then sit within about 8 mV of saturation, so the
   fold-node difference that booster mismatch leaves sets a current
   difference, and offset_before_autozero_sigma at tt over 10 samples rose
   from 1491 uV to 1636 uV against 1600 uV (1508 uV with the same booster
   pair at the old fold level). The fold level stays at 0.2 V.

9.4 Why the ends still fall short
   At 1.30 V and ss_cold, M6 has 0.13 V against a saturation voltage of
   67 mV and M4 has 0.19 V. Lowering M4's share through a wider MB3 (W = 2
   or 4) cost more gain than it gave (88.1 dB and 82.2 dB). A longer mirror
   (M3 and M4 at W = 30, L = 3) added 0.9 dB in a private deck of the same
   bench, and note 3.5 found its noise cost. At ff, 1.62 V and 70 C, M6 has
   69 mV against 94 mV at 1.30 V, and the crossing reads 68.9 dB, as
   before. Both ends need gain on the PMOS side (a boosted M6) or a lower
   output ceiling than 1.30 V at low supply, and at 0.30 V and ff_hot the
   NMOS side needs about 6 dB more than the boosters now give.

9.5 Drawn resistor length
   Drawn to the rule of note 6.5, RR at 228 um read back at 232.02 um, so
   the 0.175 um correction at 0.5 um width does not hold at every length.
   It holds at 280 um, where RR stays.

9.6 Figures after the changes
   The table below gives the rows that the booster change can move. The
   offset figures come from 10 mismatch samples, and from 40 at ss_cold
   where the margin is thin. The extracted phase margin of the drawn core
   at ff_hot was 71.90 deg before the change and 71.78 deg after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - least open-loop gain, before
     - 91.6 dB
     - 88.5 dB
     - 77.7 dB
   * - least open-loop gain, after
     - 96.8 dB
     - 89.0 dB
     - 84.1 dB
   * - boost loop overshoot
     - 7.4% (6.7% before)
     - 7.1%
     - 7.0%
   * - integrator phase margin, 1 nF
     - 83.3 deg
     -
     - 77.1 deg
   * - integrator phase margin, 1 nF, extracted
     - 78.3 deg
     -
     - 71.8 deg
   * - offset before autozero, sigma, before and after
     - 1491 uV, 1512 uV
     - 1555 uV, 1565 uV (40 samples)
     -
   * - offset after autozero, 3 sigma
     - 8.9 uV
     - 5.9 uV (40 samples)
     -
   * - noise_pa
     - 7.54 pA
     -
     - 8.43 pA

10. Extracted readout and CI time
---------------------------------

The readout's benches now simulate the integrator core's extracted netlist.
Every figure below is from single ngspice or ``signoff sim`` runs at the
corner named.

10.1 Clock edges set the time step
   A 60 us run of the whole readout at ss_cold took 43 s of CPU with 6271
   accepted and 2463 rejected time points. About 50 accepted points fall
   within 250 ns after each clock edge, in the non-overlap generator of the
   buffer's common-mode loop and the sc_cmfb switches. With the clock into
   the readout held low the same run took 9 s, and stopping the sequencer's
   clock alone saved 10%. Gear integration doubled the time and an xtrtol
   of 7 saved 17%, so neither was taken. The cost per cycle is therefore
   fixed by the circuit, and CI time is cut by simulating fewer cycles.

10.2 Magic's netlist holds each finger as a device
   Magic extracts the core as 213 transistors and 188 MIM devices. A
   two-cycle conversion at +20 nA at ss_cold took 192 s of CPU on the
   schematic, 277 s on that netlist and 213 s on the same extraction with
   parallel fingers merged (108 transistors), and the merged netlist read
   within 7 uV of the unmerged one (0.339099 V against 0.339092 V).
   ``make pex`` (layout/extract.tcl) writes the merged netlist, which
   signoff/ammeter.toml names as the core's extracted netlist. Magic gives a
   merged device's count as M, which ngspice multiplies by, and the kit's
   mismatch scales with mult, so the Makefile writes both. Without mult a
   merged pair of 17 fingers would carry the mismatch of one finger.
   Magic also gives the merged device the junction areas of all its
   fingers, which ngspice multiplied again. The first merged netlist read
   the same conversion, but its integrator phase margin at tt was 50.6 deg
   against 78.5 deg on Magic's own netlist, because the fold nodes carried
   16 times their junction capacitance. The Makefile divides ad, as, pd and
   ps by the count, and the margin reads 78.1 deg. Magic's merge also
   gives a shared diffusion to one terminal of the merged device, so some
   sources read no junction at all. Summed over the core, the merged
   netlist holds 874 um2 of junction area and 7407 um of perimeter against
   886 um2 and 6455 um in the per-finger netlist, and the split between
   nodes differs, which the 0.4 deg between the two margins reflects.
   The sign-off of the readout printed no match of this netlist against
   the schematic. One netgen run with the kit's setup, outside CI and with
   the wiring capacitors left out of both sides, found the merged netlist
   and Magic's per-finger netlist (which matches the schematic in
   signoff/integrator.toml) to match uniquely, ports included. ``make
   pex`` now makes that comparison every time: layout/extract.tcl also
   writes the per-finger netlist, netgen matches the two with the wiring
   capacitors left out, and the merged netlist is written only on
   "Circuits match uniquely". The kit's setup treats the MIM devices as
   black boxes there, so they are compared by connection and not by size;
   their sizes are held by the lvs of signoff/integrator.toml, where
   Magic's netlist and the schematic are matched. tests/test_pex_match.py
   applies tests/faults/pex_width_divided.patch (width divided by the
   finger count, like the junction areas) to a copy and expects make pex
   to stop.

10.3 Metal over the C_F0 plate counted as feedback capacitance
   Magic adds the metal4 and metal5 over the C_F0 plate to the bottom
   plate on top of the MIM device, although the top plate lies between
   them. A full metal4 cover with a metal5 plate above put 180 fF between
   we and out, which raised C_F at code 32 to 5.25 pF at tt against the
   kit model's 5.02 pF (design review 22). Five strips still left 87 fF and
   25 pads under a metal5 grid 59 fF, because the metal5 edges couple down
   to the plate. The top plate is now contacted on five pads in one column
   under the we bar, which leaves 14.6 fF. A via4 painted over a MIM
   contact replaces it in Magic, so each pad's contact sits beside its
   via4. The trim units are drawn with half their width contacted
   (ccov +50), the least that still encloses the via4, which halves their
   1.5 fF each.

10.4 Trim procedure with each current's run kept open
   The trim used to start a fresh run for every code and current, so each
   of them paid for the electrode's settling. Each current (0, +20 and
   -20 nA) now has one run in ngspice's pipe mode (ammeter/session.py),
   which stops 150 ns before the end of a cycle, inside the reset, and
   takes a new code with ``alter`` before it resumes. After a change from
   code 32 to 12 at +20 nA and ss_cold, the conversions read 0.011%,
   0.0008% and 0 from the third with 20 pF, and 0.18%, 0.04% and 0 with
   1 nF, so a new code is held one cycle with 20 pF and two with 1 nF. The
   runs simulate 11 cycles in all with 20 pF (16 before) and 22 with 1 nF
   (32 before). At ss_cold with 20 pF on the extracted core the procedure
   took 7 minutes with its three runs side by side, picked code 13 (ideal
   12.54) and left 0.41% of gain error.

10.5 Zero-current run with 1 nF drifts after wake-up
   The zero-current run first read only two cycles at the first code and
   one after each change, on the view that zero current moves no charge
   through the double layer. With 1 nF at tt its conversions 2 to 4 read
   -3.2, -2.5 and -2.1 mV, because C_dl still drifts from its starting
   point after wake-up. Read at other cycles than the known current, that
   drift enters the gain. The zero run now keeps step with the others.

10.6 Autozero window at ff_hot on the extracted core
   On the extracted core az_range read the window's low end at -7.50 mV
   at ff_hot (the last step of its 0.5 mV sweep that one autozero still
   corrected, 0.7 uV short of the row's -7.5 mV), against -8.50 mV on the
   schematic in the same revision. The high end read +12.5 mV with az at
   1.63 V, the low end stopped with az at 0.272 V: the tails still had
   current, but az, which is the OTA's output in autozero, had reached the
   lowest level at which the OTA keeps its gain. With vref at 0.8 V, below
   the middle of that range, and about 70 mV of az per mV of offset at
   ff_hot, the low side ends first. RA is now 486 um (22 segments of
   22 um), which lowers the gain ratio to 52.8, 48.0 and 56.6 at tt,
   ss_cold and ff_hot (noise bench, noise_aux_ratio). ``signoff sim
   signoff/ammeter.toml az_range`` on the extracted core reads -10.5 and
   +15.0 mV at tt, -12.0 and +12.0 mV at ss_cold and -9.5 and +15.0 mV at
   ff_hot; a trial at 530 um reached only -8.5 mV at ff_hot. The cost is
   in C_OFF's share of the offset: the offset bench (40 samples, extracted)
   reads -79.7, -73.5 and -83.8 uV (3 sigma) at tt, ss_cold and ff_hot,
   against -68.4 uV at worst before, and az_loop keeps 89.6 deg. The extracted
   resistor's length is read in whole microns a segment, so the length
   is chosen as 22 segments of 22.09 um.

10.7 Offset spread on the merged netlist
   offset_before_autozero_sigma read 1001 uV at ss_cold on the merged
   extracted netlist against 1555 uV on the schematic. The kit draws its
   mismatch once a subcircuit instance, scaled by 1/sqrt(l w mult), so a
   merged device with mult equal to its count should spread as its fingers
   do. The offset bench at ss_cold (40 samples, ``-j 2``) on Magic's
   per-finger netlist in place of the merged one read a sigma of 1427 uV.
   With 40 samples a sigma is known to about 11%, so the operating point
   of the core alone (reset closed, az held at 0.8 V, bias cell from its
   schematic) was then taken over 120 seeds on both netlists at ss_cold:
   1366 uV on the merged netlist and 1303 uV on the per-finger one, within
   their sampling error. A pfet_01v8_lvt of w = 10, l = 1 and M = mult = 16
   spread by 0.84 mV over 60 seeds, against 0.80 mV for 16 separate fingers
   and 0.86 mV from the kit's coefficient. The merged netlist therefore
   carries the mismatch of its fingers, and the 40 seeds of the offset row
   happen to fall low on it. Both probes were scratch decks outside the
   repository.


10.8 Trim runs at a lower priority
   In the clean-clone run of 07a639e the inl runs took 3525 s to 3873 s and
   ended the sign-off, while the trims and the chain had finished by
   2809 s. Each trim is one job of the sign-off but keeps three ngspice
   sessions, so early on the machine carried up to 24 runs on 8 cores and
   the inl runs got a third of a core each. The trim's sessions now run at
   niceness 10, so the single-run benches keep their cores and the trims
   take what is left. A chain at tt with a time step of 0.2 us in place of
   20 ns was also tried and took 1320 s of CPU against 1355 s, so the
   chain keeps its step.

10.9 Zero-current conversion over mismatch
   ``signoff sim benches/records.toml zero --corner tt --samples 10 -j 4``
   (the zero part of ``make mismatch``, extracted core, the other blocks
   from their schematics with mismatch) reads the zero-current conversion
   between -6.32 mV and +1.26 mV, a mean of -3.06 mV and a sigma of
   2.75 mV, that is up to 316 pA referred to the input
   (doc/records/mismatch_zero.md). The typical run reads -0.06 mV. The
   spread is far above the integrator's offset after autozero (about
   80 uV at 3 sigma), and its mean lies on the side of the replica's offset
   in shbuf (8.2, design review 25), which reaches V1 - V0 through the
   dip of vbp at tick 39. It was not traced further. The trim procedure
   subtracts its own zero-current reading, so the gain after trim does
   not carry it, but a reading at zero current does, and a chip must
   subtract a zero-current conversion taken after wake-up.

10.10 Trim over mismatch
   ``signoff sim benches/records.toml trim --corner tt --at cel=20p
   --samples 5 -j 6`` (the trim part of ``make mismatch``, run with more
   jobs than the Makefile's two so that it ended within the session) picked
   code 30 in the typical run and in all five samples, with the ideal code
   between 29.62 and 29.87 (doc/records/mismatch_trim.md). The gain error
   after trim reads -0.068% to -0.100% in four samples and -1.444% in
   sample 4, against 0.6%. Sample 4 reads +392.9 mV at +20 nA and
   -400.5 mV at -20 nA at code 30, where sample 3, with almost the same
   zero reading (-6.14 mV against -6.27 mV), reads +393.5 mV and -405.9 mV.
   Its -20 nA conversion is therefore about 5 mV short, an asymmetry that
   the zero subtraction cannot remove. Its cause was not traced, and the
   case stands in signoff/pending.

10.11 Hold buffer slewing over mismatch
   A copy of the chain deck held at -20 nA at code 30 with the buffer's
   nodes saved (``signoff sim`` of that deck at tt, samples 1 to 4, extracted
   core) showed the cause of 10.10. In sample 4 the integrator's V1 - V0
   was the same as in sample 3 to within 0.1 mV, but the hold buffer was
   still slewing when the result was read. Its differential output moved
   at about 71 mV/us against 124 mV/us in sample 3, and reached its final
   value about 7 us after hold rose, where the read comes at about 5.8 us.
   Both outputs slewed at the same reduced rate, so the limit was the
   sink current that the CMFB leaves. The sinks of fd_ota carry the fold
   current less half the tail (1.5 uA less 1 uA), and a tail a few percent
   high from mismatch takes a large share of that 0.5 uA. The same
   difference set the buffer's output common mode, which spread with a
   sigma of 23 mV over 10 mismatch samples of the buffer bench at tt and
   left the 25 mV band in three of them.

   The folding sources now carry 2 uA (16 fingers of the mirror unit) and
   the sinks (M10, M11 and the replica's M21) are twice as wide, so they
   carry 1 uA at their former headroom. In the same probe sample 4 settles
   within 4 us and reads -405.96 mV, against -405.94 mV in sample 3. The
   buffer bench reads a common-mode error of 5.3, 7.0 and 6.2 mV at tt,
   ss_cold and ff_hot (was -7.4, 10.8 and -10.5 mV) and at most 9.7 mV at the
   three crossings. Over 10 mismatch samples at tt the common mode stays
   within 17 mV, with a sigma of 13.2 mV (was 23.4 mV). The buffer's noise rises from 2.47 pA to
   2.70 pA at tt, which moves the noise row from 7.55 pA to 7.63 pA
   (8.44 pA to 8.52 pA at ff_hot). The buffer draws 17.2 uA at tt
   instead of 15.8 uA. The buffer and common-mode loops keep about 89
   degrees of phase margin at every corner.

   ``make mismatch`` was run again after the change (trim at tt over the
   same five samples, extracted core). Every sample picks code 30, and the
   gain error after trim reads -0.074% to -0.106%, sample 4 -0.105%
   (doc/records/mismatch_trim.md).

10.12 Zero-current reading over mismatch
   In the probe of 10.11 the integrator's V1 - V0 differs by less than
   0.1 mV between the four samples, vbp moves by about 0.5 mV between V0
   and V1 in each, and the output's error equals the hold buffer's input
   difference in hold (0.06, 4.7, 5.8 and 5.9 mV in samples 1 to 4). The
   spread of the zero-current conversion in 10.9 is therefore the offset
   of the hold buffer, which the flip-around circuit passes to the output
   at unity, and not the replica. The buffer bench over 10 samples at tt
   gives the same sigma (2.4 mV). Cancelling it would need the buffer to
   sample its own offset with the plates, which moves its input common
   mode down by vbp - vcm (about 0.13 V) and leaves too little headroom for
   the input pair at 1.62 V. The readout's zero reading is therefore a
   stated offset of the product, and a chip subtracts a zero-current
   conversion, as the trim procedure does.
   ``make mismatch`` after the change of 10.11 reads the zero-current
   conversion between -6.34 mV and +1.27 mV over the same ten samples,
   with a mean of -3.07 mV and a sigma of 2.77 mV, as before.


11. Sequencer logic and flow
----------------------------

The sequencer is signed off by its own testbench and reset test in Icarus
and by the stock OpenROAD flow, while the readout's benches keep running
the same RTL through d_cosim. Neither bench found a fault in
rtl/sequencer.sv, which is unchanged. The testbench's reference model
follows the phase table, and two cases that the table leaves open follow
the RTL: en is read at the clock edge that ends tick 149, so en falling and
rising again within one cycle changes nothing, and en falling during
wake-up returns the sequencer to power-down at the next edge. Outside CI,
the flow's routed netlist (6_final.v) with the kit's functional cell
models in Icarus also reads failures = 0 and reset_unknowns = 0.

11.1 A state register left out of the reset is not seen
   A scratch copy of the RTL with valid left out of the reset reads
   reset_unknowns = 1, so the reset test fails on an unknown output. A copy
   with the state register left out of the reset reads 0, because Icarus
   takes the default branch of the case statement for an unknown state and
   that branch returns POWER_DOWN, so the outputs are known from the first
   edge. The RTL resets every register, and the blind spot lies in the
   test alone. Both copies were outside the repository.

11.2 Fast-corner leakage in the flow's power report
   The flow's finish report gives 19.4 nW of leakage at the fast corner
   (ff_n40C_1v95), 18.5 nW of it in the flip-flops. OpenSTA with that
   Liberty file alone, on the same routed netlist and SPEF, gives 1.26 nW
   (0.36 nW in the flip-flops). The slow corner agrees exactly at 931 nW,
   and so does the total power at both corners. The cause was not traced.
   ammeter/flow_report.py prints the leakage of the slow corner only.

11.3 Sequencer supply in power-down
   The chain bench's ipd_ua is the analog supply alone, because the
   sequencer runs in Icarus. With the 1 MHz clock still running in
   power-down and en and rst_n static, one-corner OpenSTA runs on the
   routed netlist with its SPEF (outside CI) give the sequencer's own power
   in the table below.

   ============== ========== ==   Liberty        Total      Leakage
   ============== ========== =========
   tt_025C_1v80   1.39 uW    0.7 nW
   ss_100C_1v60   2.02 uW    939 nW
   ff_100C_1v95   3.45 uW    1.78 uW
   ============== ========== =========

   At ff_100C_1v95 that is 1.77 uA from 1.95 V. The kit has no Liberty
   view at 70 C, the temperature of the power-down row, and whether that
   row includes the sequencer's supply is not settled. Stopping the clock
   in power-down would leave the leakage alone.

11.4 The faults check runs the whole specification
   ``signoff run signoff/ammeter.toml --only faults`` first runs every row
   of the specification on a clean copy of the project (the chain at three
   corners and the trim among them), not only the rows that the faults
   name, so it runs every analog bench. The run was stopped after
   10 minutes. Its patched run of sequencer_s1_late had already finished
   with sequencer_bench at 6836 failures (with an earlier set of random
   seeds). ``signoff sim signoff/ammeter.toml sequencer`` on a patched copy
   reads failures = 6656 and reset_unknowns = 0, the first of them at
   tick 143 of the first cycle, and the bench reports s1 falling 101 clock
   periods after s0.

12. Model of the readout
------------------------

ammeter/model.py gives V1 - V0 as T / C_F(code) through the buffer, plus
the charge that C_dl draws through R while we moves between its autozero,
reset and window levels. Its noise per sample is the electrode's current
density and the OTA's voltage density across the admittance at we
(electrode, pad, OTA input and C_F itself), both weighted by the window
average, plus kT/C of both hold capacitors, kT/C of C_OFF divided by the
auxiliary ratio squared, and the plate node's change between V0 and V1. The model bench (``signoff sim signoff/ammeter.toml
model --corner C``) takes every parameter from block runs at the corner in
hand on the extracted core: C_F at codes 0, 63 and 32 from AC, the hold
and C_OFF capacitors at their drawn sizes, the auxiliary ratio, the
buffer's flip-around gain, the OTA's density and noise gain from .noise
and AC, and the levels of we from a 201 us run of the integrator. Beside
them it converts +10 nA at code 32 on the whole readout with the 20 pF
electrode and reads the second conversion after wake-up.

The figures of the last run at each corner are listed below. The noise
leaves out the hold buffer's own noise and the CMFB, which the noise
bench adds (2.5 pA and 0.4 pA at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - V1 - V0, model
     - 197.08 mV
     - 174.79 mV
     - 223.85 mV
   * - V1 - V0, transistors
     - 197.19 mV
     - 174.68 mV
     - 223.98 mV
   * - agreement_pct
     - 0.056%
     - 0.063%
     - 0.059%
   * - C_F at code 0, trim unit
     - 4.054 pF, 31.78 fF
     - 4.538 pF, 36.88 fF
     - 3.595 pF, 27.19 fF
   * - offset after autozero
     - -60.2 uV
     - -55.6 uV
     - -60.6 uV
   * - noise_pa (model, 20 pF)
     - 7.39 pA
     - 7.03 pA
     - 7.74 pA
   * - CPU time of the bench
     - 4 min 22 s
     - 4 min 25 s
     - not timed (275 s of wall time)

The law through codes 0 and 63 gives C_F at code 32 within 0.022% of its
own AC run at every corner, and the buffer's gain is 0.9998. The levels of
we in the transistor conversion agree with the integrator run within 3 uV
in autozero and reset at every corner, and within 3 uV in the window at tt
and ff_hot and 18 uV at ss_cold. With 20 pF the electrode's memory moves
V1 - V0 by only -0.07 mV, so the agreement rests on C_F. The model's
``make model-records`` tables are in doc/records/model.md.

With the 1 nF electrode the memory dominates. ``make model-1n`` runs the
readout at tt from wake-up with four conversions at zero and four at
+10 nA (one ngspice run, 17 minutes of CPU), and the model takes the
parameters of the same bench's block runs with C_dl at 1 nF. The
conversions are listed below (doc/records/model-1n.md).

.. list-table::
   :header-rows: 1

   * - Conversion
     - Current
     - Model
     - Transistors
   * - 1
     - 0
     - -6.65 mV
     - -8.23 mV
   * - 2
     - 0
     - -3.26 mV
     - -3.83 mV
   * - 3
     - 0
     - -2.50 mV
     - -2.73 mV
   * - 4
     - 0
     - -2.33 mV
     - -2.45 mV
   * - 5
     - 10 nA
     - 182.78 mV
     - 183.28 mV
   * - 6
     - 10 nA
     - 188.41 mV
     - 188.17 mV
   * - 7
     - 10 nA
     - 189.67 mV
     - 189.39 mV
   * - 8
     - 10 nA
     - 189.95 mV
     - 189.68 mV

The last conversion agrees within 0.14%. The drift at zero current after
wake-up is the offset of 12.4 charging C_dl, and its first conversion
reads 1.6 mV more negative on the transistors than in the model, which
starts C_dl exactly at vref and leaves out the wake-up of the bias cell.

``make kernel`` checks the sampling kernel on the whole readout at tt. A
held gaussian current of 1.414 nA rms, drawn anew every 0.5 us by
trrandom, flows across the electrode, which is a one-sided density of
2e-24 A^2/Hz and 100 pA rms per window average. Three runs of eleven
conversions side by side (82 minutes of CPU) give 30 conversions after
the first of each run. They spread by 1.922 mV against the model's
1.971 mV, a ratio of 0.975, where a spread of 30 samples is itself known
to about 13%. Their mean is -0.34 mV (doc/records/kernel.md).

12.1 Hold probe carried the plate node's noise
   The OTA's density was first referred to its input from the .noise
   across C_H1, as the noise bench probes. That density also held the
   noise of vbp, 176 nV/rtHz at 1 kHz at tt against 77 nV/rtHz referred
   from out, and the model then multiplied it by the admittance at we as
   if vbp's noise grew with C_dl. The OTA's density is now referred from
   out, and the density of vbp is weighted by the difference kernel into
   plate_v2, which V1 - V0 carries directly. At tt the two read 4.93 pA
   and 2.88 pA, 5.71 pA together against the noise bench's integrator part
   of 5.65 pA.

12.2 Noise gain faster than one pole
   The noise gain from the OTA's input to C_H1 falls to 0.74 of its ideal
   value at 1 MHz and 0.60 at 3.2 MHz at tt, so no 3 dB point gives the
   right noise. The bench takes the noise-equivalent bandwidth of the
   measured over the ideal gain (1.34 MHz at tt, 0.75 MHz at ss_cold) and
   the model puts one pole there. The input capacitance was first to be
   solved between the electrode's corner (80 kHz) and the loop's, and no
   band was left between them. It is solved on the plateau from 1 kHz to
   8 kHz, which gives 1.09 pF at tt.

12.3 Offset read across the hold-plate precharge
   The integrator run first read the zero-current level of we over ticks
   37 to 39, where the precharge at tick 38 and the hold plates at tick 39
   kick we by up to +0.3 mV, and read +49 uV. It reads ticks 35 to 37 now,
   -60.2 uV at tt, which the offset bench's nominal run (code 32, no
   mismatch) confirms with -60.4 uV. ``meas`` takes no two-node voltage
   such as v(we,vref), so the run takes the difference with ``let`` first.

12.4 Offset against the memory record
   The levels of we at 10 nA hold about -58 uV of zero-current offset in
   reset and the window, in the integrator run and in the whole readout
   alike. The memory record (2.4) gives levels almost symmetric about zero
   at +20 nA and -20 nA, which would mean no such offset. The difference
   was not traced. With 1 nF the model turns that offset into a
   zero-current reading that starts at -6.65 mV after wake-up and settles
   at -2.28 mV at tt. Its conversions 2 to 4 read -3.26, -2.50 and
   -2.33 mV, where the trim's zero-current run with 1 nF read -3.2, -2.5
   and -2.1 mV (10.5), so that run carried the same offset.

12.5 Planted fault
   tests/faults/vbp_filter_cap.patch draws the vg filter's CF 5 um square
   in place of 50 um. The corner of the filter moves from about 1 kHz to
   about 100 kHz, and the noise bench reads 11.4 pA, 10.2 pA and 12.9 pA at
   tt, ss_cold and ff_hot, so the noise row fails. On a patched copy the
   model bench at tt reads plate_uv of 183.7 uV against 56.9 uV, and
   noise_pa of 11.51 pA against 7.39 pA. The transistor conversion there
   reads 197.60 mV against 197.19 mV and agreement_pct rises from 0.056%
   to 0.266%, still within the 1% row. Under ``signoff run
   signoff/ammeter.toml --only faults`` on a clean clone the patched copy
   failed the noise row at all three corners (10.20 pA to 12.87 pA). That
   run was stopped during its clean pass, which runs the chain and the
   other long benches, so the faults check as a whole was not completed.

13. Common-mode feedback clock stopped in hold
----------------------------------------------

13.1 The CMFB clock set most of the simulation time
   10.1 found the clock edges of the buffer's common-mode loop to set the
   time step. One ngspice run of the chain deck at tt (extracted core, a
   copy outside the repository cut to 170 us, wake-up and one cycle) took
   317 s of CPU as built, and 74 s with the input of the CMFB's
   nonoverlap generator tied low. The same deck with that generator gated
   by sampb, so that it runs only while the buffer samples, took 239 s.

13.2 Refresh while the buffer samples
   The switched capacitors of sc_cmfb were clocked at 1 MHz through the
   whole cycle, and each sense phase kicked the held result apart by about
   2 mV, which the loop settled before the read 0.7 us after valid. The
   nonoverlap generator of the CMFB now takes sampb in place of pd, so it
   runs while samp is high (ticks 38 to 143 and the wake-up), and both
   phases rest open in hold and in power-down. The sense capacitors keep
   the common mode through the hold, and 106 refreshes per cycle remove
   what the flip moved. This departs from the block table of the
   architecture, where the generator is gated by pd alone. In the run of
   13.1 the output common mode reached 0.903 V by the first hold after
   wake-up, as before.

   The buffer bench (``signoff sim signoff/ammeter.toml buffer --corner
   C``, schematic) then read the figures below, before and after.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - common mode at +20 nA, end of hold, before / after
        - 5.3 / 6.9 mV
        - 7.0 / 9.2 mV
        - 6.2 / 5.5 mV
      * - common mode at -20 nA, end of hold, before / after
        - -4.1 / -6.9 mV
        - -2.9 / -4.9 mV
        - -3.9 / -9.7 mV
      * - V1 - V0 at +20 nA, before / after
        - 400.48 / 400.60 mV
        - 400.55 / 400.82 mV
        - 400.54 / 400.56 mV
      * - drift of the held result over the hold, after
        - 0.2 uV
        - 0.2 uV
        - 0.1 uV
      * - hold input common mode at -20 nA, before / after
        - 1.324 / 1.315 V
        - 1.283 / 1.276 V
        - 1.345 / 1.331 V
      * - shbuf supply, before / after
        - 17.24 / 16.80 uA
        - 13.87 / 13.50 uA
        - 22.59 / 22.03 uA

   Without a refresh in hold the common mode keeps what the flip left, so
   it now follows the sign of the result, within the 25 mV row. The
   common-mode loop's bench (cmfb_loop) and the differential loop's bench
   (buffer_loop) now hold both CMFB phases open, as in hold; at tt they
   read 89.5 deg and 89.2 deg, as with phase 2 closed (89.5 deg and
   89.2 deg). The chain at tt read 394.52 mV at +20 nA against 394.3 mV,
   1.37% of full-scale error against 1.42%, and 2.1 pA of zero-input error.
   The noise bench's bound on the CMFB (a kT/C step of a 25 fF capacitor at
   each connection) is kept; with the clock stopped the last connection
   comes before the hold, so the bound holds with more margin than before.

   The records made outside CI (``make memory``, ``make mismatch``, ``make
   crossings``, ``make kernel`` and ``make model-1n``) and the bench times
   of section 7 come from revisions before this change and were not run
   again.

13.3 Bench times after the change
   One ``.ci/run`` on a clean clone of 6f5d2b8, with nothing else running
   on the machine, took 2372 s, of which the readout's sign-off took
   2290 s. The wall time of each long run, from its run folder, is listed
   below; the trims still ran at niceness 10 (10.8).

   .. list-table::
      :header-rows: 1

      * - Bench
        - Start and end, s into the run
        - Wall time
      * - chain, each corner
        - 43 to 602-614
        - 559 s to 571 s
      * - inl, tt and ss_cold
        - 606-615 to 1385-1394
        - 770 s to 788 s
      * - inl, ff_hot
        - 1386 to 2162
        - 776 s
      * - trim, 20 pF, each corner
        - 43 to 1399-1429
        - 1356 s to 1386 s
      * - trim, 1 nF, tt and ss_cold
        - 43 to 2144-2160
        - 2101 s to 2117 s
      * - trim, 1 nF, ff_hot
        - 602 to 2329
        - 1727 s
      * - model, each corner
        - 1776-1777 to 1960-1974
        - 184 s to 197 s
      * - offset, 240 runs
        - 1394 to 1769
        - 375 s in all
      * - buffer, az_range, flow and the rest
        - 1769 to 2014
        - 45 s or less each, flow 89 s

   Alone on the machine, ``signoff sim signoff/ammeter.toml trim --corner
   tt --at cel=1n`` took 645 s of wall time and 1742 s of CPU over its
   three sessions, and the same with 20 pF 339 s and 898 s. The 1 nF trims
   therefore ran at about a third of a core for most of the sign-off: the
   chains and the inl runs kept a core each, and the fifteen to eighteen
   trim sessions shared the other five. The 1 nF trim at ff_hot ended the
   sign-off, 167 s after everything else.

13.4 Trims at equal priority (not kept)
   A scheduling estimate (a scratch script that shares the cores in
   proportion to each process's weight, with the CPU times above) gave
   the longest run as 1213 s with the trims at the priority of every other
   run, against 1770 s at niceness 10, and the whole sign-off within 4% of
   the same time. bc9c058 ran the trims so, and its ``.ci/run`` on a clean
   clone, again alone on the machine, took 3204 s (readout 3118 s). The
   chains took 1723 s to 1791 s, the inl runs 1391 s to 1482 s, the 20 pF
   trims 1281 s to 1318 s and the 1 nF trims 2135 s and 2182 s (tt and
   ss_cold) and 1458 s (ff_hot). The chain's figures differed from the run
   of 6f5d2b8 by up to 0.003 points of full-scale error, 0.06 pA and
   1 uV, although its deck and netlist were the same, and every other row
   read the same.
   The chains, which had held a core each, became as long as the trims,
   and the trims run at niceness 10 again.

13.6 Clean-clone run of 4c88fe4
   4c88fe4 holds the circuit and scheduling of 6f5d2b8. Its ``.ci/run`` on
   a clean clone, alone on the machine, ended green in 2958 s (readout
   2872 s), against 2372 s for 6f5d2b8. Every run was slower by about the
   same factor: the chains 696 s to 714 s, the inl runs 865 s to 938 s,
   the 20 pF trims 1794 s to 1875 s, and the 1 nF trims 2693 s and 2637 s
   (tt and ss_cold) and 2172 s (ff_hot). The rows read as in the run of
   6f5d2b8, with the chain's figures within 0.003 points of full-scale
   error, 0.05 pA and 1 uV. The same work thus took 25% longer in one run
   than in the other, so the 3204 s of bc9c058 (13.4) does not by itself
   show that equal priority is slower; the starved chains do show it. In
   both runs at niceness 10 the 1 nF trims and, in 4c88fe4, the 20 pF
   trims ran over 30 minutes of wall time.

13.5 First conversion after wake-up and the plate node after +20 nA
   On 2bdc448, ``signoff sim signoff/ammeter.toml chain --corner C --at
   repeat=1`` (the runs of ``make wake``, one corner a run, side by side)
   and ``... --at order=1`` at each corner, on the extracted core, read the
   figures below.

   .. list-table::
      :header-rows: 1

      * - Corner
        - First, second, third at +20 nA
        - First minus third
        - Plate node across the zero conversion after +20 nA
      * - tt
        - 394.520, 394.575, 394.619 mV
        - -98.8 uV
        - 46 uV
      * - ss_cold
        - 349.911, 349.780, 349.819 mV
        - +92.6 uV
        - 160 uV
      * - ff_hot
        - 447.977, 448.065, 448.111 mV
        - -133.8 uV
        - 33.8 uV

   Before the CMFB clock was stopped in hold, the first conversion read
   148 uV less than the third at tt, 105.5 uV more at ss_cold and 202.3 uV
   less at ff_hot, so the wake-up case now holds within 0.2 mV (0.05% of
   full scale) at every corner and leaves signoff/pending. Why the
   stopped clock moved it was not traced. The plate node after +20 nA is
   unchanged at ss_cold (160 uV against 40 uV) and stays pending with its
   best figure.
