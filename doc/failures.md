# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
simulations.

## Bridge and OTA

- **OTA at a false operating point, fold nodes collapsed.** The first pfet_01v8 cascodes had |Vt| near
  1.1 V with body effect, and the cascode bias diode gave only 0.87 V, so the cascodes were off. Fixed with
  lvt PMOS cascodes and an lvt bias diode.
- **PMOS mirror ratio wrong.** pfet_01v8 current does not scale with W across 0.42, 1 and 2.5 um, so the
  folding sources gave 0.9 to 1.3 nA instead of 2.4 nA and the fold nodes collapsed. Fixed by using one
  width (2.5 um) for the diode and the sources and setting the ratio by stack length (25 against 10).
- **nfet_01v8 at W = 0.42 um, L = 20 um fails at ss** (BSIM4 stops on a negative Pclm, and under signoff
  the operating point fails). Fixed by W = 1 um for the mirror and the cascode bias diode.
- **DC sweeps took 8 minutes under signoff.** With the `hsa` compatibility mode every sweep point ran gmin
  stepping. The offset and null benches now find the balance point by an 18 to 20 step bisection of
  operating points, 17 s a corner.
- **The designed offset did not drop out of the null figure.** The 3-sigma statistic is taken with the
  mean included, so the first null printed -14.5 % and met its limit only by its sign. The bench now
  subtracts the designed offset, a line fitted to the offset bench (31.16 mV + 0.104 mV/K).
- **The res_generic_po share came out near zero, not the planned 6 to 9 %.** n measured 1.19 rather than
  1.15, so the pair's PTAT term (527 ppm/K) already equals res_high_po's linear TC. One res_generic_po
  segment (1.6 % of R_REF) is kept as the specified series pair, and the residual drift is the tc2 bend
  (bridge_tc bench, 0.12 % at every corner).
- **The OTA woke 9 ms after the ramp.** Its folding sources and their diode were series stacks of 10 and
  25 pfet_01v8 at L = 20 um, about 3,500 um2 of gate on VBP charged by 1 nA, so the first SAR trials saw a
  dead OTA (ota_start t_half 9.0, 9.9 and 8.3 ms at tt, ss, ff). The stacks were there because the kit's
  continuous models have no bin beyond L = 20 um (single devices at L = 50 to 150 um fail with "could not
  find a valid modelname"). Fixed with single W = 40, L = 20 um folding sources (their area is kept for the
  null figure), an lvt pull-down on VBP whose gate senses FP, so it acts only while the pair holds FP low,
  and the cascode PMOS bias taken from VCP: 0.64, 0.76 and 0.59 ms. A first cut at W = 20 read 1.487 %
  on null, and a standard-Vt pull-down barely conducted at ss (1.33 ms).
- **ota_start failed before its first step at ss.** The nfet_01v8 W = 0.42, L = 20 um bin at ss has a
  negative Pclm, which BSIM4 treats as fatal in a transient ("timestep too small; initial timepoint").
  The VCN diode is W = 1 um.
- **The mirror and fold stacks put poles near crossover.** 400 um2 of gate on the mirror node XL at 1 nA
  and the fold stacks gave 8.8 to 9.3 deg of transconductance phase lag at 420 Hz (ota_ac). Single
  W = 4, L = 20 um mirror devices give 2.78 to 2.89 deg, at 0.2 mV more offset a side.

## Regulators

- **V_TOP collapsed at 1.5 V (Delta V of 661 mV).** Standard pfet_01v8 needs |VGS| of about 0.94 V at
  6 nA, which leaves no headroom. Fixed with lvt PMOS and an lvt bottom mirror throughout.
- **Loop gain read wrongly from the closed-loop response** (1.76 kHz against a true 271 Hz). The
  feed-forward replica was referenced to VREF, so VREF reached OUT through it. Fixed by making the
  replica follow OUT, and the method was checked against an L/C break.
- **Right-half-plane pole in the top regulator.** The replica's capacitor currents, mirrored 16 times,
  acted as about -80 pF at OUT. Fixed with a 1 pF Miller capacitor and a 70 MOhm nulling resistor, and a
  40 pF output capacitor.
- **Replica loop phase margin of 15 to 56 degrees.** A second pole at the replica node, which sees
  400 MOhm. Fixed with the nulling resistor and a 1.3 nA amplifier tail (69 to 75 degrees).
- **Bottom loop gain of only 0.3 dB.** A resistive shunt that took the whole bridge current loaded OUT.
  Fixed with a wide lvt pair, a 21 nA tail and half of the bridge current taken by a fixed sink, which
  does not follow the bridge (listed as open).
- **Top rail drifted +4.6 mV at ff over temperature.** res_xhigh_po has no TC in ngspice while the
  reference arm has +514 ppm/K. Fixed with a PTAT offset from an 8:1 pair in the replica amplifier.
- **Mismatch pushed the top OTA output to 0.61 of its tail** (V_TOP sigma 21 mV). A single small replica
  source (W/L 1/4). Fixed with 4/16 units.
- **One lumped replica resistor cost 22 deg of replica-loop margin.** Merging the reg_top replica
  (16 segments of 3200 um) and the nulling resistor (14 of 678 um) into single res_xhigh_po instances
  put half of each one's poly capacitance on its end nodes, and the reg bench at tt read 50.5 deg for the
  replica loop and 56.7 deg for pm_top, against 72.7 and 66.3 deg before. Four replica segments and two
  nulling segments give 70.5 and 66.1 deg (pm_top 65.8 to 68.0 deg over the corners), with 6 bodies
  in place of 30.
- **nfet_01v8 at L = 24 um has no model bin** ("could not find a valid modelname"). L = 20 um is used.

- **Held runs lost the rails to a false solution of the kit's res_xhigh_po, not to the regulators.** In
  the 0 C held run at tt, divider nodes D5 and D6 went to -2,785 and +2,863 V in one 13 ns step at
  7.875 ms. The model's body resistance, rbody (1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2)), turns
  negative above about 4.8 kV across a 678 um segment, so once a step lands there the solution stays. The
  divider then drove about 250 uA into V_BOT. The same fault voided two power-up runs with the new
  regulators, in silo_phase's 135 um limiters (SN2 at +17,954 V at 15.62 ms, SN1 at +13,149 V at
  7.676 ms). Before the event both regulator OTAs ran below 12 % of their tails, and forced-rail sweeps
  found one DC solution for each rail at tt, ss and ff, 0 and 70 C. The divider and the phase
  generator's limiters are now res_high_po of the same resistance, a plain resistor in the kit's model.
  The input filters and the regulators keep res_xhigh_po, where no run has shown the fault.
- **The rails took 3.7 ms at tt and 5.8 ms at ss to settle.** The replica amplifier is starved while OUT
  is low, so V_TOP sat near 0.35 V on the 12 nA OTA, and the fixed 21 nA sink held V_BOT back. Fixed with
  a VREF follower on reg_top (8 lvt units, body on source, so it needs an isolated p-well) and a sink
  copied from reg_bot's pair, which doubles its loop gm: 1.34, 1.61 and 1.39 ms for the top rail and 1.18,
  1.38 and 1.12 ms for the bottom rail at tt, ss and ff (rail_start bench). Attempts not taken:
  - a reg_bot follower helped only below 0.05 V (bottom rail 2.28 ms at ss with 4 units, 2.24 with 16)
  - a reg_top follower with its body on VSS lost strength above 0.7 V (2.01 to 2.13 ms)
  - an all-resistive bottom sink gave 0.8 dB of DC loop gain at ff
  - a VREF-gated cascode on the fixed sink put V_BOT at 0.324 V at tt and 0.343 V at ss
  - a bottom tail of 9 units gave 1.53, 1.80 and 1.30 ms for 10.5 nA more
- **A DC operating point is not the locked state.** With the switches static the C_SW arm passes no
  current, so reg_top's feed-forward exceeds its load and the operating point puts V_TOP at 1.77 V. The
  held bench therefore starts from an operating point with both rails held at their targets by `.ic`,
  and the rails then settle within about 40 cycles.

## VCO, phase generator and comparator

- **Mirror ratios five times off.** Scaling mirror devices by width fails in subthreshold: at L = 8 um a
  pfet_01v8 of W = 1 um carries about 16 times more current per W/L than one of W = 8 um. Every mirror
  now uses one unit geometry, and ratios come from instance counts.
- **PMOS leakage at ff, 70 C.** A minimum pfet_01v8 at L = 0.15 um leaks 1.6 nA. Logic PMOS are at
  L of 0.35 um or more and the comparator header at L = 0.5 um.
- **nfet_01v8 at W = 0.42 um, L = 20 um is dropped at ss** ("Pclm is not positive"), and the run carries
  on without it. L = 15 um is used there.
- **Edges and supply current not resolved with the default charge tolerance.** ngspice stepped over the
  edges of few-fF nodes, and trapezoidal integration rang by about 1 uA on the supply current. The VCO
  bench runs with chgtol = 1e-16, abstol = 1e-15 and gear integration.
- **The ring starved on both rails was unusable.** Its period went as C(2 VDD - Vgs_n - Vsg_p)/I, a spread
  of 2.3 to 2.8 times over corners, fastest at ss, and at ss it settled at a stable mid-rail point for
  codes 0111 and 1000. The ring is now starved on its pull-up only, so each node swings from 0 to about
  0.45 V and the period does not follow VDD.
- **The ring did not start at ss** with L = 0.5 um input devices. L = 1 um is used.
- **The restorer missed the low-swing ring.** A plain first stage could not see the 0 to 0.45 V ring
  nodes. Its first stage is a copy of a ring stage with its NMOS at half the ring's current density.
- **A divide-by-two VCO for a 50 % clock was tried and not taken.** The lock follows the duty of the
  phases, and the ring starved on its pull-up gives about 36 %. The attempt ran the ring at twice the
  output frequency and divided it by a static six-NAND edge-triggered flip-flop, for 49.95 to 49.99 %
  duty at tt, ss and ff in the vco bench. Its steps, for the next attempt:
  - A transmission-gate master-slave divider raced at ff, because the clock complement opens the master
    one gate before the true clock closes the slave, and OUT toggled on both edges.
  - The restorer drew 17.7 nA at the doubled frequency, because its first stage rose at 1.1 nA and the
    30 nA second stage conducted through a microsecond-long edge. Limits of about 2.2, 9, 70 nA and 3 uA
    brought silo_vco plus silo_phase to 26.4 nA at tt. With the first-stage limiter at 6 units that stage
    tripped above the ring's 0.3 V swing at ff and stopped, so its nfet ran at half the ring's current
    density with the ring's channel length.
  - At ff the ring nodes swung only 0.3 to 0.5 V, RO rose slowly and the flip-flop toggled more than once
    per ring period. A low-Vt first stage and 18 nA and 140 nA limits on stages 2 and 3 did not cure it.
  - In the power-up bench at tt the same netlist toggled OUT on both edges of RO with glitches of 0.02
    to 0.5 us, and ngspice stopped with "time reversal" errors from the Icarus shim at 2.37 ms.
  - About 8 fF of MIM on each shifter node SB0 to SB3 let a code step bench run its four steps at ff
    without "timestep too small". The landed VCO keeps its bare shifter nodes; its ff power-up run of this
    revision finished without a solver failure.
  The duty repair is listed in signoff/pending.
- **The phase generator without resistors was not taken either.** It was built from two cross-coupled
  NOR gates with a weak always-on pfet (0.42/12 um) beside each output for the gap (8.6 ns at tt, 5.5 ns
  at ff; at the supply end of the NOR stack the gap was only 0.7 ns). With the landed VCO it locked at
  tt (33.267 kHz, 127.5 nA, 9 min 41 s of CPU for 480 cycles against about 11 min), but its cycles
  scattered by 0.134 % rms against 0.106 %, and lock_cycles read 374 against 262, too close to 400.
- **The VCO bench's stop fired at t = 0,** because the divider output is low before the first edge. The
  stop is armed by a flip-flop.
- **Turning the comparator off pulled VCTRL down by about 30 mV.** The header collapsed the preamp's
  tail and drains, and its input device on VCTRL went into strong inversion. The preamp now runs from VDD
  and EN opens switches in its tail and in both drains, so the pair keeps its gate-source voltage while
  off. Gating the tail alone still moved VCTRL by 3.8 mV (W = 30, L = 10) and 2.6 mV (W = 100, L = 3),
  because the kit's model gives the pair 0.4 to 0.7 pF of gate capacitance in weak inversion. With the
  drain switches the step is 0.34 to 0.54 mV at tt, ss and ff on 18 pF (comp bench). After a long time
  off, leakage pulls the floating pair to about 3 mV and a fresh enable kicks VCTRL by +24 to +41 mV. The
  comparator is enabled only under PRECHARGE at power-up, so that step is absorbed.
- **The comparator never decided at ss.** Its standard-Vt PMOS loads put the preamp outputs at 0.31 V
  at 1.5 V and 0 C, below the latch's threshold. The loads are pfet_01v8_lvt.
- **Comparator offset 1.30 mV at 3 sigma.** The mirror loads (five pfet_01v8_lvt at W = 2, L = 20 um a
  side) ran in moderate inversion, and their mismatch reached the input at 0.33 of its own size, 0.36 mV
  at 1 sigma against the pair's 0.27 mV. Offset sources placed on the loads, the pair and the latch of a
  copy of the netlist at tt showed that the latch adds less than 0.01 mV behind the preamp's gain, so more
  gain would not help. A pair of 600 um2 had raised the power-down step to 1.00 mV. Stacks of twenty loads
  a side reach the input at 0.20: 0.90, 0.90 and 0.92 mV at 3 sigma at tt, ss and ff over 20 samples. The
  preamp output sits at 0.565 V at ss, and the slower decision there is 48 ns.
- **A larger comparator pair failed at ff.** Pairs of W = 120 and 130 um (L = 3) with the twenty-stacks
  stopped on "timestep too small" at ff, in the comp bench's first enable after a long time off. W = 100
  runs at every corner.
- **A second divide-by-two VCO, on the kit's flip-flop, was not taken either.** sky130_fd_sc_hd__dfxbp_1
  with Q_N fed back to D, behind the restorer (limits of 30 nA, 150 nA and 3 uA) and a ring with its MOS
  loads cut to W = 0.42, L = 1 um (70.2 kHz at tt, code 1000), toggled OUT on both edges of the restorer
  output, and silo_vco plus silo_phase drew 39 to 57 nA at tt. On an ideal 66.7 kHz pulse at tt the
  flip-flop divides with 0.8 ns edges and toggles on both edges with 2.4 ns edges: a slow clock leaves
  both latches partly open, and the loop through Q_N takes a few hundred picoseconds. The restorer's
  edges were 1.2 to 3.5 ns rising and 9.6 ns falling. A divider on this ring needs a clock edge well under
  1 ns, delay in its D path, or latches clocked by non-overlapping phases.
- **A current-limited Schmitt trigger after the replica stage never tripped.** With both stacks limited to
  about 10 nA, the feedback nfet (a follower from VDD) held the middle node near VDD less its threshold,
  so the input had to come within tens of millivolts of VDD, and the replica stage peaked at 1.6 V.
- **Merged shifter units broke the ff power-up.** silo_vco with its parallel units as single mult = m = N
  instances (99 MOSFETs down to 47) locked at tt (33.281 kHz, 259 cycles) and ss, but cost 1.63 s of CPU an
  output cycle at tt on a loaded machine against 1.48 s, and at ff stopped at 8.0 ms on "timestep too
  small" on COMP_EN, with and without 8 fF of MIM on SB0 to SB3. The landed VCO keeps its separate units.
- **No placement of the phases removes the duty effect.** With C_SW charge-shared onto REF at the start of
  PH2 and REF charged through R_REF, the mean of REF stands below the value that C_SW carries away by
  (I T / 2)(d2^2 / (C_IN + C_SW) - d1^2 / C_IN), where d1 and d2 are the phases' shares of the period. Its
  slope in d2 never vanishes, so no placement of the phases removes the duty effect. The duty bench reads
  -0.177, -0.173 and -0.179 % of frequency per percent of duty at tt, ss and ff, and OUT's duty spans
  33.1 to 36.3 % over the corners (vco bench), about 0.57 % of lock. Three attempts at a 50 % clock have
  failed (the six-NAND divider, the kit flip-flop, the Schmitt restorer). The next one is a toggle
  flip-flop built from two latches clocked by silo_phase's own non-overlapping phases, which cannot race,
  with the bridge clocked at half the output frequency and C_SW doubled. Open: listed in signoff/pending.
- **Loop phase margin 57.5 deg at ss.** The loop bench put the bridge's REF and input-filter poles only two
  to three times above the 310 Hz crossover at ss, for 30 deg of lag (22 at tt, 15 at ff). C_IN cut from 10
  to 6.6 pF gave 60.7 deg, and with 2 pF filter capacitors 65.0 deg, but the larger REF ripple raised the
  duty effect: a held run at tt locked at 33.735 kHz against 33.30 kHz before, next to the 33.751 kHz
  limit. C_IN is back at 10 pF, and filters of 20 MOhm and 2 pF give 65.1, 72.0 and 77.6 deg at ss, tt
  and ff with crossovers of 322, 281 and 237 Hz.

## Layout of the core

- **The core's GDS lost the resistor implants.** A second `gds write` in one Magic session dropped RPM and
  URPM from resistor cells that an earlier write had already emitted. Every poly resistor in silo_core
  then extracted as res_generic_po, and KLayout reported 57 rpm.1a errors. Each GDS is now written by a
  fresh Magic.
- **Extracted MIM capacitors came out 4.5 % high.** Magic counts metal4 over the MIM plate as metal4 over
  metal3: 36 fF on a 20 x 20 um unit, 89 fF on C_SW, which would have cut the lock by about 6 %. Drawing the
  top contact over a tenth of each plate (`ccov 10`) leaves 6 fF.
- **Neighbouring metal4 bars coupled SW to INP (10.6 fF) and REF (9.8 fF).** The bars ran 1.2 um apart to
  the spines. At 4 um pitch, with C_SW next to its spine and the array tops in line, SW carries 31 fF
  instead of 53 fF.
- **Full-height spines cost supply current.** Phase-line spines carried 16 to 19 fF each, about 4 nA at
  32 kHz, so idd went from 130.5 to 134.9 nA. Each spine now ends at its last track.
- **Tcl integer division put pins in the wrong place.** `$l / 2` with L = 1 placed source and drain drops
  0.5 um off and gave 12 met1.2 errors. Dividing by 2.0 fixed it.
- **Finger length does not map linearly onto extracted length.** The generator snaps the finger length:
  100.3158 um read 5022.3 um, but 100.31 um reads 5017.7 um.
- **C_FILT of 36 pF as 4 x 4 units of 33.49 um did not join.** LVS found its four columns as separate
  capacitors. Units above 30 um are beyond what the arrays here were drawn with, and 5 x 5 units of
  26.79 um join and pass.

## Start-up logic flow and noise estimate

- **The noise deck lost its figures between analyses.** Values made with `let` belong to the current
  plot, so after the next `op` or `ac` the lock resistance and arm current were gone ("RHS invalid",
  "Cannot alter parameters"). They are now kept as `set` variables, and the deck uses `setplot previous`
  because `setplot noise1` failed once other analyses had run.
- **The filter resistors made no noise.** Only the heads of res_xhigh_po appear among the noise sources,
  because its body is behavioural. Each now gets an ideal resistor of its measured value (19.997 MOhm at
  tt), cancelled by a controlled source. The bench fails if ngspice ever gives the body noise of its own,
  to avoid counting it twice.
- **Per-corner slack was not in the stock reports.** `report_worst_slack -corner` stops with STA-0562 in
  this OpenROAD, which uses `-scenes`. The hook uses `report_checks -scenes C -format slack_only`.
- **Case analysis did not close the clock gate in the power report.** With `set_case_analysis` on the
  gate's GATE pin, on GCLK or on the CAL_DONE register's output, both `sta` and `openroad` crashed with
  signal 11 in Power::findActivity. With every register's output also held static, which avoids the
  crash, report_power still gave GATE a duty of 0.5 and the gated clock half the input's rate (26.7 nW),
  so it ignores the case value. The power analysis does honour a pin's own activity, so
  `flow/clock_power.tcl` now holds the CAL_DONE register's output static, low for the ungated figure and
  high for the calibrated one, and OpenSTA carries it through the gate's latch to the gated clock and
  every register.
- **The clock port's activity was never applied.** OpenSTA refuses `set_power_activity` on a clock port
  (Warning 310), so the 48.7 nW of the ungated logic always came from the clock's period alone. The line
  is gone, and the figure is unchanged on the netlist without the gate.
- **The clock gate alone took most of the calibrated power.** The tt Liberty gives
  sky130_fd_sc_hd__dlclkp_1 6.3 fJ for each rising and 20.0 fJ for each falling edge on CLK, which is
  0.87 nW at 32.768 kHz whatever GATE holds. With 0.64 nW of leakage the calibrated logic drew 1.51 nW
  against the 1 nW row, and the ungated logic 51.85 nW (flow bench, development run on branch logic,
  routed netlist with its SPEF). Three attempts, all at tt on the routed netlist of the flow bench:
  - dlclkp_1 in front of every register: 1.51 nW (the gate 0.88 nW, leakage 0.64 nW).
  - The kit's other clock gates in dlclkp_1's place (OpenSTA on the same routed netlist with the cell
    swapped, not rerouted): the gate alone takes 0.882 nW as dlclkp_2, 0.923 nW as dlclkp_4 and 0.925 nW
    as sdlclkp_1, against 0.880 nW for dlclkp_1.
  - The flow rerun without its 0.1 ns hold margin, to drop the hold buffers' leakage: the same 1.51 nW,
    0 violations and 0.120 ns of hold slack, so the margin is kept.
  The 25 flip-flops alone leak 0.29 nW (dfrtp_1 0.25, dfstp_1 0.04), so no kit clock gate that sees the
  running clock lets the logic reach 1 nW.
- **An AND ahead of the gate added a clock edge at the wake.** sky130_fd_sc_hd__and2_0 with !CAL_DONE on
  its other input takes 0.5 fJ a cycle on its clock input. CAL_DONE rises just after a rising edge, so the
  AND only shortened that high phase, but when POR_N cleared CAL_DONE inside a high phase the AND's
  output rose at once: the logic bench counted 4 gated edges for 3 input edges under POR_N (development
  run, Icarus).
- **An OR ahead of the gate holds its clock pin high: 0.649 nW.** sky130_fd_sc_hd__or2_0 with CAL_DONE
  and POR_N on its other input (about 0.1 fJ a cycle on its clock input) stays high from the edge that
  sets CAL_DONE and, on a wake, falls with the clock, so it adds no edge. POR_N is in its input because in
  Icarus CAL_DONE starts unknown and POR_N's initial low is no event: with CAL_DONE alone the OR passed no
  clean edge and the early-release case never left reset. OpenSTA carries the clock through the OR
  whatever its other input holds (3.19 nW: the gate's latch and the switching of the OR's output),
  and its activity propagation gave the AND of CAL_DONE and POR_N, both at duty 1, a duty of 0, so
  `flow/clock_power.tcl` finds the OR's output by constant propagation (the case set and removed before
  the power report) and imposes that value. The flow bench then gives 0.649 nW calibrated (0.643 nW of
  leakage, 0.006 nW on the OR's input) and 52.24 nW ungated, with 0 violations, 2996.0 ns of setup slack
  (the OR's clock-gating check) and 0.087 ns of hold slack (development run on branch logic). With the OR
  in front the kit's gate no longer closes: its latch keeps the enable it took before the last edge. The
  planted fault tests/faults/logic_clock_stop.patch (the OR's input tied low) gave 1.80 nW.
- **The flow bench could not read the slack report once the OR was in.** OpenSTA infers clock-gating
  checks on the OR and reports them as the path group "gated clock", whose name holds a space, so
  `silo.flow` stopped with "not a slack" (development run on branch logic). It now takes a line's last
  field as the slack and the rest as the group (test case `tests/cases/flow_corner_slack_gated.rpt`);
  the gating check's slack counts towards the worst setup and hold slack like any other group. The same
  run's power script also left POR_N at OpenSTA's default duty of 0.5; it now holds POR_N released.

## Real-number model and logic bench

- **The model locked 0.32 % above the transistors with ideal bridge rails.** The first bridge runs clocked
  silo_phase and silo_bridge between ideal 1.1 and 0.3 V sources. The model gave 33.382 and 26.983 kHz at
  tt and ss, against 33.275 and 26.918 kHz from held runs (0.32 and 0.24 %). C_SW dumps its charge on the
  regulators' output capacitors and samples the resulting sawtooth, so the lock follows where the sampling
  falls: the duty slope read -0.185 % per percent with ideal rails against -0.165 with the regulators. The
  bridge runs now use both regulators (0.009 % at tt and 0.055 % at ss on that netlist).
- **The whole-circuit tolerances move the VCO.** At ff, code 1000, VCTRL 0.737 V, the VCO at the default
  tolerances runs 1.1 % faster, with 0.6 % less OUT duty, than at chgtol = 1e-16, which moves the lock by
  about 0.1 %. The model's VCO runs use the held runs' settings, so that like is compared with like.
- **The calibration bench read the code before its last bit fell.** It stopped about 1 ns after CAL_DONE
  rose, before C0 and COMP_CLK, which the logic changes on the same edge, had started to fall, so it
  reported code 1001 where the logic chose 1000. Every held bench then held 1001, which at ff starts
  9.6 % from the lock instead of 4.6 %, and the mismatch calibrations reported 1001. The bench now runs
  2 us past CAL_DONE.
- **REF biases the first trial of the search.** REF still carries code 0000's frequency when the first
  window opens, which in the model keeps bit 3 for any lock up to about 4.2 % below code 1000 at VMID. At
  ff the lock lies 3.5 % below code 1000, so the search keeps 1000 although 0111 would be nearer VMID.
  The logic bench's every-code sweep places code 0111's lock 0.5 % above that code for this reason.

## Whole circuit and benches

- **Two clock edges counted for one.** An adc_bridge with separate low and high thresholds passes
  0, X, 1 on a slow edge, and Icarus takes both steps as rising edges, so the start-up logic ran its
  counts at about 1.4 times the clock. Every bridge into the logic now has one threshold at VDD/2.
- **A power-up run took over 16 CPU minutes and was still near the start.** With a print step of 0.1 us or
  1 us the first 4 us of the supply ramp, with VDD under 70 mV, took 2,300 steps and 80,000 Newton
  iterations (about 4 minutes). With a print step of 1 to 50 ns the same stretch takes 45 steps. The
  whole-circuit benches use 10 ns.
- **reltol = 1e-4 made the whole circuit seven times slower.** 2 ms of the power-up took 323 s and 96,000
  iterations at reltol = 1e-4 against 49 s and 9,900 iterations at the default 1e-3. The benches run at
  the default.
- **The rails take about 3 ms to reach their targets.** An earlier note here said that V_TOP starts near
  VDD; that was wrong. In a held run of this revision at tt (schematic, released from VMID at 1.2 ms),
  V_TOP was 0.30 V at 0.5 ms, 0.36 V at 1.5 ms and 1.10 V at 3 ms, and V_BOT reached 0.30 V at about
  3.5 ms, because the regulator OTAs slew their 40 pF and 100 pF output capacitors with a few nA. The
  VCO's bias decoupling (200 fF MIM on three bias nodes) also held the ring near 11 kHz for the first
  2 ms and is now 50 fF. The start-up logic waits 96 cycles after POR_N, at the slowest code, before its
  first trial, about 5 ms at tt. Open: listed in signoff/pending.
- **The drift and line benches could not run.** Their command bench listed only silo_bridge in its
  cell key, so $SIGNOFF_NETLIST held no other block and ngspice stopped on "unknown subckt" for
  silo_reg_top. The benches now list every cell of silo_top and the kit buffer.
- **Held runs were released while the rails were still ramping.** The held bench released VCTRL at
  1.2 ms, but the rails reach their targets only at about 3.5 ms at tt, so a held run's step response
  mixed the loop with the rails' own start-up. The release is now at 4 ms, and the run ends on the 256th
  output edge so that about 125 cycles follow it.
- **Held runs lose the rails after a few milliseconds of lock.** The first held runs of this revision
  kept COMP_EN low from power-up. At tt the 27 C and 1.5 V runs locked near 33.3 kHz after the release at
  4 ms, and then V_TOP rose to VDD over about 2 ms, V_BOT fell to about 0.25 V and the loop settled near
  40.9 and 38.7 kHz; the 0 C run held to its end. The 27 C deck held 33.28 kHz to its end (8.6 ms) both
  with COMP_EN high from 0.2 to 3 ms and with the first landing's reg_top (replica in 16 segments rather
  than 4). The held bench now enables the comparator until its release, as the logic does. In its next
  run at tt the 0 C held run locked at 33.29 kHz and then, at about 7.9 ms, V_TOP and V_BOT read -0.92 V
  and 3.78 V, outside the supply, which points to a false solution of the simulator (the kit's
  res_xhigh_po body can give one) rather than a state of the circuit, while the 1.5 V held run stayed
  locked (33.320 kHz, Delta V 796.7 mV). The power-up runs, which hold lock for about 8 ms after
  CAL_DONE, never showed it. Open: listed in signoff/pending.
- **Calibration runs at ss and ff, 1.8 V, 27 C stopped on "timestep too small".** The drift bench
  calibrates every corner at 1.8 V and 27 C, a crossing that the power-up bench does not run. At ss the
  step failed on the body node of a silo_phase nfet at 8.1 ms, and at ff on the shifter node SB3 at
  7.2 ms, the case that the shifter-node capacitors of the divide-by-two VCO attempt mended. Mended: with
  8 fF of MIM on each shifter node the ff calibration at 1.8 V and 27 C finished (code 1101, drift bench at
  ff), and the ss calibration finished on the netlist before them (code 1001, drift bench at ss).

- **Drift and line had no figure: six attempts.** Each is a held-code bench run of
  `signoff sim signoff/silo.toml drift|line --corner C`.
  1. Held runs of 256 edges from the supply ramp, released at 4 ms (an earlier revision): the rails left
     the supply range in the 0 C run at tt (the res_xhigh_po fault above), and the ss and ff calibrations
     stopped on "timestep too small".
  2. Held runs of 150 cycles from an operating point with the rails held at their targets, released at
     the 32nd edge: at tt the 0 and 27 C runs settled (33.282 and 33.302 kHz, Delta V 798.3 and
     798.7 mV) but the 70 C run did not, because the VCO at VMID runs at 40.9 kHz there against a lock
     near 33.4 kHz, and the loop needs about 6 time constants of 20 cycles to come within 0.05 %. Its last
     20 cycles differed from the 20 before them by 0.310 %. The 1.95 V line run also wandered by about
     0.2 % in 10-cycle means after lock.
  3. Released at the 16th edge, with the res_high_po divider and limiters and the shifter capacitors: the
     line bench settled at every supply on the netlist before the shifter capacitors (0.434 %/V), but with
     them its 1.8 V run differed by 0.117 %, the tt drift bench's 0 C run by 0.119 % and the ff drift
     bench's 27 C run by 0.135 %.
  4. The settling test compared the means of the last two 20-cycle windows. With single cycles
     scattered by 0.2 % rms that difference itself scatters by about 0.06 %, so the 0.1 % bound voided
     settled runs at random: one held run at tt, 0 C read 0.006 % and a run of the same condition with
     a different deck text read 0.119 %. The test is now a least-squares line through the last 60
     cycles, read as the change over 20 cycles against the same 0.1 % bound, with about a third of the
     noise. Line then gave 0.376 %/V at tt, but the 70 C drift runs still moved by 0.47 % (tt) and 0.79 %
     (ff) over 20 cycles: released from VMID 21 to 23 % fast, the loop closes with a time constant of
     about 28 cycles.
  5. A 70 C run that had not settled was continued for 150 more cycles from its last VCTRL by `.ic`,
     without precharge. REF then restarted at V_TOP from the operating point and kicked VCTRL by 57 mV
     (+14 % of frequency), so the continued run was no closer (0.39 and 0.53 %). Starting REF and both
     OTA inputs by `.ic` as well removed the kick. The continued runs then settled at ss, and showed why
     ss had not: at 70 C VCTRL ran down to 0.48 V with the OTA input 14 mV from its balance and the
     frequency stuck at 28.2 kHz, 5.07 % above the 27 C lock. The steering pair was fully off and the
     ring ran on its fixed share alone, two thirds of its VMID current, which at ss and 70 C is still too
     fast.
  6. The VCO's tuning range was widened: the pair's tail is now four units of 0.5 nA and the fixed share
     one, so the ring runs from a third to five thirds of its VMID current at the same VMID current. That
     doubles the VCO's relative gain, and C_FILT was doubled to 36 pF to keep the loop's crossover (293,
     331 and 242 Hz, 71.2, 64.4 and 77.3 deg at tt, ss and ff, loop bench on the schematic). The ss
     drift bench then settled at every temperature within 150 cycles and gave 0.123 % (26.869, 26.836 and
     26.831 kHz at 0, 27 and 70 C). Attempts 4 to 6 held code 1001, which the calibration bench read one
     step off (below, under the real-number model); the figures of the README come from runs that hold
     the code the logic chose.
- **Icarus time-reversal errors void some runs.** The ff power-up of the netlist without the shifter
  capacitors stopped at 4.68 ms, two of three mismatch calibrations at tt and at ff stopped the same way,
  the ss calibration of the drift bench at 7.85 ms and the power-up at the ff, 1.5 V crossing at 5.75 ms.
  d_cosim runs Icarus forward once ngspice has accepted a step. When the logic answers an input more than
  its `delay` (1 ns by default) before the end of that step, d_cosim cuts the step back to the answer,
  and when ngspice then retries below the logic's own time, Icarus refuses to go back. Two settings were
  tried on calibration runs at 1.8 V and 27 C:
  1. `delay=20n`: the ss calibration finished on code 1001 without an error, but the tt one then stopped
     at 6.59 ms.
  2. `delay=1u`: tt, ss and ff finished without an error, but chose codes 0111, 0011 and 1101 against
     1001, 1001 and 1101 with 1 ns. The cause of the changed decisions was not found, so the setting was
     not taken.
  The benches kept the default until the logic moved to a Verilator build (under Divider film and the
  coupling to the logic), which has no time of its own to go back in.
- **Power-up cycles scattered by 0.17 % rms.** On the drawn core a tt power-up at the default charge and
  current tolerances settled at cycle 240, but two late cycles fell 0.511 and 0.505 % below the mean, so
  the lock test read it as unlocked. A run of the schematic at chgtol = 1e-16 and abstol = 1e-15 gave
  33.276 kHz against 33.254 kHz at the defaults (0.07 % apart), 0.050 % of scatter against 0.168 %,
  lock_cycles 240 against 392 and 129.46 against 130.53 nA, for 1,512 s of CPU against 788 s. The
  power-up bench now runs at those tolerances. The held benches keep the defaults, because their figure
  is a 20-cycle mean whose error from the scatter is about 0.04 %.
- **Looser tolerances on the power-up moved its locked frequency.** On the extracted core at tt,
  chgtol = 1e-15 and abstol = 1e-14 cut the CPU time of a 480-cycle power-up from 2,060 to 1,323 s, but
  single cycles scattered by 0.10 % against 0.014 %, and the mean of the last 20 cycles read 32.522 kHz
  at the 416th edge and 32.473 kHz at the 480th, 0.15 % apart, against 0.003 % at 1e-16 and 1e-15. A run
  at chgtol = 1e-16 and abstol = 1e-14 had reached only 8.0 ms after 598 s of CPU, slower than the
  tight run, and was stopped. The bench keeps 1e-16 and 1e-15.
- **A looser trtol scattered the ff power-up's locked cycles.** The logic's XSPICE devices make ngspice
  force trtol to 1; `set xtrtol` raises it again. Power-ups of the extracted core with the Verilator logic,
  ended at the 416th edge (`signoff sim signoff/silo.toml tran --corner C`, development copies), against
  the tight run at trtol 1 to the 480th edge:

  | trtol | tt: kHz, scatter, lock_cycles | ss | ff | CPU tt / ss / ff |
  |---|---|---|---|---|
  | 1, 480 edges | 32.643, 0.049 %, 239 | 26.180, 0.085 %, 266 | 42.237, 0.007 %, 258 | 1,572 / 1,410 / 1,529 s |
  | 2, 416 edges | 32.636, 0.001 %, 240 | 26.195, 0.024 %, 253 | 42.248, 0.136 %, 253 | 1,037 / 969 / 1,006 s |
  | 3, 416 edges | 32.633, 0.051 %, 239 | 26.192, 0.050 %, 262 | 42.221, 0.137 %, 253 | 1,026 / 933 / 1,017 s |

  The locked frequencies agree within 0.06 %, but at ff single locked cycles lay up to 0.45 % (trtol 2)
  and 0.42 % (trtol 3) off the last 20 cycles' mean, against 0.03 % at trtol 1, close to the 0.5 % window
  that lock_cycles and locked judge. A looser trtol would loosen what the lock test sees, so the bench
  keeps trtol 1 wherever the lock test reads, and ends at the 416th edge. The calibration bench, whose
  only figure is the chosen code, runs at trtol 3 (codes 8, 8 and 12 at tt, ss and ff at 1.8 V and
  27 C, as at trtol 1, in 190, 179 and 176 s against about 340 s at tt), and so does the power-up up to
  CAL_DONE, with trtol set back to 1 for the lock (stop at CAL_DONE, `option trtol=1`, resume). On the
  equal-pair revision that gave 32.583, 26.158 and 42.170 kHz, lock_cycles 240, 264 and 259 and 0.056,
  0.066 and 0.010 % of scatter at tt, ss and ff, for 1,146, 1,012 and 1,098 s of CPU, of which 498,
  446 and 474 s up to CAL_DONE (`signoff sim` of a development copy; the tight runs above are of the
  4:5-pair revision). The crossing power-ups at trtol 1 throughout took 1,070 to 1,222 s.
- **A looser trtol moved the held runs.** The drift bench at tt with trtol 3 in its held runs gave 32.658,
  32.666 and 32.628 kHz at 0, 27 and 70 C (drift 0.115 %, trends up to 0.085 %) against 32.621, 32.619
  and 32.618 kHz (0.005 %, trends up to 0.044 %) at trtol 1, for 586 s of CPU against about 1,090 s. The
  held runs keep trtol 1.
- **The bench's edge counter does not cost timepoints.** The power-up's first 3 ms at tt took 20,772
  accepted and 8,136 rejected timepoints with the counter and 20,790 and 8,145 without it (78.4 and
  79.5 s), so the digital events of the bench are not what makes the steps short. About two thirds of
  the accepted points of a locked cycle lie within 200 ns after an output edge, where the ring, the phase
  generator, the bridge switches and the kit buffers switch.

- **The comparator bench stopped at ff with one 36 pF MIM on VCTRL.** With C_FILT doubled, its load as a
  single W = L = 133.95 um device stopped the ff run on "timestep too small" at 5.5 us on the clock node.
  The cause was not found. The load is now two W = L = 94.72 um devices in parallel, closer to the drawn
  array, and tt, ss and ff pass (0.22, 0.06 and 0.15 mV).
- **Benches that read instances by name broke on the extracted core.** The loop, model and noise benches
  looked for the schematic's XCSW, XCIN and XRF* lines, which the extracted netlist renames and splits
  into drawn units. They now take every MIM on the SW or REF net and every res_xhigh_po of silo_bridge.
  The noise bench also groups noise sources by schematic instance names, so it runs on the schematics
  (`--schematic`).
- **A CI pass cost 215 and then 183 CPU-minutes, against 150.** The drift and line benches started their
  three held runs side by side (16 simulations on 8 cores at times), every held bench calibrated through
  the logic at trtol 1, and the power-up ran to its 480th edge at trtol 1 through the Icarus shim. Now the
  held runs go one after another, the calibration runs at trtol 3, one calibration and one 27 C, 1.8 V
  held run at tt serve drift, line and model, the power-up ends at its 416th edge with trtol 3 up to
  CAL_DONE, and the logic is a Verilator build. The clean-clone `.ci/run` of dae8846 took 132
  CPU-minutes and 23 minutes 13 seconds on an idle 8-core machine, and that of b36e043, with the same
  circuit, benches, timepoints and figures, 91 CPU-minutes and 15 minutes 52 seconds: the CPU a timepoint
  costs moved by 1.4 to 1.5 times with the host's state, so the margin to 150 is judged by the slower run.
- **The datasheet named a clean tree dirty.** `make datasheet` wrote its curves into `doc/` before it
  read the tree's revision, so a datasheet made on a clean checkout named its revision "-dirty". It now
  reads the revision first (`silo/datasheet.py`); the committed datasheet, from the CI run of dae8846,
  names dae8846.
- **ngspice's analysis time is elapsed time, not CPU.** A crossing power-up held stopped for about
  2,100 s outside CI reported 2,954 s of "Total analysis time" against 838 and 892 s for its neighbours,
  and a small deck stopped for 8 s reported 15.9 s against 7.9 s of user and system time. The benches
  had printed it as CPU (`silo.run.cpu_seconds`, the README's CPU tables). The figures keep their names,
  and the README and the helper's docstring now say what they are; the CI passes' CPU-minutes come from
  `/usr/bin/time -v`.
- **The datasheet's power-up curve lost its shape.** With the quiet-bias VCO the ring runs up to 1.23 MHz
  during the first 0.3 ms, while its bias settles, so the curve's scale reached
  1,200 kHz and the lock was a flat line (`make datasheet` on the CI run of c2693ec). The plot now stops
  at twice the lock and says how many early cycles are off the scale.
- **VMID at 0.9 V defeats the search at ss.** The OTA's precharge switch (nfet_01v8, 0.42/1, gate at
  VDD) has about 0.6 V of gate drive at 1.5 V with VMID at 0.9 V and cannot sink the OTA's output
  current, so a power-up at ss, 1.5 V, 0 C had VCTRL 54 to 133 mV above VMID at every strobe, kept every
  bit and ended on 1111; it still locked at cycle 319 (development run on ab4de3b, extracted core). The
  circuit is unchanged, and the README names VMID at 0.75 V, where the same corner picks 1000.
- **The latest POR_N release, worked out from code 0000's frequency, was late.** 60 cycles of ff margin
  at 22.53 kHz gave 2.8 ms, but a power-up at ff with POR_N released at 2.8 ms locked at cycle 405,
  because the ring ran at 48.6 kHz from 0.15 to 0.5 ms (development run on ab4de3b, extracted core). The
  README gives about 2.6 ms, from that run's output edges and its 269 cycles from release to lock.

## Power-up bench attempts

Each attempt below is a run of `benches/tran.sp` on the schematics. The fifth is the first that locks.

1. reltol = 1e-4 and a 0.1 us print step: after 16 CPU-minutes the run was still inside the first
   millisecond. Cause: the near-zero supply at the start of the ramp and the tight reltol (entries above).
2. 10 ns print step, chgtol = 1e-15, abstol = 1e-14, gear: tt ran 22 minutes and stopped at 5.9 ms with
   "timestep too small" on the supply source's branch, during the search. It showed the search stepping
   the code 8, 4, 2 with the VCO at 32.3, 25.5 and 22 kHz, flat through each window, so VCTRL did not move
   while the rails were still settling (entries above). A 1 nF supply decoupling capacitor was added to the bench.
3. Default tolerances with gear, VCO bias decoupling cut to 50 fF, 96 settle cycles after POR_N: tt and ss
   ran past the bench's 30-minute limit (about 4.3 s of CPU an output cycle, 480 cycles), and ff stopped at
   4.7 ms with "timestep too small" on the shifter node SB2 as the code changed. The likely cause is a
   code switch (nfet_01v8 0.42/1) whose gate steps in about 100 ps and injects charge into a shifter node
   that has almost no capacitance. Open: listed in signoff/pending.
4. As attempt 3 at tt, with trapezoidal integration and a 100-minute limit (a development copy of the
   bench): the run reached its 480th edge after 54 minutes, but ngspice reported ten "time reversal"
   errors from the Icarus shim (the first at 7.43 ms, when a rejected step went back past a logic event),
   so the run is void. Read as an indication only, its output shows the search finishing at edge 209
   with code 0011, the frequency creeping from 29.4 to 30.0 kHz over the last 200 cycles with cycles
   scattered by about 1 %, so not locked by the row's definition, and 125 nA of supply current over the
   last 20 cycles. An earlier version of this note read that as the bridge balancing near 30 kHz. It was
   not: code 0011 tops out near 30.5 kHz at tt, so the creep was VCTRL pinned at the top of that code's
   range, after the first two trials had been decided on a dead OTA (its bias woke at about 9 ms).
5. This revision (the OTA, comparator and regulator repairs, the VCO and phase generator of the first
   landing): tt locks at 33.270 kHz on code 1000 with lock_cycles 262 and 127.1 nA, ss at 26.871 kHz
   (260 cycles, 108.7 nA) and ff at 42.820 kHz (355 cycles, 164.0 nA), with 1.39 to 1.48 s of CPU an
   output cycle (`signoff sim signoff/silo.toml tran --corner C`).

## Regulators without res_xhigh_po feed-forward (review findings 30, 31, 38)

The replica of reg_top (8:1 PTAT amplifier, 4 x 12,800 um of res_xhigh_po, a 16x source) and reg_bot's
res_xhigh_po bleeder were tuned to a resistor that has no temperature coefficient in the simulator.
Moving the replica to res_high_po as drawn would take about 378 mm of resistor. Both regulators now
use a 1:B output mirror and no resistor at all: the pair balances when the bridge draws (B - 1) T/2, the
output branch is the bridge current itself, and a change dI of the bridge current moves each side of the
pair by only dI/(B + 1). reg_top: 6 nA tail, 4:5 lvt pair, 1:14 lvt PMOS mirror at L = 16, 40 pF (the
pair is equal now, see the last entry of this section). reg_bot: 7 nA PMOS tail, 4:5 lvt pair with wells
on VDD, 1:13 lvt NMOS mirror at L = 8, 100 pF. The regulators draw 16.4 nA beside the bridge (reg bench,
tt), against 40.8 nA with the replica. Design notes and failures on the way:

- **The regulator benches carried a retired bridge** (a res_xhigh_po divider and a 6-segment R_REF).
  They now instantiate silo_bridge itself with its switches held open and a res_high_po arm of
  1/(f C_SW) = 15.26 MOhm (L = 15,340 um) from REF to V_BOT, as benches/loop_ac.sp does, so signoff
  simulates the extracted bridge. On the real bridge the old regulators' Delta V already moved 5.9 mV
  over 0 to 70 C at tt (reg_dv), outside the +-5 mV row.
- **First 1:16 cut: Delta V moved 6.8, 7.1 and 11.7 mV over temperature** (tt, ss, ff). Two causes. The
  mirror's diode sits at |VDS| = 0.3 V and its output at 0.7 V, so at L = 4 the ratio read 16.9 rather than
  16 and the pair did not balance (8 and 12 % shares at tt). And at ff 70 C reg_bot's pair (lvt,
  W/L = 8, body on source) needed only 38 mV of VSG, so its tail sat at 0.34 V against drains at 0.28
  and 0.30 V: both pair devices in triode, 9.7 dB of loop gain. Fixed with B retuned (14 and 13), mirrors
  at L = 16 (top) and 8 (bottom), and reg_bot's pair wells on VDD, which lifts the tail about 0.1 V above
  the drains at ff 70 C (18.7 dB there).
- **The bridge current itself moves the rails.** The bridge is res_high_po and res_generic_po now, so its
  current falls 2.6 % from 0 to 70 C; each rail then moves by about 2 n UT dI/(I_bridge + T), V_TOP up
  and V_BOT down, and Delta V still moved 4.2, 4.8 and 3.7 mV (tt, ss, ff). A 4:5 pair (the OUT side
  larger) puts each rail n UT ln(5/4), 7 mV, inside its reference, a PTAT shift against that movement:
  2.9, 3.8 and 2.2 mV. The cost: Delta V at 27 C is 780 mV rather than 798 mV (the lock is calibrated,
  and the held drift runs lock at 32.63 kHz at tt), and the supply deviation rose from 4.7 to 5.2 mV.
- **The supply moves Delta V by 5.1 to 5.3 mV over 1.5 to 1.95 V (row +-6 mV, the replica had 3.3).**
  reg_bot's tail grows 7 % from 1.5 to 1.95 V: MN (nfet_01v8, L = 8) gives 4.5 % more into the PMOS diode as
  its drain follows VDD, and the MT/MPB ratio 2.2 %. Since the 1:B pair balances at (B - 1) T/2, a change of
  T moves V_BOT like a change of the bridge current. L = 16 for MN, MPB and MT changed it by a tenth
  of a millivolt; a cascode on MN would need a bias this cell has no port for. Left open.
- **A tenth of reg_top's load capacitor is no longer caught.** With the 1:B mirror the mirror pole (15
  gates on a 3 nA diode) is far above crossover, so 40 pF gives 87.1, 87.3 and 87.7 deg at tt, ss and
  ff, and 4 pF still about 58 deg. The capacitor stays 40 pF, and the planted fault is now the capacitor
  wired to the mirror's diode node MD instead of OUT, whose run finds no unity-gain crossing at tt and
  ss, so pm_top fails there (`signoff sim signoff/silo.toml reg --corner C` on the patched copy).
- **reg_top's capacitor was 80 pF for a while.** Written as a 100 x 100 um unit with MF=4, which the
  symbol passes on as m=4, it was four 20 pF units, not 40 pF (pm_top 90.9 deg, rails settled in up to
  2.3 ms). Both load capacitors are now single devices of the drawn area (141.42 um square for 40 pF,
  223.61 um square for 100 pF), as the project's other schematic capacitors are, and no kit subcircuit
  of the regulators carries m.
- **The start-up follower went.** The 1:B mirror sources up to B T, about 84 nA, while OUT is low, so
  the rails settle in 1.28, 1.48 and 1.12 ms (top) and 1.52, 1.78 and 1.32 ms (bottom) at tt, ss and ff
  without it (rail_start, 40 pF on reg_top), inside the logic's 96 settling cycles at code 0000, and the
  isolated p-well it needed is gone too.
- **The drift stretch missed at ff with reg_top's 4:5 pair, attempt 2 of the stretch.** With reg_top's
  4:5 pair and 40 pF, CI of 242c1f8 gave 0.005, 0.261 and 0.314 % at tt, ss and ff against the 0.3 %
  stretch: the pair's PTAT shift of V_TOP, added to reg_bot's, over-corrects the fall of the bridge
  current at ff. reg_top's pair is now equal (W/L = 8/4, one unit each), as the earlier variant with
  10 pF had shown (0.144, 0.186 and 0.209 %). With 40 pF: held drift 0.052, 0.237 and 0.298 % at tt,
  ss and ff (`signoff sim signoff/silo.toml drift --corner C`, development copies; ff calibrates to code
  1011, and its 0 and 70 C runs were continued), pm_top 86.7, 86.8 and 87.2 deg, Delta V span 3.4, 4.3
  and 2.7 mV over 0 to 70 C and 4.6, 4.7 and 4.5 mV over 1.5 to 1.95 V (reg and reg_dv at tt, ss, ff).
  The load-cap fault still leaves pm_top unmeasured at tt and ss (reg bench on a patched copy). The
  stretch is met at ff by 0.002 %, so it is a met figure with no margin. The clean-clone CI run of
  dae8846 gave the same three figures.

## Divider film and the coupling to the logic

- **A res_xhigh_po divider, attempt 1 of 3.** The divider is res_high_po (8 segments of 5018 um) since
  the xhigh body's false solution in held runs (under Regulators), which costs about 34,000 um2 of the
  bridge against about 5,000 um2 for res_xhigh_po. In a copy of the extracted netlist (under build/, not
  committed) the eight divider segments were replaced by res_xhigh_po_0p35 of 677 um (4.993 MOhm each at
  tt), and benches/held.sp ran at tt, 1.8 V, 27 C on code 8 with the previous regulators. It ran its 150
  cycles without a false solution: 32,472.2 Hz over the last 20 cycles, 0.037 % of trend and Delta V
  799.97 mV (231 s of CPU), against 32,487.7 Hz, 0.017 % and 800.02 mV as drawn (199 s). One clean run
  does not show that the fault is gone, because the earlier faults came 7.7 to 15.6 ms into a run and
  this one ended at 4.6 ms. The divider also carries DC current, on a film whose temperature
  coefficient the simulated models drop. Open, listed as divider-film in signoff/pending.
- **The logic as a Verilator build in d_cosim.** A Verilator build without
  timing has no time of its own, so a step that ngspice retries cannot take it back in time. Built as
  ngspice's vlnggen script does, it needed two mends: ngspice's own Verilator shim frees its
  VerilatedContext when its setup returns while the model keeps using it (a patched copy of the shim
  keeps it), and Verilator evaluates only on an input change, so the reset state first showed at the
  first clock edge (`--x-initial-edge` and a start input that changes at 10 ns bring it to the start of
  the run). Calibration at tt chose code 8 in 209 cycles with both builds (CAL_DONE at 9.9987 ms with
  Icarus and 9.9993 ms with Verilator, 482 s and 342 s of CPU), and at ss (1.5 V, 0 C) code 8 in 209
  cycles. The case that stopped an ss calibration (ss, 1.8 V, 27 C, the regulators' seven res_xhigh_po
  lengths scaled by 0.99507) gave five time-reversal errors at 8.114 ms with Icarus and none with
  Verilator, both on code 8. A deck of the logic alone (clock, POR_N and a comparator pattern) gave the
  same 14 output changes at the same times with both builds.

  Taken since: the power-up, calibration and held benches run the Verilator build. Power-ups of the
  extracted core at tt, ss and ff and at the three crossings, and calibrations at ss and ff, ran without
  an error (runs in "A looser trtol scattered the ff power-up's locked cycles" above and in the README's
  Crossings), and the Icarus reset test and logic bench stay as they were.
- **The model bench's calibration at ff stopped on the Icarus shim's time reversal** with the new
  regulators, at 1.098 ms into the ramp (`.ci/run` of 4d010d3, which otherwise passed every row but
  model_match at ff; drift_stretch missed at ff at 0.314 %). The model bench no longer calibrates the
  transistors: its held run of the whole circuit holds the code that the model's own search chose, so
  the bench has no d_cosim device at all, and the transistors' own search is shown by the power-up bench
  at every corner. This also takes three calibrations out of a CI pass. The drift, line and power-up
  benches still run the logic through the Icarus shim (solver-time-reversal in signoff/pending).

## Quiet VCO bias (review finding 35)

The ring's bias chain ran at 0.6 to 1.2 nA a branch, and its shot noise gave 0.353 % rms period jitter at
tt (noise bench on 0707dd0, schematic). The VCO now starves each stage with two parallel PMOS: MPS from
QB, a code-weighted mirror whose nodes SH and QB carry large MOS capacitors, and MPC from CTL, the
steering pair's diode at twice the ring's unit current. The tail (MT) sits on SH, so the control share
follows the code. Every figure below is from a development run on branch vco, schematic, at tt unless a
corner is named.

- **The first cut was quieter but not quiet enough (0.173 %).** SHIN of 16 units put 0.5 nA into SH at
  code 1000, the tail had 8 units (4 nA) and CTL had no capacitor. The starving current rose to 1.69 nA,
  but at 10 kHz the starving devices gave only 37 % of the noise power against 21.5 % for the tail, 27.5 %
  for the pair and 11 % for the CTL diode. CTL's pole sat above 50 kHz, where the old chain rolled off at
  5.0 to 6.3 kHz, so the control path passed its noise unfiltered. The ring ran at 43.4 kHz at code 1000,
  with krel 8.5 /V and idd_na 37.7.
- **Seven tail units and a larger ring load alone did not help (0.178 %).** krel fell to 8.2 /V and
  idd_na to 29.2 at 28.4 kHz.
- **A MOS capacitor on CTL brought the control path back to the old roll-off (0.130 %).** MCCTL (W/L =
  10/14) puts CTL's pole at 4 to 5 kHz, which cuts the control path's share at 10 kHz to about 17 %. The
  loop bench models the VCO as a gain, so this pole is placed no lower than the old chain's.
- **A six-unit tail narrowed the control range and left the ring unsettled.** With SHIN at 12 units (SH
  0.67 nA), MT at 6 and MCCTL at 9/14, krel was 7.0 /V, but the ring ran at 0.482 of its code 1000
  frequency at VCTRL = 0.45 V, narrower than the 0.46 before, and the noise bench stopped because the
  period moved by 0.07 % over the last 10 of its 25 cycles (limit 0.05 %). Seven units are kept.
- **Target met with 12 SHIN units, 7 tail units and W = 5.1 um ring loads.** The starving current is
  2.05 nA a stage (0.67 nA quiet, 1.38 nA control), and the starving devices give 67 % of the VCO's
  noise at 10 kHz. Period jitter was 0.111, 0.111 and 0.133 % at tt, ss and ff, and the loop crossed over
  at 308.9, 317.6 and 290.4 Hz with 70.4, 65.6 and 75.0 deg. idd_na (silo_vco and silo_phase with the
  3 nA bias) was 33.9 at tt against 27.4 before, with the restorer drawing more at 43.6 % duty.
- **A faster first restorer stage paid back half of the added current.** With ML1 at 2 units, E1 rose at
  1.3 nA and the 20 nA second stage conducted through that slow edge. ML1 at 4 units and ML2 at 1 unit
  bring idd_na to 30.9 at tt (ML1 at 4 units alone 31.8, ML2 at 1 unit alone 32.0, ML3 at 2 units alone
  33.5), the OUT edge to 6.8 ns and the duty to 39.8 %. ML1 at 8 units gave 36.7 % duty but 31.8 nA.
  ME1N still trips below the ring's own threshold, at 1.6 nA/um against the ring's 4.9 nA/um. Taken:
  period jitter 0.108, 0.113 and 0.117 % at tt, ss and ff, crossover 298.6, 320.7 and 256.7 Hz with 71.0,
  65.4 and 76.7 deg, idd_na 30.9, 24.7 and 39.9 at tt, ss and ff.
- **The ring's corner spread is narrower than before,** because the MOS loads invert earlier where Vt is
  low. Code 1000 runs at 31.7, 27.8 and 36.6 kHz at tt, ss and ff against 31.1, 25.4 and 43.8 kHz. OUT's
  duty is 39.8, 41.3 and 38.4 % at tt, ss and ff against 33.1 to 36.3 % before, which at 0.18 % of
  frequency per percent of duty lowers the lock by about 0.6 to 1.2 %. Parallel units are single mult = m = N instances (61 devices
  against 99), so the ff power-up of "Merged shifter units broke the ff power-up" was run again (below).
- **The power-up locks at tt and ff with the merged units.** `signoff sim signoff/silo.toml tran` on
  the extracted core (development run on branch vco, silo_vco as drawn) locked at 32.382 kHz on code 1000
  in 280 cycles with 108.0 nA at tt (580 s of CPU), and at 41.752 kHz on code 1001 in 308 cycles with
  126.7 nA at ff (582 s), against 32.583 and 42.170 kHz and 105.2 nA at tt in the CI run of dae8846. The
  lock fell by 0.62 % at tt, as the duty predicts. The ss power-up and the held benches were not run.
- **The MOS ring loads no longer tracked the bridge across corners.** After the merge the logic bench
  failed three cases: the model chose code 0110 at ss and 1010 at ff (and at the ff wake), where the
  power-ups had chosen 1000, because W = 5.1 um MOS loads invert earlier where Vt is low. The bridge's
  frequency over the VCO's at code 1000 (the model's locks over the vco bench's code 1000) was 1.022,
  0.933 and 1.144 at tt, ss and ff, and the search keeps 1000 only between 1.00 and about 1.056, since
  code 1001 runs 5.6 % faster. Loads tried, vco bench on the schematic (development runs), the ratio at
  tt / ss / ff:
  - MIM 4 x 4 alone: 1.025 / 1.081 / 0.976.
  - MIM 3.4 x 3.4 beside an NMOS of W/L = 1.5/2: 1.039 / 1.064 / 1.034.
  - MIM 3.2 x 3.2 beside 2/2: 1.057 / 1.072 / 1.066.
  - MIM 3.3 x 3.3 beside 1.5/2: 1.005 / 1.026 / 1.002; 2.8 x 2.8 beside 2.5/2: 1.019 / 1.017 / 1.049;
    2.5 x 2.5 beside 3/2: 1.022 / 1.006 / 1.068.
  - MIM 3.1 x 3.1 beside 2/2, taken: 1.025 / 1.036 / 1.037, code 1000 at 31.61, 25.05 and 40.37 kHz,
    period jitter 0.111, 0.119 and 0.122 %, crossover 307.3, 336.6 and 268.2 Hz with 70.5, 64.2 and
    76.1 deg, idd_na 30.8, 23.3 and 41.9 at tt, ss and ff (noise and loop benches on the schematic).
  `make model` then chose 1000 at tt, ss and ff, its held runs locked at 32.458, 26.010 and 41.956 kHz
  (model_match 0.0007, 0.0126 and 0.0426 %), and the logic bench passed with no failure.
- **The planted tail fault stopped the loop bench instead of failing its row.** With the MIM loads and
  the tail at 14 units (tests/faults/vco_tail_units.patch), the loop bench's VCO runs at ss moved by
  0.05 % over the last 10 of their 25 cycles, so the bench gave no figure and the fault counted as not
  caught (clean-clone CI of 311dac9). The VCO runs of the loop and noise benches now take 40 cycles;
  the fault then gives loop_pm 57.31 deg at ss, and the design 63.14 deg (development runs, extracted
  core).
