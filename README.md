# SILO

SILO is a self-calibrating 32.768 kHz always-on RC oscillator for low-power microcontrollers, on the
SKY130 PDK. It is a frequency-locked loop around a Wheatstone bridge. A three-stage current-starved
ring VCO clocks a switched capacitor in one arm of the bridge, and a subthreshold folded-cascode OTA
integrates the bridge's imbalance on a MIM capacitor into the VCO's control voltage. The loop settles
where the bridge balances, at f = R1/(R2·R_REF·C_SW), shifted by a PTAT offset designed into the OTA's
3:1 input pair that cancels R_REF's temperature coefficient. Two regulators hold the bridge between
V_TOP = 1.1 V and V_BOTTOM = 0.3 V, so no reference current flows through the amplifier. At every
power-up, start-up logic runs a successive-approximation search on the VCO's 4-bit shifter code with a
StrongARM comparator, so that the OTA output starts near mid-range, and then powers the comparator down.

```
             VREF_TOP            VREF_BOT
                |                   |
           +----v----+         +----v----+
   VDD --> | reg_top |         | reg_bot |
           +----+----+         +----+----+
           V_TOP|                   |V_BOT
        +-------+-------------------+--------+
        | bridge   R1 | R2 divider   R_REF    |
        |          tap = INN     C_SW node=INP|<-- PH1, PH2
        +-------+-------------------+--------+
                | INN           INP |
              +-v-------------------v-+
              |   OTA  (C_FILT at out) |---- VCTRL ----+-------------+
              +-----------------------+               |             |
                                              +-------v------+  +---v----+
                     CODE[3:0] -------------->| VCO+shifter  |  |  comp  |<-- VMID, COMP_EN, COMP_CLK
                                              +-------+------+  +---+----+
                                                CLK_OUT|            |COMP_OUT
                                          +------------v--+     +---v----------+
                                          | phase (PH1/2) |     | silo_cal (SV)|--> CODE, COMP_EN,
                                          +---------------+     +--------------+    COMP_CLK, PRECHARGE, CAL_DONE
```

## Blocks

Every analog block is a leaf xschem schematic in `xschem/`, netlisted by the Makefile. The levels
above, `silo_core` (bridge and OTA) and `silo_top` (everything but the logic), are hand-written SPICE
in `spice/`. The start-up logic `rtl/silo_cal.sv` runs inside ngspice through d_cosim as a Verilator
build (`make cosim`, `build/cosim/silo_cal_cosim.so`), and reaches the analog blocks only through the
kit's `sky130_fd_sc_hd__buf_1`.

| cell | contents | ports |
|---|---|---|
| silo_bridge | divider of 8 res_high_po segments (5 MOhm each, where the specification names res_xhigh_po: the kit's xhigh body reached a false solution of kilovolts in held runs, and the divider costs about 34,000 um2 on this film against about 5,000 um2, listed as divider-film in `signoff/pending`), R_REF of 18 res_high_po segments and one res_generic_po (18.2 MOhm), C_SW of 2 pF with its two switches, C_IN of 10 pF and matched 20 MOhm, 2 pF filters on both OTA inputs | VTOP VBOT INP INN PH1 PH1B PH2 PH2B VSS |
| silo_ota | subthreshold folded cascode, nfet_01v8_lvt pair of 6 units against 2, folding sources of two W = 20 um units each with a start-up pull-down on their bias, C_FILT of 36 pF, precharge switch | VDD VSS INP INN OUT IBIAS PRECHARGE VMID |
| silo_reg_top | NMOS-input OTA follower (6 nA tail, equal lvt pair) with a 1:14 PMOS output mirror, so the pair balances near the bridge's own current and no feed-forward or replica is needed, 40 pF output capacitor | VDD VSS VREF OUT IBIAS |
| silo_reg_bot | PMOS-input OTA follower (7 nA tail, 4:5 lvt pair with its wells on VDD) with a 1:13 NMOS output mirror, 100 pF output capacitor | VDD VSS VREF OUT IBIAS |
| silo_vco | 4-bit shifter of 8 to 23 units into a filtered reference (SH), which sets a quiet mirror (QB) and the tail of a pair referenced to VMID; each stage of the three-stage ring is starved on its pull-up by a quiet source from QB and a control source from the pair's diode at half its current, so the ring runs from about 0.44 to 1.6 times its VMID frequency; each ring node carries a 3.1 x 3.1 um MIM capacitor beside a 2/2 MOS capacitor, so that code 1000 follows the bridge across corners; tapered edge restorer | VDD VSS VCTRL VMID C0 C1 C2 C3 IBIAS OUT |
| silo_phase | non-overlapping two-phase generator with complements, current-limited by res_high_po | VDD VSS CLK PH1 PH1B PH2 PH2B |
| silo_comp | preamplifier on VDD with its tail and drains switched off by EN and loads of twenty L = 20 um units, StrongARM latch and SR latch behind a PMOS header, output held low when off | VDD VSS EN CLK INP INN OUT IBIAS |
| silo_cal | successive-approximation start-up logic, its registers clocked through the kit's clock gate sky130_fd_sc_hd__dlclkp_1 behind an OR (sky130_fd_sc_hd__or2_0) that holds the gate's clock pin high once CAL_DONE is set; POR_N opens both again | clk por_n comp_out code[3:0] comp_en comp_clk precharge cal_done |

The bench feeds 2 nA into the OTA's IBIAS and 3 nA into each of the others, all from the same VDD
source as the circuit, so the supply current includes them.

Every bench drives the references from ideal sources, the same at every supply: VREF_TOP at 1.1 V,
VREF_BOT at 0.3 V and VMID at 0.75 V. VMID must stay near 0.75 V. The OTA's precharge switch is an
nfet_01v8 of 0.42/1 with its gate at VDD, and at 1.5 V it has too little gate drive to hold VCTRL at a
higher VMID against the OTA's output current. With VMID at 0.9 V the search fails at ss, 1.5 V, 0 C.
VCTRL sits 54 to 133 mV above VMID at the four strobes, so every bit is kept and the search ends on 1111,
where the CI run's ss power-up, with VMID at 0.75 V, picks 1000. That run still locked at cycle 319, at 26.055 kHz with VCTRL
32 mV below VMID (a development power-up outside CI on the tree of ab4de3b, extracted core, with only
VMID changed in `benches/silo_env.inc`).

The leaf schematics were first placed by short scripts during the first cut. Those scripts were not
kept, and the `.sch` files are maintained as sources in xschem from now on. silo_reg_top, silo_reg_bot
and silo_vco are redrawn with wires and have symbols; silo_vco's sheet was also placed by a short script
that was not kept, and its netlist was compared device by device with the one simulated before. Its
ring's MIM capacitors were added later by editing the sheet's text, and the sheet was checked by rendering.

## Layout

The core (silo_bridge and silo_ota, and silo_core above them) is drawn by one Magic script,
`layout/silo_core.tcl`, from the kit's own device generators, and `make layout` writes its GDS into
`build/layout/`. Every locked row of `signoff/silo.toml` simulates the extracted core (capacitance only)
with the other blocks as schematics, and `signoff/silo_core.toml` (kind analog) requires zero DRC errors in
Magic's full rules and the kit's KLayout deck, an LVS match by netgen, and its own null row.

- The input pair is placed D A A B A A B A A D (XMP six units, XMN two), and the folding sources
  D A B B A D, both inside guard rings.
- The divider's eight snakes of 50 fingers are placed mirror-symmetric with R_REF's 18 snakes of 10
  fingers, so that D1 to D4, D5 to D8 and R_REF share one centroid.
- C_SW, C_IN, the input-filter capacitors and C_FILT are MIM arrays with their bottom plates on VSS. The
  top contact covers a tenth of each plate, because Magic reads metal4 over a plate as metal4 over metal3.
- Each net runs on one metal3 spine at the cell's left edge, and every port is labelled on metal.

| cell | area (um2) | devices matched by LVS |
|---|---|---|
| silo_bridge | 153,470 | 37 |
| silo_ota | 90,107 | 21 |
| silo_core | 257,590 | 58 |

![silo_core](doc/silo_core.png)

`make layout-png` draws the picture from the GDS with KLayout (`layout/png.py`).

## Results

Every transistor figure below simulates the drawn core (bridge, switches and OTA) as extracted by Magic
(capacitance only) wherever its bench holds it, and the other blocks as schematics. The figures come from
the clean-clone `.ci/run` of dae8846 (`signoff run signoff/silo.toml`), unless a row says otherwise.
What is not met or not built is listed in `signoff/pending`, which CI prints.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| locked frequency | 32.768 kHz within 3 % | 32.451 kHz | tt | met on the extracted core |
| locked | 1 | 1 / 1 / 1 | tt / ss / ff | met |
| lock_cycles | at most 400 cycles | 286 / 245 / 340 | tt / ss / ff | met, from a 100 us supply ramp with POR_N released at 150 us (below) |
| supply current while locked | at most 220 nA (stretch 130) | 108.02 nA | tt | met, stretch met; with the calibrated logic about 108.4 nA (below) |
| drift over 0 to 70 C at 1.8 V | at most 0.75 % (stretch 0.3) | 0.030 / 0.157 / 0.071 %, each resolved to about 0.1 % (below) | tt / ss / ff | met, stretch met |
| line sensitivity, 1.5 to 1.95 V | at most 1 %/V | 0.270 %/V | tt | met |
| null imbalance, 3 sigma of 20 samples | at most 2 % | 1.121 % | ss, 1.5 V | met |
| reg_top phase margin | at least 55 deg | 86.7 / 86.8 / 87.2 deg | tt / ss / ff | met, loaded by silo_bridge |
| reg_bot phase margin | at least 55 deg | 95.6 / 95.6 / 96.1 deg | tt / ss / ff | met, loaded by silo_bridge |
| model against transistors | at most 0.3 % | 0.0007 / 0.0126 / 0.0426 % | tt / ss / ff | met (model against a held run of the transistors at the code the model's search chose) |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | Icarus | met |
| flow violations, setup / hold slack | 0, at least 0 ns | 0, 2996.0 / 0.087 ns | slow and fast Liberty, 5 % derate | met |
| logic's power once calibrated (project row) | at most 1 nW | 0.649 nW | tt Liberty, routed netlist | met |
| loop crossover (project row) | 200 to 420 Hz | 300.2 / 327.6 / 263.9 Hz | tt / ss / ff | met |
| loop phase margin (project row) | at least 60 deg | 69.5 / 63.1 / 75.2 deg | tt / ss / ff | met |
| period jitter, rms, an estimate (project row) | at most 0.15 % | 0.110 / 0.119 / 0.122 % | tt / ss / ff | met, from `.noise` (`doc/noise.md`) |
| OTA start-up, half output current (project row) | at most 2 ms after the ramp | 0.56 / 0.90 / 0.66 ms | tt / ss / ff | met |
| VCTRL step at comparator power-down (project row) | within 1 mV | 0.22 / 0.06 / 0.15 mV | tt / ss / ff | met (schematic comparator, 36 pF load) |
| core null (silo_core row) | 32.768 kHz within 3 % | 32.697 kHz | tt | met on the extracted core |

Every figure above is from the clean-clone CI run of c2693ec: the bridge and OTA extracted from the
drawn core (capacitance only), the other blocks as schematics, the logic in Icarus and the flow on its
routed netlist; model_match compares the real-number model with those transistors.

The power-up bench ramps the supply, the references and the bias currents from zero over 100 us and
releases POR_N at 150 us. POR_N comes from outside SILO, and lock_cycles counts output cycles from the
start of the ramp, so every output cycle before POR_N's release counts against the 400. While POR_N is
low the logic holds code 0000 with VCTRL precharged to VMID. At ff that code runs at 22.53 kHz at VMID
(the model bench's run of the schematic VCO). The ff power-up locks at cycle 340, and its 60 cycles of
margin at 22.53 kHz would last until a release at 150 us + 60 / 22.53 kHz = 2.8 ms after the start of the
ramp. That arithmetic is about 0.2 ms late, because the ring does not yet run at that frequency after
150 us. A development power-up at ff with POR_N released at 2.8 ms (outside CI on the tree of ab4de3b,
extracted core, run to the 480th output edge) saw 136 output edges before the release, 65 of them after
150 us, at 48.6 kHz from 0.15 to 0.5 ms, 18.0 kHz from 0.5 to 1 ms, 21.0 kHz from 1 to 2 ms and 22.5 kHz
from 2 to 2.8 ms. It locked at cycle 405. Its lock count less its edges before the release is 269, as in
the ff power-up of the CI run of afd8b7c (340 less 71), so the ff figure holds for a POR_N released up to about 2.6 ms after the start of the ramp
(that run's 132nd output edge comes at 2.61 ms). A power-on reset that holds POR_N low for longer puts
ff past 400 cycles.

The power-up bench picks code 1000 at every corner, and the locked power-ups of that run end at 32.451,
26.005 and 41.881 kHz at tt, ss and ff. Over their last 100 cycles single cycles scatter by 0.039 and
0.048 % rms at tt and ss; at ff the figure is 0.424 %, because that run still rises by about 0.6 % over
cycles 336 to 376 (VCTRL creeps by 0.8 mV) before its last 40 cycles hold within about 0.1 %. With the quiet-bias VCO the ff lock
takes 340 cycles, against 259 in the CI run of dae8846 and 308 with the VCO's earlier MOS ring loads (a
development run, `doc/failures.md`, Quiet VCO bias). The ring runs fast while its bias settles at power-up (the cause, such as the quiet mirror's large
capacitors starting empty, was not traced node by node): in the tt run
42 cycles come before POR_N's release at 150 us, up to 1.23 MHz at 0.1 ms, and at most 102 kHz after it,
which the logic's timing at 100 kHz covers with microseconds of slack (`doc/datasheet_lock.png` clips them). Under mismatch the calibration chose code 1000, 1010 and 1000 in
three fixed-seed samples at tt and 1000 in all three at ff on the tree of dae8846, before the quiet-bias
VCO (`signoff sim signoff/silo.toml calibrate --corner tt,ff --samples 3`, outside CI); that run was not
repeated. Drawing the core lowered the tt lock by about 2.3 % on an earlier revision, because C_SW
carries 31 fF of wiring and its four units more perimeter than the estimate (33.254 kHz on the schematic
before).

The held benches calibrate once at 27 C and 1.8 V through the logic, hold the code and run each
condition for 150 cycles, one after another, from an operating point with the rails at their targets,
released from VMID after 16 cycles. At ff the calibration at 27 C and 1.8 V picks 1001, where the
power-up at ff's own 1.95 V and 70 C picks 1000. No resistor that carries DC current is res_xhigh_po, so
these figures do not rest on a temperature coefficient that the models drop.

| held run (kHz), CI of c2693ec | code | 0 C | 27 C | 70 C | drift, resolved to about 0.1 % | Delta V at 0 / 27 / 70 C (mV) |
|---|---|---|---|---|---|---|
| tt | 1000 | 32.432 | 32.442 | 32.436 | 0.030 % | 784.7 / 786.1 / 788.9 |
| ss | 1000 | 26.027 | 26.040 | 25.999 | 0.157 % | 792.2 / 794.2 / 797.7 |
| ff | 1001 | 41.947 | 41.976 | 41.963 | 0.071 % | 773.2 / 774.2 / 776.3 |

The held runs resolve the drift only to about 0.1 %, an estimate, not a convergence run. They run at
ngspice's default tolerances with a 1 us maximum step, where a 20-cycle mean of one run carries about
0.04 % from the cycles' scatter (see CPU time), and a drift compares two such means. A held-run drift
under about 0.1 %, in this table or in the earlier revisions' figures below, therefore does not show the
drift's size, only that it lies well inside the 0.75 % row and the 0.3 % stretch.

The drift bench also prints each rail and the reg_top OTA's output current as a share of its tail, the
pair's imbalance |I1 - I2| over I1 + I2, which shows how far the follower's pair sits from balance:

| same runs, 0 / 27 / 70 C | V_TOP (mV) | V_BOT (mV) | reg_top OTA output, share of tail (%) |
|---|---|---|---|
| tt | 1097.5 / 1098.2 / 1099.7 | 312.8 / 312.1 / 310.8 | 6.54 / 5.37 / 3.34 |
| ss | 1101.2 / 1102.2 / 1104.1 | 309.0 / 308.1 / 306.4 | 0.74 / 1.80 / 3.63 |
| ff | 1092.0 / 1092.3 / 1093.3 | 318.7 / 318.1 / 317.0 | 16.87 / 15.51 / 13.08 |

With the VCO of the CI run of dae8846, before the quiet bias, the same held runs
drifted 0.052, 0.237 and 0.298 % at tt, ss and ff.

A held drift run at tt outside CI (`make xhigh-scaled`, development runs on the tree of e026c3d, the
same circuit), with the length of the two remaining res_xhigh_po bodies (the input filters, which carry
no DC current) scaled per temperature by the kit card's tc1 and tc2, gave 32.606, 32.588 and 32.558 kHz
at 0, 27 and 70 C, a drift of 0.094 % against 0.052 % unscaled, a difference inside the held runs'
resolution, for 675 s of CPU. The filters' 20 MOhm and 2 pF sit in front of the OTA's gates, so their
coefficient moves only the filter's pole.

With the replica regulators of an earlier revision the same benches gave 0.081, 0.178 and 0.194 %, but
the replica and a bleeder were res_xhigh_po, and with the kit card's coefficient applied the tt run
drifted -0.78 % at 70 C. reg_bot's 4:5 pair puts V_BOT about 12 mV above its reference (0.312 V at tt), a
PTAT shift that halves Delta V's rise as the bridge current falls with temperature; reg_top's pair is
equal (V_TOP 1.098 V at tt), because with a 4:5 pair there too the drift at ff was 0.314 % (CI of
242c1f8). Delta V is 786 mV at tt. reg_dv gives a Delta V span of 3.4, 4.3 and 2.7 mV over 0 to 70 C and
4.6, 4.7 and 4.5 mV over 1.5 to 1.95 V at tt, ss and ff, against 5 and 6 mV (`signoff sim
signoff/silo.toml reg_dv --corner C` on the tree of e026c3d).

| held run at tt, 27 C (kHz) | 1.5 V | 1.8 V | 1.95 V | line |
|---|---|---|---|---|
| CI of dae8846 | 32.635 | 32.589 | 32.538 | 0.658 %/V |
| CI of 242c1f8 (reg_top 4:5 pair) | 32.682 | 32.619 | 32.639 | 0.428 %/V |
| CI of c2693ec (quiet-bias VCO, MIM ring loads) | 32.426 | 32.442 | 32.466 | 0.270 %/V |

The 27 C, 1.8 V held run at tt is one run that drift, line and the model bench share (see CPU time).
The real-number model's fine sweeps at tt with the code held (`make model-sweep` on the tree of dae8846,
`doc/model_sweep.md`, parameters from block runs at 0, 27 and 70 C and 1.5, 1.8 and 1.95 V) give a drift
of 0.065 % and a line sensitivity of 0.396 %/V, against 0.052 % and 0.658 %/V from the held transistor
runs of dae8846; the model_match row compares the two at 27 C and 1.8 V only.

The supply current excludes the logic, which runs as a Verilator model in d_cosim. Once CAL_DONE is set,
an OR holds the kit clock gate's clock pin high and no register is clocked: OpenSTA on the routed netlist
at tt, clocked at 32.768 kHz with every data input static, gives 0.649 nW (the logic_sleep_power row,
flow bench of the CI run of c2693ec), of which 0.643 nW is leakage, about 0.36 nA at 1.8 V. The whole
product, logic included, thus draws about 108.02 + 0.36 = 108.4 nA at tt once calibrated. While the
search runs the logic draws 52.2 nW (`flow.ungated_power_nw`), about 29 nA, for the 10 ms or so of the
calibration. The noise estimate (`doc/noise.md`) is recorded apart, because ngspice's devices are
silent in transient.

| block figure | tt | ss | ff |
|---|---|---|---|
| OTA designed offset, from the model bench (mV) | 33.85 | 31.15 | 38.33 |
| bridge gain (V per unit of frequency) / pole (Hz) | 0.1986 / 1132 | 0.1988 / 915 | 0.1981 / 1440 |
| OTA transconductance (nS) / phase lag at crossover (deg) | 47.6 / 2.5 | 50.9 / 2.9 | 42.7 / 2.3 |
| VCO relative gain at code 8 (1/V) | 7.57 | 8.87 | 6.47 |
| VCO at VMID, codes 0 / 8 / 15, from the model bench (kHz) | 17.19 / 31.72 / 43.73 | 13.41 / 25.16 / 35.27 | 22.53 / 40.68 / 55.50 |
| effective C_SW, from the model bench (pF) | 2.048 | 2.308 | 1.803 |

The bridge, OTA and VCO-gain rows come from the loop bench of the CI run of c2693ec (extracted core), the
others from the model bench's block runs of the same CI run. The duty, comparator, rail and crossing
figures of earlier revisions are in `doc/failures.md` and `doc/design_review.rst`; the block benches'
figures at the crossing corners on this revision are under Crossings.

### Crossings

Each block's short bench and one power-up ran once at the crossings, outside CI, on the tree of c2693ec
(the quiet-bias VCO with its MIM ring loads, the sleeping logic), one run at a time: the blocks with
`make crossings` and the power-ups with `make crossings-tran` (the configuration that `make crossings`
writes). Every figure is of the extracted core where the bench holds it and of the other blocks'
schematics.

| figure | ss, 1.5 V, 0 C, res and cap low | ff, 1.95 V, 70 C, res and cap high | ff, 1.5 V, 70 C |
|---|---|---|---|
| power-up: locked frequency, code, lock_cycles | 44.690 kHz, 1111, 227 | 24.314 kHz, 0010, 310 | 41.783 kHz, 1000, 310 |
| power-up: supply current, cycle scatter | 115.2 nA, 0.10 % | 102.6 nA, 0.05 % | 111.9 nA, 0.09 % |
| loop crossover (Hz) / margin (deg) | 422.1 / 67.5 (misses 420 Hz) | 204.3 / 72.3 | 266.2 / 74.9 |
| bridge lock (kHz) against VCO codes 0 / 8 / 15 at VMID (kHz) | 44.29 against 16.03 / 30.06 / 42.32 | 24.23 against 18.95 / 34.26 / 46.79 | 41.52 against 22.00 / 39.60 / 53.93 |
| null, 3 sigma of 20 samples (%) | 1.121 | 1.276 | 1.245 |
| pm_top / pm_bottom (deg) | 88.8 / 97.6 | 86.1 / 94.9 | 87.5 / 96.7 |
| Delta V span over 0 to 70 C / over 1.5 to 1.95 V (mV) | 2.4 / 5.7 | 4.8 / 3.9 | 3.1 / 4.5 |
| rails settled, top / bottom (ms) | 1.16 / 1.39 | 1.49 / 1.78 | 1.15 / 1.38 |
| ota_start (ms) | 0.90 | 0.67 | 0.62 |
| comp_step_off (mV) | 0.08 | 0.12 | 0.00 |
| lock shift against duty (% per %) | -0.176 | -0.168 | -0.177 |
| VCO and phase current at code 8 (nA), OUT duty (%) | 23.4, 39.6 | 41.1, 37.8 | 30.2, 38.6 |
| power-up: ngspice's analysis time a cycle, 415 cycles (s) | not known: the run was held stopped for about 2,100 s of its 2,954 | 2.15 | 2.02 |

Every power-up locked within the 400-cycle row. At ss with res and cap low the bridge balances above
code 1111's frequency at VMID, so the search ends on 1111 and the loop holds VCTRL above VMID; at ff with
res and cap high the bridge now balances inside the code range (below code 0000's before the quiet-bias
VCO), and the search ends on 0010. The loop's crossover at ss with res and cap low, 422.1 Hz, misses the
project's 420 Hz ceiling (crossings in `signoff/pending`); its margin there is 67.5 deg and that
power-up locked at cycle 227. On the revision before the quiet-bias VCO the crossover at ff with res and
cap high was 187.5 Hz, under the 200 Hz floor; it is 204.3 Hz now.

## Set-up

The tools come with the machine: ngspice 45 with d_cosim and its Verilator shim's sources, Verilator and
g++ (the logic's d_cosim build), xschem, Icarus Verilog, Magic, netgen, KLayout,
Yosys and OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and the
sign-off command `signoff`, which this project needs. Only `SIGNOFF PASS` on the last
line of `signoff run` is a sign-off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

    make tran CORNER=ss VDD=1.5 TEMP=0   # the whole oscillator on transistors, ramp to lock
    make test                            # pytest, then signoff run on each configuration in signoff/

`.ci/run` installs the Python packages, runs `make test` from a clean build and prints `signoff/pending`.
Other targets:

| target | what it runs |
|---|---|
| `make netlist` | xschem netlists of the leaf schematics into `build/xschem/` |
| `make cosim` | the start-up logic built by Verilator for d_cosim (`build/cosim/silo_cal_cosim.so`) |
| `make crossings`, `make crossings-tran` | each block's short bench, or the power-up, at the three crossing corners, one run at a time (table in `build/crossings/`) |
| `make tran CORNER=ss VDD=1.5 TEMP=0` | the power-up bench; prints the frequency, the chosen code and the cycles to lock |
| `make mc VDD=1.5` | the bridge-and-OTA null bench over 20 fixed-seed mismatch samples at ss and 0 C |
| `make drift CORNER=tt`, `make line`, `make step CORNER=tt` | the held-code benches (drift and line also run in CI) |
| `make layout`, `make core` | the core's layout; `core` also checks and extracts it and reruns the power-up bench on it |
| `make layout-png` | `doc/silo_core.png` from the drawn core |
| `make flow`, `make logic-power` | the start-up logic through the stock OpenROAD flow (sky130hd), and its power once calibrated |
| `make noise CORNER=tt` | the noise estimate (`doc/noise.md`) |
| `make datasheet` | `doc/datasheet.md` and its curves from the tables of the last sign-off run |

## Benches

| bench | kind | what it shows |
|---|---|---|
| tran | deck `benches/tran.sp`, post `silo.post` | supply ramp, calibration through the logic and lock, ended at the 416th output edge; freq_khz, code, locked, lock_cycles, idd_na, the cycle scatter, the rails and OTA output current at the first strobe (C_FILT read from the simulated netlist), and ngspice's timepoints and CPU time |
| drift, line, step | command `silo.held` | calibrate once through the logic at 27 C and 1.8 V (`benches/calibrate.sp`, ended at CAL_DONE; at tt one calibration and one 27 C, 1.8 V held run serve drift, line and the model bench, see CPU time), then hold the code and run 0, 27 and 70 C, or 1.5, 1.8 and 1.95 V, or the next code up, for 150 cycles from an operating point with the rails at their targets, released from VMID after 16 cycles; Delta V at each condition, and overshoot and settling cycles for step. A run that still moves by more than 0.1 % over 20 cycles (a least-squares line through its last 60 cycles) is continued for 150 more from where it ended; if it still moves, the figure is void |
| calibrate | deck, post `silo.post calibrate` | the search alone, ended at CAL_DONE; the chosen code, used with `--samples` for the whole-circuit mismatch runs |
| loop | command `silo.loop` | the loop's crossover and phase margin from the bridge and OTA in `.ac` (switched arm as its average resistor) and the VCO's gain from two short transients |
| duty | deck | the bridge's balance at 35, 50 and 65 % clock duty, in percent of frequency per percent |
| rail_start | deck | settling time of both rails from the supply ramp |
| null | deck | INP voltage at which the OTA output crosses VMID, referred to frequency, over mismatch |
| reg | deck | each regulator's phase margin at the locked operating point, the switched arm replaced by its average resistor |
| ota_start | deck | time after the supply ramp at which the OTA's output current reaches half its final value |
| ota_ac | deck | the OTA's transconductance and its phase lag at 420 Hz, the top of the loop's crossover range |
| ota_offset, bridge_tc | decks | the 3:1 pair's designed offset and slope factor at 0, 27 and 70 C, and the frequency it predicts with R_REF |
| reg_dv | deck | Delta V over temperature and supply |
| vco | deck | frequency at VMID for codes 0, 7, 8 and 15, relative gain, OUT edge, current of silo_vco and silo_phase |
| comp | deck | comparator offset, decision time, VCTRL step at power-down and power-up on a 36 pF MIM load fed through 1 GOhm, current on and off |
| logic | command, Icarus | reset test of `rtl/silo_cal.sv`, then the search against the real-number model at tt, ss and ff, which also checks that no register and no output moves for 1540 input edges after CAL_DONE and that POR_N wakes the clock for a second search; the kit's clock gate and OR come from the kit's own Verilog (`rtl/kit_cells.f`), as in the Verilator build |
| flow | command `flow/run_flow.sh`, `silo.flow` | the logic through the stock ORFS flow: routing and antenna violations, worst setup and hold slack at the slow and fast Liberty corners with a 5 % derate, leakage at tt, and OpenSTA's power at tt with the clock at 32.768 kHz and every data input static, ungated (CAL_DONE held low) and calibrated (CAL_DONE held high, the clock-stop OR's output found by constant propagation), the latter the logic_sleep_power row |
| noise | command `silo.noise` | period jitter (the period_jitter row) and Allan deviation of the locked loop, estimated from `.noise` of the bridge, OTA and VCO bias chain at code 1000 |
| core_null | deck, in `signoff/silo_core.toml` | clock frequency at which the extracted bridge and OTA balance between ideal rails |

The supply current is read as charge. A sense source sits behind the bench's decoupling capacitor and a
current-controlled source integrates its current on 1 nF, so a single-point spike of the branch current
adds only its own charge to the window.

The measurements in `silo/` (edges, cycle frequencies, the lock count exactly as the lock_cycles row
defines it, window means, the current from charge) have pytest tests in `tests/` on synthetic waveforms
described in `tests/cases/`.

## CPU time

The benches' per-run and per-cycle times (`cpu_s`, `cpu_per_cycle_*_s` and the tables below) are
ngspice's "Total analysis time", which ngspice measures as elapsed time, not CPU: a run held stopped for
about 2,100 s outside CI reported 2,954 s where its unstopped neighbours reported 838 and 892 s, and a
small deck stopped for 8 s reported 15.9 s against 7.9 s of user and system time from `/usr/bin/time`.
They equal a run's CPU only while it has a core to itself, so on a machine loaded to about 8 they stand
a little above it. The CI passes' CPU-minutes come from `/usr/bin/time -v` and are true CPU.

The power-up bench integrates by Gear at chgtol = 1e-16 and abstol = 1e-15. At the default tolerances
single locked cycles scattered by 0.17 % rms, which put two late cycles of a drawn-core power-up just
outside the 0.5 % lock window; on the extracted core chgtol = 1e-15 and abstol = 1e-14 still moved the
mean of a run's last 20 cycles by 0.15 % between the 416th and the 480th edge. The convergence run of the
schematic at tt of an earlier revision, against the defaults:

| tolerances | locked frequency | cycle scatter | lock_cycles | CPU, 480 cycles |
|---|---|---|---|---|
| default, gear | 33.254 kHz | 0.168 % | 392 | 788 s (1.64 s a cycle) |
| chgtol = 1e-16, abstol = 1e-15 | 33.276 kHz | 0.050 % | 240 | 1,512 s (3.15 s a cycle) |

The logic's XSPICE devices make ngspice hold trtol at 1 unless `xtrtol` is set. The bench runs at
xtrtol = 3 from the ramp to CAL_DONE, where only the logic's code matters, and at 1 from CAL_DONE to the
416th output edge, 40 cycles after a lock by cycle 375. The runs that chose this (extracted core, `signoff
sim` of development copies of the bench, the three corners side by side; tt, ss and ff in each cell):

| revision and tolerances | locked frequency (kHz) | cycle scatter (%) | lock_cycles | CPU (s) |
|---|---|---|---|---|
| 84c2b1b, trtol 1 throughout, 480 edges | 32.643 / 26.180 / 42.237 | 0.049 / 0.085 / 0.007 | 239 / 266 / 258 | 1,572 / 1,410 / 1,529 |
| 84c2b1b, trtol 2 throughout, 416 edges | 32.636 / 26.195 / 42.248 | 0.001 / 0.024 / 0.136 | 240 / 253 / 253 | 1,037 / 969 / 1,006 |
| 84c2b1b, trtol 3 throughout, 416 edges | 32.633 / 26.192 / 42.221 | 0.051 / 0.050 / 0.137 | 239 / 262 / 253 | 1,026 / 933 / 1,017 |
| e026c3d, trtol 3 to CAL_DONE, then 1, 416 edges | 32.583 / 26.158 / 42.170 | 0.056 / 0.066 / 0.010 | 240 / 264 / 259 | 1,146 / 1,012 / 1,098 |

At trtol 2 and 3 the ff power-up's single locked cycles were up to 0.45 % off, against 0.03 % at trtol 1,
too near the 0.5 % lock window. e026c3d changed the circuit from 84c2b1b (reg_top's pair made equal), so
the last row's frequencies are not comparable with the rows above it; the CI run of dae8846, the same
circuit and bench, gave the same figures as that row, and so did the CI runs of b36e043 and 3ae838c.
Their power-ups, one corner each (ngspice's own `rusage`, 415 output cycles, 209 of them to CAL_DONE):

| power-up | tt | ss | ff |
|---|---|---|---|
| CPU to CAL_DONE / in all (s), CI of 3ae838c | 331.5 / 743.4 | 303.6 / 668.1 | 319.6 / 727.6 |
| CPU a cycle, to CAL_DONE / after it / in all (s), CI of 3ae838c | 1.59 / 2.00 / 1.79 | 1.45 / 1.77 / 1.61 | 1.53 / 1.98 / 1.75 |
| CPU to CAL_DONE / in all (s), CI of b36e043 | 351.4 / 787.3 | 333.1 / 743.3 | 368.0 / 794.6 |
| CPU to CAL_DONE / in all (s), CI of dae8846 | 537.5 / 1,201.8 | 463.1 / 1,028.2 | 508.3 / 1,153.7 |
| CPU a cycle, to CAL_DONE / after it / in all (s), CI of dae8846 | 2.57 / 3.22 / 2.90 | 2.22 / 2.74 / 2.48 | 2.43 / 3.13 / 2.78 |
| timepoints accepted / rejected, all three runs | 315,915 / 141,674 | 285,100 / 124,035 | 303,765 / 135,214 |
| Newton iterations, all three runs | 1,469,015 | 1,317,195 | 1,432,366 |

The runs took the same timepoints and iterations, and the run of dae8846 (in an earlier session on this
machine) took 1.5 to 1.6 times the CPU of the run of 3ae838c. The CPU that a timepoint costs depends on
the host's state, so the slowest run is the one that the 150 CPU-minutes are judged by.

At ss ngspice printed "Too many iterations without convergence" at the stop at CAL_DONE, after the stop
condition had been met (tt and ff print "pause requested" there); the run resumed and reached the 416th
edge. The 1 s a cycle target is not met by the power-up and stays in `signoff/pending` (cpu-per-cycle).

The held benches keep the default tolerances at trtol 1, because their figures are 20-cycle means whose
error from the scatter is about 0.04 %; at trtol 3 the tt drift read 0.115 % against 0.005 % (a
development run of an earlier revision, `doc/failures.md`). At tt the drift, line and model benches hold
the same code at 27 C and 1.8 V from the same calibration, so the calibration and that held run are one
run each (`silo.run.shared_simulate`, in `build/signoff/silo/spec/shared_runs/` of a sign-off run); the
bench that comes second copies the files and notes where they were made. Each held and calibration run
prints ngspice's CPU time and CPU a cycle (`cal_cpu_per_cycle_s`, `cpu_per_cycle_0c_s` and so on). The
whole-circuit runs of the CI run of c2693ec, ngspice's analysis time a cycle in seconds, on a machine
loaded to about 8:

| whole-circuit run, CI of c2693ec | tt | ss | ff |
|---|---|---|---|
| power-up (tran), 415 cycles | 2.30 | 2.17 | 2.25 |
| calibration at 27 C and 1.8 V (drift; at tt also line and model) | 0.721 | 0.784 | 0.728 |
| drift held runs at 0 / 27 / 70 C, 150 cycles | 1.211 / 1.258 / 1.236 | 1.213 / 1.198 / 1.217 | 1.188 / 1.228 / 1.271 |
| line held runs at 1.5 / 1.8 / 1.95 V, 150 cycles | 1.099 / 1.258 / 1.334 | - | - |
| model's held run at 27 C and 1.8 V, 150 cycles | 1.258 | 1.151 | 1.305 |

| whole-circuit run, CI of afd8b7c (same circuit and benches, load about 8) | tt | ss | ff |
|---|---|---|---|
| power-up (tran), 415 cycles | 2.15 | 2.02 | 2.03 |
| calibration at 27 C and 1.8 V (drift; at tt also line and model) | 0.583 | 0.645 | 0.570 |
| drift held runs at 0 / 27 / 70 C, 150 cycles | 1.088 / 1.056 / 1.275 | 1.098 / 1.316 / 1.196 | 1.064 / 1.191 / 1.141 |
| line held runs at 1.5 / 1.8 / 1.95 V, 150 cycles | 0.999 / 1.056 / 1.228 | - | - |
| model's held run at 27 C and 1.8 V, 150 cycles | 1.056 | 1.286 | 1.203 |

The two development power-ups outside CI on the tree of ab4de3b (extracted core), run one beside the other
with the machine's load at about 2, took 1.88 s a cycle (780 s for 415 cycles, ss with VMID at 0.9 V) and
1.94 s a cycle (930 s for 479 cycles, ff with POR_N released at 2.8 ms).

At tt the 27 C, 1.8 V held run (1.258 s a cycle in the CI run of c2693ec, 1.056 s in that of afd8b7c) is
one run that drift, line and model share. In the CI
run of 3ae838c the same kinds of run cost 1.61 to 1.79 s a cycle for the power-up and 0.83 to 0.96 s for
the held runs, and in the slower CI run of dae8846 the held runs took about 1.2 to 1.5 s a cycle.

| bench, CI of c2693ec unless named | analysis time (ngspice), one corner | what it runs |
|---|---|---|
| tran | 954 / 899 / 933 s at tt / ss / ff | one power-up |
| drift | 735 / 742 s at ss / ff; at tt 548 s beyond the shared 27 C run | a 27 C calibration and three 150-cycle held runs, one after another |
| line | 365 s at tt beyond what it shares with drift and model | the 1.5 and 1.95 V held runs |
| model | 266.5 / 228.1 / 254.7 s at tt / ss / ff (block runs 77.2 / 55.2 / 58.7 s) | the block runs, the model's search and a held run (made here at tt, and shared) |
| loop | 43 to 45 s (CI of dae8846, with 25-cycle VCO runs against 40 now) | `.ac` of bridge and OTA, two short VCO transients |
| null | 1 to 2 s a sample, 20 samples (CI of dae8846) | `signoff sim ... null --corner ss --samples 20 --at vdd=1.5` |
| flow | 112 s of wall time (CI of dae8846) | the stock ORFS flow |
| reg, ota_start, comp, core_null, faults | up to about 100 s each (CI of dae8846) | `signoff run` |

The clean-clone `.ci/run` of c2693ec with an empty HOME, on an 8-core machine where one development run
outside CI was held stopped throughout, took 19 minutes 27 seconds and 116 CPU-minutes (6,874 s user,
59 s system, from `/usr/bin/time -v`) and ended SIGNOFF PASS for both configurations: 21 of 21 spec
items and 6 faults for `signoff/silo.toml`, DRC, LVS, extraction, 2 spec items and the layout fault for
`signoff/silo_core.toml`. The load average read about 8 during the run. By its 116 CPU-minutes a pass
needs about 58 minutes on 2 cores. The CI run of 311dac9 just before it ended SIGNOFF FAIL, because the
vco_tail_units fault stopped the loop bench instead of failing its row (`doc/failures.md`). The clean-clone
run of 3af5c79, whose changes since c2693ec are documents, the datasheet's plot and the crossings,
ended SIGNOFF PASS with the same figures in 19 minutes 29 seconds and 115.5 CPU-minutes (6,872 s user,
60 s system). The clean-clone run of afd8b7c, whose changes are documents and the datasheet's
generator, ended SIGNOFF PASS with the same figures in 18 minutes 6 seconds and 107 CPU-minutes (6,347 s
user, 60 s system), with nothing else running.

Before the quiet-bias VCO, the sleeping logic and the jitter row, the clean-clone `.ci/run` of 3ae838c,
on an otherwise idle 8-core machine, took 14 minutes 56 seconds and 85 CPU-minutes (5,049 s user, 43 s
system) and ended SIGNOFF PASS with 19 spec items and 3 faults for `signoff/silo.toml`. The same circuit and benches cost 91 CPU-minutes and 15 minutes 52 seconds in the
CI run of b36e043, and 132 CPU-minutes and 23 minutes 13 seconds (7,878 s user, 53 s system) in that of
dae8846. No bench starts simulations side by side; signoff runs benches side by side up to the machine's
cores, and the load average read 7.5 during the runs of dae8846 and b36e043. By the slowest run's
132 CPU-minutes a pass needs about 66 minutes on 2 cores. Earlier passes cost 183 CPU-minutes and
31 minutes (242c1f8, each bench calibrating and holding on its own and the power-up at trtol 1
throughout) and 232 CPU-minutes and 41 minutes (1dc1aef, with the replica regulators).

## Datasheet

`doc/datasheet.md` lists every row of both configurations with its corner, its figure and its source, and
shows the drift, line and power-up curves. `make datasheet` writes it from the tables of the last
`signoff run` (a fresh clone runs sign-off first). The committed copy was written by the generator of
083180d from the tables of the clean-clone CI run of afd8b7c, whose figures equal those of c2693ec.
