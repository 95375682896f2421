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
     - ``lock_cycles`` row at every corner from ``tran`` (262, 260 and 355 cycles at tt, ss and ff on the
       schematic, ``signoff sim ... tran`` runs of this revision).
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
       other conditions, with held runs that end on the 256th output edge.
     - The run times recorded in the README (about 1.4 s of CPU an output cycle). The drift and line
       benches still run outside CI (``make drift``, ``make line``).
   * - 11
     - silo_comp had no IBIAS port, though the bench list and the current budget gave it a bias.
     - minor
     - IBIAS added to silo_comp's ports.
     - ``comp`` bench.

Checked with no fault shown: headroom at 1.5 V in both regulators and the OTA inputs, leakage at 70 C on
INP and VCTRL, metastability, false operating points.

Review of the first landing
---------------------------

The first landing was read as netlists and run in short decks. Its findings and what this revision did
with them are below. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The OTA's bias node carried about 3,500 um2 of pfet gates charged by 1 nA, so the OTA reached half
       its output current 8.5 to 10 ms after the ramp and the first trials saw VCTRL parked at VMID.
     - blocks locked, lock_cycles, freq_locked
     - Single W = 40, L = 20 um folding sources, the cascode PMOS bias taken from VCP, and an lvt
       pull-down on VBP whose gate senses FP, so it acts only while the pair holds FP low.
     - ``ota_start`` row (0.64, 0.76 and 0.59 ms at tt, ss and ff, at most 2 ms). The power-up bench prints
       the rails' distance from their final values (V_TOP 4.3 to 7.2 mV low) and the OTA's output current
       (0.61 to 0.83 nA) at the first strobe. ``rail_start`` bench (rails within 1.61 ms).
   * - 13
     - Opening the comparator's header put its VCTRL input device into strong inversion and took 30 mV
       from C_FILT at power-down.
     - degrades lock_cycles
     - The preamp runs from VDD, and EN opens switches in its tail and both drains, so the pair keeps its
       bias while off.
     - ``comp_step_off`` row (0.53, 0.35 and 0.34 mV at tt, ss and ff). A fresh enable after a long time
       off still kicks VCTRL by 24 to 41 mV, which PRECHARGE absorbs at power-up.
   * - 14
     - C_SW leaves REF at the end of PH2, so the lock follows the clock's duty (0.18 % per percent), and
       the ring's 36 % duty puts the lock about 2.6 % high.
     - degrades freq_locked, drift, line
     - Open. Three attempts at a 50 % clock failed (a six-NAND divider, the kit flip-flop, a Schmitt
       restorer), and no placement of the phases removes the effect (``doc/failures.md``).
     - ``duty`` bench (-0.173 to -0.179 % per percent) and the duty figure of ``vco`` (33.1 to 36.3 %);
       ``signoff/pending`` (``duty``). The lock sits at 33.25 kHz at tt, 1.5 % high.
   * - 15
     - The whole circuit cost 4.3 s of CPU an output cycle, half of it in 70 res_xhigh_po bodies.
     - blocks tran, drift, line in CI
     - res_xhigh_po chains in the filters and regulators as fewer, longer instances (70 bodies down to
       31), identical parallel units as one instance with mult, and an OTA of 20 MOSFETs.
     - CPU per output cycle of ``tran`` at each corner in the README (1.4 to 1.7 s). The divider and the
       phase generator's limiters are now res_high_po (22 fewer behavioural bodies, 9 left). The 1 s target
       and the convergence run against a tight-tolerance run are listed in ``signoff/pending``.
   * - 16
     - A code more than about three steps off cannot lock, and the void run ended on 0011.
     - blocks locked with 12
     - The search now decides on a live OTA (12).
     - ``tran`` picks code 1000 at tt, ss and ff and locks. ``calibrate --samples 3`` at tt and ff, run
       once outside CI on this revision: all six fixed-seed samples chose 1000, the nominal code (earlier
       reports of 1001 were the calibration bench's read-out fault, row 29).
   * - 17
     - Two failure notes gave wrong causes (V_TOP near VDD at start, the bridge balancing near 30 kHz).
     - minor
     - Both notes corrected with the measured rails of a held run.
     - ``doc/failures.md``.
   * - 18
     - A held run released from VMID overshot 14 % and took about 115 cycles to settle.
     - degrades lock_cycles
     - The OTA's mirror and fold poles moved up (2.8 to 2.9 deg of transconductance lag at 420 Hz, from
       8.8 to 9.3 deg), and the search starts on a live OTA.
     - ``loop_crossover`` and ``loop_pm`` rows from the ``loop`` bench (282, 320 and 237 Hz, 71.9, 65.3 and
       77.6 deg at tt, ss and ff). ``step`` bench: 7.0 % overshoot and 66 cycles at tt; at ff its held run
       did not settle, and ss is not run (``held-step``).
   * - 19
     - Single-point spikes of the supply branch current spoiled a window mean (-336 nA against 124.3 nA).
     - degrades idd
     - The supply current is read as the charge of an integrator on a sense source behind the decoupling
       capacitor, and a charge that falls fails the figure.
     - pytest cases ``test_charge_current_of_known_ramp``, ``test_spike_in_charge_sense_is_one_step`` and
       ``test_falling_charge_fails``; ``idd`` row.
   * - 20
     - Held and power-up runs left the supply range (divider nodes at -2,785 and +2,863 V, a phase-generator
       node at +17,954 V), because the kit's res_xhigh_po body resistance turns negative above a few kV.
     - blocks drift, line, locked
     - The divider and the phase generator's limiters are res_high_po of the same resistance.
     - The whole-circuit runs of this revision that failed stopped on Icarus time-reversal errors, a
       shifter-node timestep or unsettled held runs, not on this fault (their logs); ``doc/failures.md``.
   * - 21
     - The loop bench read 57.5 deg of margin at ss, with the REF and input-filter poles 2 to 3 times above
       the crossover.
     - degrades lock_cycles, drift
     - Input filters of 20 MOhm and 2 pF (C_IN kept at 10 pF, since a smaller one raised the duty effect).
     - ``loop_pm`` row, 65.3 deg at ss.
   * - 22
     - The comparator's loads reached its input at 0.33 of their mismatch, for 1.30 mV at 3 sigma against the
       1 mV that half a code step needs.
     - degrades locked (wrong code)
     - Loads of twenty L = 20 um units a side.
     - ``comp --samples 20``: 0.896, 0.902 and 0.918 mV at tt, ss and ff.
   * - 23
     - The held runs' settling test compared two 20-cycle means, whose difference scatters by about
       0.06 % with 0.2 % rms cycle scatter, so settled runs were voided at random against its 0.1 % bound.
     - blocks drift, line
     - A least-squares line through the last 60 cycles, read as the change over 20 cycles against the same
       bound, and a held run that has not settled is continued for 150 more cycles from where it ended
       (VCTRL, REF and the OTA inputs by ``.ic``).
     - pytest cases ``test_trend_*`` and ``test_held_run_frequency_and_bridge_voltage``; ``drift`` and
       ``line`` benches.
   * - 24
     - At ss, 1.8 V and 70 C with the code held from 27 C the steering pair ran fully off, the VCO stayed
       5.07 % fast and the loop lost its lock (VCTRL at 0.48 V, OTA input 14 mV from balance).
     - blocks drift at ss
     - The ring runs from a third to five thirds of its VMID current (pair tail of four 0.5 nA units, fixed
       share of one), with C_FILT doubled to 36 pF to keep the crossover.
     - ``drift`` bench at ss (0.123 % on the schematic before the drawn core); ``loop_crossover`` and
       ``loop_pm`` rows.
   * - 25
     - Single locked cycles scattered by 0.17 % rms at the default tolerances, numerical error that put
       two late cycles of a drawn-core power-up just outside the 0.5 % lock window.
     - blocks locked, lock_cycles
     - The power-up bench runs at chgtol = 1e-16 and abstol = 1e-15 (0.05 % of scatter, twice the CPU).
     - Convergence run of ``tran`` at tt against the default tolerances (README, CPU time).
   * - 26
     - Drawn, C_SW carries 31 fF of wiring and its units more perimeter than the estimate, and the lock
       fell about 2.3 % at tt.
     - degrades freq_locked
     - None needed inside the 3 % window; the extracted core is what every locked row now simulates.
     - ``tran`` and ``core_null`` on the extracted core.
   * - 27
     - The logic keeps its clock after calibration, and no power-up run counts its current, because the
       logic runs in Icarus. OpenSTA on the routed netlist at tt, clocked at 32.768 kHz with every data
       input static, gives 48.7 nW (27 nA), nearly all of it the flip-flops' own clock power.
     - degrades idd
     - Not mended: the README adds the estimate to ``idd`` (about 158 nA in all, inside 220 nA). Gating the
       logic's clock after CAL_DONE would remove it.
     - ``flow`` bench (routed netlist); the OpenSTA estimate is a one-off run recorded in the README.
   * - 28
     - The noise estimate gives about 0.35 % rms period jitter, mostly from the VCO's sub-nA bias chain,
       so in silicon single cycles would leave the 0.5 % lock window, which the silent transient cannot show.
     - degrades lock_cycles in silicon
     - Not mended. The specification sets no jitter figure, and the lock row is judged on the silent
       transient, so the estimate is recorded beside it.
     - ``noise`` bench (``doc/noise.md``).
   * - 29
     - The calibration bench stopped about 1 ns after CAL_DONE, before the last trial bit that the logic
       clears on the same edge had fallen, so it read code 1001 where the logic chose 1000, and every held
       bench held the wrong code.
     - degrades drift, line, model_match
     - The calibration bench runs 2 us past CAL_DONE.
     - ``calibrate`` bench; the code printed by ``drift``, ``line`` and ``model`` against the one ``tran``
       prints.
   * - 30
     - silo_reg_top's feed-forward replica (about 378 MOhm of res_xhigh_po, mirrored 16 times) and
       silo_reg_bot's bleeder carry DC current on res_xhigh_po, whose temperature coefficient the simulated
       models drop. With each xhigh body's length scaled by the card's tc1 and tc2 the held drift runs at
       tt gave +0.30 % and -0.78 %, against +0.08 % and -0.08 % without.
     - blocks drift in silicon
     - The replica could not move to res_high_po as drawn (about 378 mm of resistor). Both regulators now
       have 1:B output mirrors, so each pair balances near the bridge's own current and no replica, bleeder
       or feed-forward is needed. No resistor that carries DC current is res_xhigh_po. reg_top's pair is
       equal, since a 4:5 pair's PTAT shift took ff to 0.314 %, over the 0.3 % stretch.
     - ``drift`` at every corner, which prints V_TOP, V_BOT and reg_top's pair share at 0, 27 and 70 C:
       0.052, 0.237 and 0.298 % at tt, ss and ff in the CI run of dae8846 (README, Results); ``reg_dv``.
       The held run at tt with the filters' res_xhigh_po scaled by the card's coefficients (``make
       xhigh-scaled``) gave 0.094 % against 0.052 % unscaled, recorded in the README.
   * - 31
     - reg, reg_dv and rail_start load the regulators with the retired bridge (xhigh divider, six-segment
       R_REF, no C_IN or input filters).
     - degrades pm_top, pm_bottom, drift
     - The benches instantiate silo_bridge with its switches open and a res_high_po arm of 1/(f C_SW) from
       REF to V_BOT, as the loop bench does.
     - ``reg`` at every corner (pm_top and pm_bottom rows), ``reg_dv`` and ``rail_start`` at tt, ss and
       ff, and at the crossings (README, Crossings).
   * - 32
     - The crossings were run on the netlist before the drawn core and the wider VCO range. At ff with
       res and cap high the loop crosses over at 187.5 Hz, and at ss with res and cap low the bridge locks
       at 44.3 kHz against 34.6 kHz for code 1111 at VMID.
     - degrades locked at the crossings
     - Rerun on this revision (``make crossings``, and the power-up at each crossing): every power-up
       locks, at ss with res and cap low on code 1111 with VCTRL above VMID (44.95 kHz, 233 cycles), and
       at ff with res and cap high on code 0000 with VCTRL below VMID (24.51 kHz, 247 cycles). The
       crossover at ff with res and cap high, 187.5 Hz, still misses the 200 Hz floor.
     - README, Crossings. The crossover miss is listed as crossings in ``signoff/pending``.
   * - 33
     - The divider is res_high_po, not the specification's res_xhigh_po, at about 34,000 um2 against about
       5,000 um2, and no list named the departure.
     - degrades area
     - Named in the README's block table and in ``signoff/pending`` (divider-film) with its reason and
       area, until a res_xhigh_po divider runs clean or three recorded attempts show it out of reach.
     - ``signoff/pending``.
   * - 34
     - The logic keeps its clock after calibration: OpenSTA on the routed netlist gives 48.7 nW, about
       27 nA, which idd leaves out because the logic runs in d_cosim.
     - degrades the 130 nA stretch for the product
     - Every register of silo_cal runs on the output of the kit's clock gate sky130_fd_sc_hd__dlclkp_1,
       whose enable is the complement of CAL_DONE. The gate's latch takes 0.88 nW on its clock pin even
       when closed, so an OR (sky130_fd_sc_hd__or2_0) of CAL_DONE and POR_N ahead of it holds that pin
       high from the edge that sets CAL_DONE, which happens while the clock is high, so it adds no edge;
       POR_N clears CAL_DONE at once and the OR passes the clock again. Icarus and the Verilator build
       read the kit's own Verilog of both cells, and the routed netlist holds them.
     - ``logic`` bench (``search_tb`` checks that nothing moves for 1540 input edges after CAL_DONE and
       that POR_N wakes a second search with as many gated edges as input edges; ``reset_tb``), fault
       ``logic_gate_enable``; ``flow`` bench's ``calibrated_power_nw`` under the logic_sleep_power row
       (at most 1 nW): 0.649 nW in the CI run of c2693ec, against 1.51 nW with the gate alone (development
       run), and ``ungated_power_nw``; fault ``logic_clock_stop`` (logic_sleep_power). The product with
       its calibrated logic draws about 108.4 nA at tt.
   * - 35
     - The VCO's bias chain runs at 0.6 to 1.2 nA a branch, and its shot noise gives 0.35 % rms period
       jitter (noise bench), so about 15 % of single cycles would fall outside the lock test's 0.5 %
       window in silicon.
     - blocks lock_cycles in silicon
     - Each ring stage is starved by two PMOS in parallel: a quiet source on QB, a code-weighted mirror
       whose nodes SH and QB carry 240 um2 MOS capacitors (poles near 1 and 1.5 kHz, which the control
       does not cross), and a control source on the steering pair's diode at half its current, whose own
       pole stays at 5 to 6 kHz as before. The tail is on SH, so the control share follows the code, and
       the ring runs at about 2 nA a stage. The restorer's first two stages were resized to pay back part
       of the added current. Each ring node carries a 3.1 x 3.1 um MIM capacitor beside a 2/2 MOS
       capacitor, so that code 1000 stays 2.5 to 3.7 % below the bridge at tt, ss and ff and the search
       keeps choosing it.
     - ``noise`` bench and its period_jitter row (at most 0.15 %) at tt, ss and ff: 0.110, 0.119 and
       0.122 % (CI run of c2693ec, extracted core), against 0.353 to 0.355 % before; ``loop`` rows at
       every corner; ``vco`` bench; ``logic`` bench's corner cases (code 1000 from the model at tt, ss
       and ff); faults ``vco_quiet_ratio`` (period_jitter) and ``vco_tail_units`` (loop_pm).
   * - 36
     - A clean-clone CI pass costs 215 CPU-minutes and fails on a loaded machine, and the drift and line
       benches start their three held runs side by side.
     - blocks every addition
     - Held runs go one after another. The power-up ends at its 416th edge and runs at trtol 3 up to
       CAL_DONE and 1 for the lock, chosen by convergence runs against the tight run (looser settings
       scattered the ff lock by 0.14 %); the calibration runs at trtol 3; at tt one calibration and one
       27 C, 1.8 V held run serve drift, line and model (``silo.run.shared_simulate``); the logic is a
       Verilator build.
     - The clean-clone ``.ci/run`` of dae8846 on an idle 8-core machine: 132 CPU-minutes and 23 minutes
       13 seconds, SIGNOFF PASS on both configurations; that of b36e043, the same circuit and benches,
       91 CPU-minutes and 15 minutes 52 seconds, SIGNOFF PASS, the same figures and timepoints (the run
       of dae8846 took 1.4 to 1.5 times the CPU, from the host's state); that of 3ae838c, which prints
       the held runs' CPU a cycle, 85 CPU-minutes and 14 minutes 56 seconds, SIGNOFF PASS, the same
       figures; that of c2693ec, with the quiet-bias VCO, the sleeping logic, the jitter and logic-power
       rows and three more faults, 116 CPU-minutes and 19 minutes 27 seconds on a machine loaded to about
       8, SIGNOFF PASS. The per-cycle figures are ngspice's analysis time, which is elapsed time. The runs' CPU and wall time, each whole-circuit run's CPU a cycle at each corner and the
       convergence runs are in the README (CPU time).
   * - 37
     - strobe_ota_na reads C_FILT at 17.94 pF against 36 pF drawn, core_null's description says 50 %
       phases while its deck runs PH1 for 64 %, the model sweep draws its plots with a canvas of its own,
       and the benches borrow the deck-running helpers from each other.
     - minor
     - core_null's description corrected, the sweep plots drawn with matplotlib, and the deck-running and
       log-reading helpers moved into ``silo/run.py``. ``silo.post`` reads C_FILT from the simulated
       netlist (``silo.run.filter_farad``), so strobe_ota_na reads -0.70 nA at tt where it read -0.35.
     - ``tests/test_run.py``, ``test_strobe_current_uses_the_netlists_filter``; ``loop`` at tt after the
       move; the power-ups of this revision.
   * - 38
     - The leaf schematics hold no wire and their texts overlap, and no leaf has a symbol.
     - degrades the design document
     - Each sheet is redrawn when its block is next changed. silo_reg_top, silo_reg_bot and silo_vco are
       redrawn with wires and have symbols.
     - The other four sheets are listed as schematics in ``signoff/pending``.
   * - 39
     - README: VMID, power-up timing and drift resolution unstated.
     - minor
     - VMID 0.75 V, its 0.9 V failure, ff's latest POR_N release and drift resolution stated.
     - Development power-ups at ss (VMID 0.9 V) and ff (POR_N 2.8 ms); ``tests/test_datasheet.py``.
