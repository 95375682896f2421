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
in `spice/`. The start-up logic `rtl/silo_cal.sv` runs inside ngspice through d_cosim as a Verilator build
(`make cosim`, `build/cosim/silo_cal_cosim.so`), and reaches the analog blocks only through the kit's `sky130_fd_sc_hd__buf_1`.

| cell | contents | ports |
|---|---|---|
| silo_bridge | divider of 8 res_high_po segments (5 MOhm each, where the specification names res_xhigh_po: the kit's xhigh body reached a false solution of kilovolts in held runs, and the divider costs about 34,000 um2 on this film against about 5,000 um2, listed as divider-film in `signoff/pending`), R_REF of 18 res_high_po segments and one res_generic_po (18.2 MOhm), C_SW of 2 pF with its two switches, C_IN of 10 pF and matched 20 MOhm, 2 pF filters on both OTA inputs | VTOP VBOT INP INN PH1 PH1B PH2 PH2B VSS |
| silo_ota | subthreshold folded cascode, nfet_01v8_lvt pair of 6 units against 2, folding sources of two W = 20 um units each with a start-up pull-down on their bias, C_FILT of 36 pF, precharge switch | VDD VSS INP INN OUT IBIAS PRECHARGE VMID |
| silo_reg_top | NMOS-input OTA follower (6 nA tail, equal lvt pair) with a 1:14 PMOS output mirror, so the pair balances near the bridge's own current and no feed-forward or replica is needed, 40 pF output capacitor | VDD VSS VREF OUT IBIAS |
| silo_reg_bot | PMOS-input OTA follower (7 nA tail, 4:5 lvt pair with its wells on VDD) with a 1:13 NMOS output mirror, 100 pF output capacitor | VDD VSS VREF OUT IBIAS |
| silo_vco | pair referenced to VMID steering four 0.5 nA units against a fixed one, so the ring runs from a third to five thirds of its VMID current; 4-bit shifter of 8 to 23 units, three-stage ring starved on its pull-up, tapered edge restorer | VDD VSS VCTRL VMID C0 C1 C2 C3 IBIAS OUT |
| silo_phase | non-overlapping two-phase generator with complements, current-limited by res_high_po | VDD VSS CLK PH1 PH1B PH2 PH2B |
| silo_comp | preamplifier on VDD with its tail and drains switched off by EN and loads of twenty L = 20 um units, StrongARM latch and SR latch behind a PMOS header, output held low when off | VDD VSS EN CLK INP INN OUT IBIAS |
| silo_cal | successive-approximation start-up logic | clk por_n comp_out code[3:0] comp_en comp_clk precharge cal_done |

The bench feeds 2 nA into the OTA's IBIAS and 3 nA into each of the others, all from the same VDD
source as the circuit, so the supply current includes them.

The leaf schematics were first placed by short scripts during the first cut. Those scripts were not
kept, and the `.sch` files are maintained as sources in xschem from now on.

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
the clean-clone `.ci/run` of 242c1f8 (`signoff run signoff/silo.toml`), unless a row says otherwise.
What is not met or not built is listed in `signoff/pending`, which CI prints.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| locked frequency | 32.768 kHz within 3 % | 32.631 kHz | tt | met on the extracted core |
| locked | 1 | 1 / 1 / 1 | tt / ss / ff | met |
| lock_cycles | at most 400 cycles | 240 / 255 / 258 | tt / ss / ff | met |
| supply current while locked | at most 220 nA (stretch 130) | 104.93 nA | tt | met, stretch met |
| drift over 0 to 70 C at 1.8 V | at most 0.75 % (stretch 0.3) | 0.005 / 0.261 / 0.314 % | tt / ss / ff | met, stretch missed at ff |
| line sensitivity, 1.5 to 1.95 V | at most 1 %/V | 0.428 %/V | tt | met |
| null imbalance, 3 sigma of 20 samples | at most 2 % | 1.121 % | ss, 1.5 V | met |
| reg_top phase margin | at least 55 deg | 87.1 / 87.3 / 87.7 deg | tt / ss / ff | met, loaded by silo_bridge |
| reg_bot phase margin | at least 55 deg | 95.6 / 95.6 / 96.0 deg | tt / ss / ff | met, loaded by silo_bridge |
| model against transistors | at most 0.3 % | 0.045 / 0.047 / 0.037 % | tt / ss / ff | met (model against a held run of the transistors at the code the model's search chose) |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | Icarus | met |
| flow violations, setup / hold slack | 0, at least 0 ns | 0, 7994.6 / 0.117 ns | slow and fast Liberty, 5 % derate | met |
| loop crossover (project row) | 200 to 420 Hz | 287.7 / 323.3 / 238.6 Hz | tt / ss / ff | met |
| loop phase margin (project row) | at least 60 deg | 70.4 / 63.5 / 76.6 deg | tt / ss / ff | met |
| OTA start-up, half output current (project row) | at most 2 ms after the ramp | 0.56 / 0.90 / 0.66 ms | tt / ss / ff | met |
| VCTRL step at comparator power-down (project row) | within 1 mV | 0.22 / 0.06 / 0.15 mV | tt / ss / ff | met (schematic comparator, 36 pF load) |
| core null (silo_core row) | 32.768 kHz within 3 % | 32.697 kHz | tt | met on the extracted core |

The power-up bench picks code 1000 at every corner, as did all six fixed-seed mismatch samples of the
calibration at tt and ff (`signoff sim signoff/silo.toml calibrate --corner C --samples 3`, outside CI), and the locked power-ups of the CI run of 242c1f8 run at 32.631, 26.184
and 42.238 kHz at tt, ss and ff, with single cycles scattered by 0.044, 0.043 and 0.009 % rms over their
last 100 cycles. Drawing the core lowered the tt lock by about 2.3 %, because C_SW carries 31 fF of wiring
and its four units more perimeter than the estimate (33.254 kHz on the schematic before).

The held benches calibrate once at 27 C and 1.8 V through the logic, hold the code and run each
condition for 150 cycles, one after another, from an operating point with the rails at their targets,
released from VMID after 16 cycles (the ff run at 70 C was continued for 150 more). No resistor that
carries DC current is res_xhigh_po, so these figures do not rest on a temperature coefficient that the
models drop.

| held run (kHz), CI of 242c1f8 | code | 0 C | 27 C | 70 C | drift | Delta V at 0 / 27 / 70 C (mV) |
|---|---|---|---|---|---|---|
| tt | 1000 | 32.621 | 32.619 | 32.618 | 0.005 % | 779.4 / 780.6 / 782.9 |
| ss | 1000 | 26.147 | 26.189 | 26.120 | 0.261 % | 786.8 / 788.4 / 791.4 |
| ff | 1100 | 42.259 | 42.308 | 42.440 | 0.314 % | 768.2 / 768.7 / 770.3 |

Earlier runs of the same regulators with a 10 pF capacitor on reg_top gave 0.082, 0.101 and 0.319 %. A
held drift run at tt of that version outside CI, with the length of the two remaining res_xhigh_po
bodies (the input filters, which carry no DC current) scaled per temperature by the kit card's tc1 and
tc2, gave 32.623, 32.613 and 32.616 kHz at 0, 27 and 70 C, a drift of 0.031 % against 0.082 % unscaled.

With the replica regulators of an earlier revision the same benches gave 0.081, 0.178 and 0.194 %, but
the replica and a bleeder were res_xhigh_po, and with the kit card's coefficient applied the tt run
drifted -0.78 % at 70 C. reg_bot's 4:5 pair puts V_BOT about 12 mV above its reference (0.312 V at tt), a
PTAT shift that halves Delta V's rise as the bridge current falls with temperature; reg_top's pair is
equal (V_TOP 1.098 V at tt), because with a 4:5 pair there too the drift at ff was 0.314 %. Delta V is
786 mV at tt. reg_dv gives a Delta V span of 3.4, 4.3 and 2.7 mV over 0 to 70 C and 4.6, 4.7 and 4.5 mV
over 1.5 to 1.95 V at tt, ss and ff, against 5 and 6 mV (`signoff sim signoff/silo.toml reg_dv --corner
C` on this revision).

| held run at tt, 27 C (kHz) | 1.5 V | 1.8 V | 1.95 V | line |
|---|---|---|---|---|
| CI of 242c1f8 | 32.682 | 32.619 | 32.639 | 0.428 %/V |

The supply current excludes the logic, which runs as a Verilator model in d_cosim. After calibration its clock keeps running,
and OpenSTA on the routed netlist at tt, clocked at 32.768 kHz with every data input static, gives
48.7 nW, about 27 nA (`make logic-power`), so the whole product draws about 158 nA. Its leakage is 0.6 nW
(`flow.leakage_nw`). The noise estimate (`doc/noise.md`) is recorded apart, because ngspice's devices
are silent in transient.

| block figure | tt | ss | ff |
|---|---|---|---|
| OTA designed offset, from the model bench (mV) | 33.85 | 31.15 | 38.33 |
| bridge gain (V per unit of frequency) / pole (Hz) | 0.1986 / 1132 | 0.1988 / 915 | 0.1981 / 1440 |
| OTA transconductance (nS) / phase lag at crossover (deg) | 47.6 / 2.4 | 50.9 / 2.8 | 42.7 / 2.1 |
| VCO relative gain at code 8 (1/V) | 7.24 | 8.74 | 5.83 |
| VCO at VMID, codes 0 / 8 / 15, from the model bench (kHz) | 17.89 / 31.51 / 41.98 | 13.78 / 25.39 / 34.90 | 25.94 / 43.76 / 57.11 |
| effective C_SW, from the model bench (pF) | 2.048 | 2.308 | 1.804 |

The bridge, OTA and VCO-gain rows come from the loop bench of the full run (extracted core), the others
from the model bench's block runs. The duty, comparator, rail and crossing figures of earlier revisions
are in `doc/failures.md` and `doc/design_review.rst`; their benches were not rerun on this revision.

### Crossings

Each block's short bench and one power-up ran once at the crossings, outside CI, on this revision (the
equal reg_top pair, the Verilator logic, the power-up ended at the 416th edge at trtol 1), one run at a
time for the blocks (`make crossings`) and the three power-ups side by side (`signoff sim
build/dev/crossings.toml tran --corner C`, the configuration that `make crossings` writes). Every figure
is of the extracted core where the bench holds it and of the other blocks' schematics.

| figure | ss, 1.5 V, 0 C, res and cap low | ff, 1.95 V, 70 C, res and cap high | ff, 1.5 V, 70 C |
|---|---|---|---|
| power-up: locked frequency, code, lock_cycles | 44.948 kHz, 1111, 233 | 24.514 kHz, 0000, 247 | 42.159 kHz, 1010, 263 |
| power-up: supply current, cycle scatter | 106.9 nA, 0.10 % | 114.1 nA, 0.08 % | 111.2 nA, 0.08 % |
| loop crossover (Hz) / margin (deg) | 418.4 / 67.7 | 187.5 / 73.7 (misses 200 Hz) | 240.0 / 76.4 |
| bridge lock (kHz) against VCO codes 0 / 8 / 15 at VMID (kHz) | 44.29 against 13.78 / 25.18 / 34.57 | 24.23 against 25.91 / 43.05 / 56.47 | 41.52 against 23.55 / 38.12 / 49.80 |
| null, 3 sigma of 20 samples (%) | 1.121 | 1.276 | 1.245 |
| pm_top / pm_bottom (deg) | 88.8 / 97.6 | 86.1 / 94.9 | 87.5 / 96.7 |
| Delta V span over 0 to 70 C / over 1.5 to 1.95 V (mV) | 2.4 / 5.7 | 4.8 / 3.9 | 3.1 / 4.5 |
| rails settled, top / bottom (ms) | 1.16 / 1.39 | 1.49 / 1.78 | 1.15 / 1.38 |
| ota_start (ms) | 0.90 | 0.67 | 0.62 |
| comp_step_off (mV) | 0.08 | 0.12 | 0.00 |
| lock shift against duty (% per %) | -0.176 | -0.168 | -0.177 |
| VCO and phase current at code 8 (nA), OUT duty (%) | 15.9, 36.2 | 59.0, 33.1 | 28.3, 33.4 |

Every power-up locked within the 400-cycle row. At ss with res and cap low the bridge balances above
code 1111's frequency at VMID, so the search ends on 1111 and the loop holds VCTRL above VMID; at ff with
res and cap high it balances below code 0000's, and the loop holds VCTRL below VMID. The loop's crossover
at ff with res and cap high, 187.5 Hz, misses the project's 200 Hz floor (crossings in
`signoff/pending`); its margin there is 73.7 deg and that power-up locked at cycle 247.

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
| logic | command, Icarus | reset test of `rtl/silo_cal.sv` |
| flow | command `flow/run_flow.sh`, `silo.flow` | the logic through the stock ORFS flow: routing and antenna violations, worst setup and hold slack at the slow and fast Liberty corners with a 5 % derate, leakage at tt |
| noise | command `silo.noise` | period jitter and Allan deviation of the locked loop, estimated from `.noise` of the bridge, OTA and VCO bias chain |
| core_null | deck, in `signoff/silo_core.toml` | clock frequency at which the extracted bridge and OTA balance between ideal rails |

The supply current is read as charge. A sense source sits behind the bench's decoupling capacitor and a
current-controlled source integrates its current on 1 nF, so a single-point spike of the branch current
adds only its own charge to the window.

The measurements in `silo/` (edges, cycle frequencies, the lock count exactly as the lock_cycles row
defines it, window means, the current from charge) have pytest tests in `tests/` on synthetic waveforms
described in `tests/cases/`.

## CPU time

The power-up bench runs at chgtol = 1e-16 and abstol = 1e-15. At the default tolerances single locked
cycles scattered by 0.17 % rms, which put two late cycles of a drawn-core power-up just outside the 0.5 %
lock window. The convergence run of the schematic at tt against the defaults:

| tolerances | locked frequency | cycle scatter | lock_cycles | idd | CPU, 480 cycles |
|---|---|---|---|---|---|
| default, gear | 33.254 kHz | 0.168 % | 392 | 130.53 nA | 788 s (1.64 s a cycle) |
| chgtol = 1e-16, abstol = 1e-15 | 33.276 kHz | 0.050 % | 240 | 129.46 nA | 1,512 s (3.15 s a cycle) |

The held benches keep the default tolerances, because their figures are 20-cycle means whose error from
the scatter is about 0.04 %. A held run at tt, 0 C at the tight tolerances read 33.265 kHz against
33.276 kHz (0.03 % apart), with 0.12 % scatter against 0.19 %, for 468 s against 242 s of CPU. The 1 s a
cycle target is not met and stays in `signoff/pending`.

| bench | CPU time, one corner | where measured |
|---|---|---|
| tran | about 25 minutes (3.2 s a cycle) | convergence run above; on a loaded machine the three corners ran past a 30-minute wall limit, so the bench allows 90 minutes |
| drift | about 17 minutes: a 209-cycle calibration and three 150-cycle held runs at about 1.55 s a cycle, one after another | `signoff sim signoff/silo.toml drift --corner C` |
| line | 19 minutes (1,135 s of CPU) with the held runs one after another, on the previous regulators | `signoff sim signoff/silo.toml line` |
| model | 349, 349 and 557 s at tt, ss and ff (user plus system), with no calibration of the transistors | `time signoff sim signoff/silo.toml model --corner C`, three corners at once |
| loop | about 70 s | `signoff sim ... loop --corner C` |
| null | about 17 s for 20 samples | `signoff sim ... null --corner ss --samples 20 --at vdd=1.5` |
| flow | about 1.7 minutes | `signoff sim signoff/silo.toml flow` |
| reg, ota_start, comp, core_null, faults | a few seconds to about two minutes each | `signoff run` |

`.ci/run` of 242c1f8 in a clean clone with an empty HOME, on an otherwise idle 8-core machine, took
30 minutes 59 seconds and 183 CPU-minutes (181.7 user, 1.7 system) and ended SIGNOFF PASS for both
configurations, over the 150 CPU-minutes that a 2-core machine needs (ci-cost in `signoff/pending`).
An earlier `.ci/run` in a clean clone with an empty HOME (revision 1dc1aef, with the replica regulators) took 41 minutes 10 seconds on 8 cores, shared with a few short design runs, and
232 CPU-minutes, and ended SIGNOFF PASS for both configurations: 19 of 19 spec items and 3 faults for
`signoff/silo.toml`, DRC, LVS, extraction, 2 spec items and the layout fault for `signoff/silo_core.toml`.
By this revision's 183 CPU-minutes a pass needs about 92 minutes on 2 cores. The power-up bench at its
tight tolerances is most of it.

## Datasheet

`doc/datasheet.md` lists every row of both configurations with its corner, its figure and its source, and
shows the drift, line and power-up curves. `make datasheet` writes it from the tables of the last
`signoff run` (a fresh clone runs sign-off first). The committed copy comes from the CI run above.
