.. ===========================================================================
.. design_review.rst   faults found in the plan, and what covers them
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was read against the requirements before any circuit was drawn.
Each finding below was shown with a failing case, worked by hand with the
kit's parameters, and the plan was changed before design started. The table
gives the case, its severity, the fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, 20 pF electrode, -20 nA after +20 nA: s1 closed onto C_H1 still
       holding the last V1, the OTA pushed charge into C_dl and the result
       read about 3% low, depending on the previous one.
     - blocks function
     - Hold plates are precharged to vref at tick 38, s0 and s1 close during
       reset, s1 stays closed until tick 143.
     - chain (+20, -20, 0 nA in that order), inl (unequal steps)
   * - 2
     - ss, 1.62 V, 0 C, full scale: the flip-around hold put the fd_ota
       input common mode at 0.61 V, below what its NMOS pair needs.
     - blocks inl at ss_cold
     - Buffer-side plates sample vbp (about 1.0 V), so the hold common mode
       spans vcm to vcm + 0.4 V.
     - buffer (prints hold_cm_p20_v and hold_cm_m20_v)
   * - 3
     - ss_cold, code 63: autozero restarted from the whole 60 V_os and 11
       ticks left 67 uV, about 115 uV in total, and codes 0 and 63 differed
       by 50 uV.
     - costs most of the offset row
     - Autozero lasts 30 ticks after V1, A_OL of at least 90 dB, offset runs
       start from the reset state.
     - offset at trim 0 and 63
   * - 4
     - ss, 1.62 V, 0 C: the auxiliary pair referred to vref clipped
       corrections above 1.5 sigma.
     - blocks offset at ss_cold
     - Auxiliary pair referred to vaz (about 0.6 V), main pair offset at most
       3.5 mV at 3 sigma, autozero window 0.28 V to 0.92 V.
     - offset (prints az_out_v)
   * - 5
     - ff, 1.98 V, 70 C, power-down with clk running: the nonoverlap clock
       switched 1.7 pF and drew 3.3 uA.
     - blocks powerdown_current
     - pd gates clk at the nonoverlap input, both phases rest low.
     - chain (clk runs through power-down, ipd_ua)
   * - 6
     - 70 C, 20 pF: the OTA noise bandwidth with C_H on its output is
       4.5 MHz, and a 2 pF buffer load alone gives 3.5 pA.
     - costs noise margin
     - e_n of at most 11 nV/sqrt(Hz), 6 pF on each buffer output.
     - noise at every corner
   * - 7
     - 1 nF electrode trimmed with 20 pF: steps of we between phases return
       as charge in the window and move the gain by about 1.2%.
     - blocks gain_error with 1 nF
     - A_OL of at least 90 dB, trim picked with the electrode in use, the
       signal current across the whole electrode.
     - trim at cel = 20p and 1n
   * - 8
     - en rising after a long power-down: the first conversions came from an
       amplifier that was not zeroed, and valid rose with no conversion
       behind it.
     - function fails at mode entry
     - Wake-up drives azi and azs for 10 ticks, rst_n enters power-down at
       once, valid rises only after a whole conversion.
     - chain (starts in power-down, prints first_valid_us)
   * - 9
     - A 5-bit trim of +-10% cannot reach the kit's MIM corners (+12.0% and
       -11.4% for 4 pF, +17% and -15% for 30 fF).
     - blocks gain_error at ss_cold and ff_hot
     - Six binary branches of 30 fF beside 4.04 pF, nominal code 32.
     - trim (prints trim_code)

2. Second reading
-----------------

A second reading of the plan raised three more cases. Each was entered here
with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The fd_ota offset appears in full in outp - outn. At 3.5 mV a trim
       from one +20 nA conversion picks a gain 0.88% off, and the zero-input
       error reaches 175 pA.
     - blocks gain_error
     - The trim procedure subtracts a zero-current conversion from the known
       one, and the gain error is taken the same way.
     - trim (trim_zero_mv), chain (v_zero_mv); mismatch runs of trim and
       chain are not made yet
   * - 11
     - 1 nF electrode: after a step of current the double layer takes
       several cycles to settle, so a result after one discarded cycle is
       about 0.7% low.
     - blocks gain_error with 1 nF
     - The trim procedure holds every current for four cycles with 1 nF and
       reads the last. The electrode starts from power-down, where SW_XS
       holds we on vref, and no bench presets C_dl for the trim.
     - trim at cel = 1n
   * - 12
     - ss, 1.62 V, 0 C: an auxiliary pair on one 2 uA tail needs 0.6 V of
       overdrive and leaves no headroom for az up to 0.92 V.
     - blocks offset at ss_cold
     - Each auxiliary device has its own 1 uA tail, the low-Vt pair runs at
       small overdrive, and a res_high_po between the two sources sets
       gm_main/gm_aux to 60.6 at tt and 57.4 at ss_cold. A DC sweep of az
       from 0.31 V to 0.91 V at ss, 1.62 V, 0 C moved the correction
       linearly from +5.13 mV to -5.16 mV, compressed by 6% at the ends.
     - offset at ss_cold (az_out_v); the DC sweep was run once outside CI
       and is not a row

3. Review of the first cut
--------------------------

The first cut was run whole on a clean clone (``make test`` at tt, ss_cold
and ff_hot) and read as netlists. The table gives each case found there with
the figures of that run, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ss_cold, 20 pF, code 32: when hold fell at tick 38 the buffer-side
       plates returned to vbp from the hold common mode and kicked it by
       -75 mV or +65 mV. About 1 mV was left at V0 with the sign of the last
       result, so inl read 0.247% and the 1 nF gain error 0.82%.
     - blocks inl and gain_error
     - The plates land on vbq, a unity-gain copy of vbp in shbuf
       (vbp_replica), for tick 38 and move to vbp at tick 39, so the
       filtered follower only sees the copy's offset. inl reads 0.045%,
       0.062% and 0.055% at tt, ss_cold and ff_hot on the schematic. About
       150 uV of memory is still left after +20 nA at ss_cold (160 uV on
       the extracted core, design note 4.4), which stands in
       signoff/pending.
     - chain (vbp_step_zero_uv, row vbp_memory_zero, with the
       +-20 nA steps printed), inl and trim at every corner
   * - 14
     - ff_hot: the noise bench referred its figure through the gain at code
       32 (4.39 pF), so 8.65 pA read stood for about 9.5 pA at the trimmed
       5.00 pF, and the CMFB's switched-capacitor noise was not counted.
     - noise judged at the wrong gain
     - The noise bench measures C_F at codes 0 and 63, picks the code
       nearest 5.00 pF, prints each part and bounds the CMFB's kT/C. The
       folding sinks are L = 4, which cuts their flicker noise. The schematic
       reads 7.52, 6.83 and 8.41 pA at tt, ss_cold and ff_hot.
     - noise at every corner (noise_code and each part)
   * - 15
     - ff_hot, 40 samples: the offset before autozero had a sigma of
       1.54 mV, and the low end of the autozero window lay 2.7 sigma below
       the mean of az.
     - yield of the offset row
     - The auxiliary pair has two pbias units a side and is referred to
       inp, so az rests at vref in the middle of the output range. On the
       extracted core the low end then stopped at -7.5 mV at ff_hot, where
       az reached the OTA's lowest output, so RA was shortened to 486 um
       (design note 10.6). The window reads -9.5 mV to +15.0 mV at ff_hot
       and at least +-10.5 mV elsewhere, 9.6 sigma of the offset row's
       40 samples and 6.9 sigma of the 1.37 mV found over 120 seeds.
     - az_range (rows autozero_window_low and _high), offset
       (row offset_before_autozero_sigma)
   * - 16
     - ss_cold: vbp still moved by 0.97 mV between 10 us and 20 us after en,
       while the first conversion after wake-up was delivered as valid.
     - first conversion after wake-up
     - ``make wake`` repeats +20 nA three times after wake-up. Three
       changes of the bias cell's filter met ff_hot but not ss_cold
       (design note 8.7), and the first conversion read up to 202.3 uV
       from the third. Since the buffer's common-mode feedback is clocked
       only while the buffer samples (design note 13), it reads 98.8 uV
       less at tt, 92.6 uV more at ss_cold and 133.8 uV less at ff_hot,
       within 0.2 mV (0.05% of full scale) at every corner.
     - ``make wake`` on the extracted core (design note 13.5)
   * - 17
     - tt, 1 nF, code 32: we sat about 0.2 mV below its autozero level in
       the window, C_dl followed it, and a step of current read 3.6%, 0.9%
       and 0.2% low over the next conversions.
     - calibration and settling with 1 nF
     - The mechanism is written into the design notes (2.2). The trim stays
       picked with the electrode in use, and the model carries the term.
     - ``make memory`` (doc/records/memory.md); the model bench at every
       corner, and ``make model-1n`` for the conversions after a step with
       1 nF (doc/records/model-1n.md)
   * - 18
     - The whole ``make test`` took about 49 minutes on 8 cores, and the
       1 nF trim alone 36 minutes at tt.
     - CI time with extraction
     - The trim's runs of one step are independent and run side by side,
       each current in its own run (design note 2.3), at a lower priority
       than the single-run benches (10.8). The buffer's common-mode
       feedback is clocked only while the buffer samples, which cut a
       cycle's CPU time by about a quarter (design note 13). The
       clean-clone runs of 6f5d2b8 and 4c88fe4 took 40 and 49 minutes, but
       the 1 nF trims ran over 30 minutes of wall time in both.
     - bench times in the design notes, sections 7 and 13.3 to 13.6;
       design note 6.9
   * - 19
     - Four schematics were written by a program from size tables.
     - maintenance
     - The sheets are the sources, each size's reason is beside its device,
       and the writer and its generators are removed.
     - ``make cells`` builds every netlist from the sheets
   * - 20
     - Every corner: the OTA's two gain-boost loops and the buffer's
       common-mode loop had no bench.
     - stability not shown
     - A fold-node current step for the boosters (equal steps into both fold
       nodes, so the main loop stays still), and a common-mode bench for the
       CMFB, each with a project row.
     - boost_loop (boost_loop_overshoot), cmfb_loop (buffer_cm_phase_margin)
   * - 21
     - Every corner, 1 nF: SW_XS had no dummies, against the requirement of
       compensated reset and autozero switches.
     - requirement
     - Half-size dummies on both sides of SW_XS. The zero reading with 1 nF
       at tt moved only from +0.498 mV to +0.488 mV, so the electrode's
       memory sets it (17), not the switch.
     - ``make memory`` (zero_mv with each electrode at every corner), trim
       (trim_zero_mv)

4. Review of the second cut
---------------------------

The changes made after the first cut's review (the auxiliary pair referred
to inp, the hold plates returned through vbp_replica, the SW_XS dummies, the
trim procedure's split and the drawn integrator) were read again against the
requirements, the plan and the netlists, with hand calculations from the
kit's parameters. Nothing was simulated for this reading. The OTA change,
the SW_XS dummies and the trim procedure held for the cases worked (the
window's ends at ss_cold, the dummies' charge at tick 31, and the linear law
below code 12), and the four cases below were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - tt, code 32, extracted: the kit's model gives 4.046 pF for the drawn
       C_F0 and 30.5 fF a unit, 5.02 pF at code 32, while the extracted
       netlist holds 5.25 pF. The metal4 to metal3 overlap across the
       plates is counted on top of the MIM devices, so the chain reads
       4.80% against the 3% of function_tt, and about 15.2% at ss_cold
       against 16%.
     - blocks function_tt
     - The C_F0 top plate is contacted on five pads under the we bar and
       the trim units on half their width, which cuts the counted coupling
       from 180 fF to 14.6 fF (design note 10.3). The readout's rows run on
       the extracted core.
     - chain at tt and ss_cold, extracted and with ``--schematic``
   * - 23
     - ss_cold, 1 nF, extracted: the law gives C_F(n) = 4.70 pF +
       37.6 fF n, so the ideal code falls near 2.4, one code is 0.78% and
       the rounding reaches 0.39%, which takes the gain-error budget from
       0.52% to 0.56% of the 0.6% row.
     - costs margin on gain_error
     - None needed after row 22's fix. At ss_cold with 1 nF on the
       extracted core the trim picked code 8 (ideal 7.94) and left 0.04%
       (single run before the zero run was held in step, design note 10.5).
     - trim at ss_cold with cel = 1n, extracted
   * - 24
     - ss_cold: after +20 nA the replica is still 4.4 mV short at the end of
       tick 38, vbp dips by 2.9 mV at tick 39, and about 150 uV reaches the
       next V1 - V0. vbp_memory_zero sees only the conversion after -20 nA,
       and -20 nA reads 0.26% more than +20 nA.
     - costs margin on gain_error and inl
     - A faster replica cut it to 67 uV but moved the zero-current row to
       42 uV at ss_cold, so it was not kept (design notes 8.1, 8.6). It
       stands in signoff/pending (vbp_memory_full_scale).
     - chain in the order -20, +20, 0 nA at ss_cold; inl at ss_cold
   * - 25
     - Every corner: the replica's pair and mirror give about 2.7 mV of
       offset sigma by the kit's mismatch figures, 8 mV at 3 sigma on top of
       3.5 mV, so the tick-39 dip can reach about 5.8 mV a cycle, twice the
       largest seen.
     - costs margin on inl and the first conversion after wake-up
     - None needed. 40 operating points of the replica alone at ss_cold
       gave a sigma of 2.47 mV (design note 8.2), but in four mismatch
       samples of the whole readout at tt vbp moved by the same 0.5 mV
       between V0 and V1 at -20 nA in each. The spread of the zero-current
       conversion over mismatch is the hold buffer's own offset (design
       note 10.12), which the datasheet states.
     - ``make mismatch`` (doc/records/mismatch_trim.md and
       mismatch_zero.md)
   * - 26
     - Long power-down, ss_cold and ff at 1.62 V, 70 C: bias and vbp start
       from off and the first conversion misses 0.2 mV.
     - costs one conversion
     - Datasheet 7.2 discards it.
     - none, make wake starts soon after reset
