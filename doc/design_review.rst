Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the plan.
Each finding below was shown with a failing case worked by hand. The table keeps the case, its severity,
the fix taken into the design and the run or test that covers it in this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0
     - res_high_po (+514 ppm/K) and res_generic_po (+892 ppm/K) are both positive, so no series mix
       cancels R_REF's TC and 1/(R_REF C_SW) falls 2.2 % from 27 to 70 C.
     - blocks drift
     - A 3:1 weak-inversion input pair gives a designed PTAT offset that the loop turns into a rising
       frequency. The res_generic_po share trims R_REF's TC to that slope, and R_REF grows to about 18 MOhm.
     - ``ota_offset`` and ``bridge_tc`` benches at tt, ss and ff; ``drift`` row at every corner.
   * - 1
     - With n of about 1.15 a 5:2 pair gives 456 ppm/K against 507 ppm/K, and drift reaches 0.82 % at 70 C.
     - blocks drift
     - 3:1 pair (six units against two), with n read from the pair's DC sweep at tt, ss and ff before N was frozen.
     - ``ota_offset`` bench (prints n and the offset at 0, 27 and 70 C); ``drift`` row.
   * - 2
     - The starved ring's slow edge reaches full-size gates in the phase generator and draws 240 to 300 nA.
     - blocks idd
     - A taper of current-limited stages inside silo_vco, each loaded only by the next, with the
       non-overlap delays after it.
     - ``vco`` bench (OUT edge time and the current of silo_vco plus silo_phase); ``idd`` row from ``tran``.
   * - 3
     - The 400-cycle budget was written in tt cycles. At ff, 70 C fixed times cost a third more cycles and
       the search took about 550.
     - blocks lock_cycles at ff
     - Budget in each corner's own cycles, slowest code while POR_N is low, no precharge after the last
       decision, FLL crossover placed per corner.
     - ``lock_cycles`` row at every corner from ``tran``. Not shown yet: no power-up run has finished
       (``signoff/pending``).
   * - 4
     - A weak-inversion VCTRL device spreads f at VMID 0.25 to 5.4 times over corners, and code 0000 stopped
       the ring at the crossing ff, 1.5 V, 70 C with res and cap high.
     - blocks locked at the crossing
     - A differential pair referenced to VMID steers the VCO bias, so half of it flows at VMID at every
       corner, and the shifter keeps 8 base units (8 to 23).
     - ``vco`` bench (frequency at VMID for codes 0, 7, 8 and 15 at every corner and at ff, 1.5 V).
   * - 5
     - Single-stage regulators have a loop gain near 5, and a fixed feed-forward current moves each rail by
       21 mV at ss, so Delta V drifts -6 to +9 mV over temperature.
     - degrades drift and line
     - Feed-forward currents that follow the bridge current, or more OTA gm, with Delta V within +-5 mV over
       temperature and +-6 mV over supply.
     - ``reg_dv`` bench at every corner; Delta V is also printed by the ``drift`` and ``line``
       benches, which run outside CI (``make drift``, ``make line``) and have not been run yet.
   * - 6
     - With the switches static the C_SW arm carries no DC current, INP rises to V_TOP and both
       regulator OTAs saturate, so the measured loop is not the locked one.
     - blocks pm_top and pm_bottom
     - The ``reg`` bench replaces the switched arm in .ac by its average, a kit resistor of 1/(f C_SW),
       and prints each OTA's output current against its tail.
     - ``pm_top`` and ``pm_bottom`` rows from ``reg`` at every corner.
   * - 7
     - A 1.64 % true 3 sigma reads above 2 % in about one fixed-seed set of 20 in twelve.
     - degrades margin on null_mismatch
     - Aim at 1.4 % or less, with at least 100 um2 on the pair's smaller side.
     - ``null_mismatch`` row from ``null`` over 20 samples at ss.
   * - 8
     - A bare StrongARM has about 4.7 mV of sigma against half a code step of 0.8 to 1.4 mV.
     - degrades lock_cycles
     - A preamplifier of about 200 um2 a side ahead of the latch.
     - ``comp`` bench over 20 samples at tt and ff (offset at 3 sigma).
   * - 9
     - At ss the loop runs near 25.8 kHz, so a 15 ms run holds only 383 cycles and the last-20-cycle
       mean overlaps the settling.
     - the bench could not show a passing design
     - ``tran`` ends on the 480th output edge, counted in the bench, not on a fixed time.
     - ``tests/cases/late_lock.json`` (a synthetic run that locks at edge 398) in pytest; ``tran`` at ss.
   * - 10
     - Nineteen whole-circuit power-ups took about 130 core-minutes a CI pass.
     - degrades the 30-minute target
     - ``drift`` and ``line`` calibrate once at 27 C and 1.8 V through the logic and hold the code for the
       other conditions, with 200-cycle held runs.
     - The run times recorded in the README. At about 4.3 s of CPU an output cycle they keep the drift
       and line benches outside CI for now.
   * - 11
     - silo_comp had no IBIAS port, though the bench list and the current budget gave it a bias.
     - minor
     - IBIAS added to silo_comp's ports.
     - ``comp`` bench.

Checked with no fault shown: headroom at 1.5 V in both regulators and the OTA inputs, leakage at 70 C on
INP and VCTRL, metastability, false operating points.
