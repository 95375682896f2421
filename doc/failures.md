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
- **nfet_01v8 at L = 24 um has no model bin** ("could not find a valid modelname"). L = 20 um is used.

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
- **The VCO bench's stop fired at t = 0,** because the divider output is low before the first edge. The
  stop is armed by a flip-flop.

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
- **The rails start far from their targets.** Until the ring runs, the switched arm draws nothing, so
  reg_top's feed-forward source pulls V_TOP toward VDD (1.77 V at tt) and the 12 nA OTA slews it back at
  about 0.45 V/ms once the bridge is clocked. The VCO's bias decoupling (200 fF MIM on three bias nodes)
  held the ring near 11 kHz for the first 2 ms. The decoupling is now 50 fF and the start-up logic waits
  96 cycles after POR_N, at the slowest code, before its first trial.
- **The OTA does not slew while INP is above about 1 V.** With V_TOP near VDD the pair leaves its input
  range and the output current falls to nearly zero, so VCTRL sits at VMID until the rails settle. This is
  a start-up delay, listed with the lock figures.

## Power-up bench attempts

The tran rows (freq_locked, locked, lock_cycles, idd) have no figure yet. Each attempt below is a run of
`benches/tran.sp` on the schematics.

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
   last 20 cycles. The bridge therefore balanced near 30 kHz in the whole circuit, against 32.77 kHz for
   the bridge alone with ideal phases. Open: the cause of the 9 % shift is not found yet.
