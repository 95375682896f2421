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
in `spice/`. The start-up logic `rtl/silo_cal.sv` runs inside ngspice through d_cosim (Icarus), and
reaches the analog blocks only through the kit's `sky130_fd_sc_hd__buf_1`.

| cell | contents | ports |
|---|---|---|
| silo_bridge | divider of 8 res_high_po segments (5 MOhm each), R_REF of 18 res_high_po segments and one res_generic_po (18.2 MOhm), C_SW of 2 pF with its two switches, C_IN of 10 pF and matched 20 MOhm, 2 pF filters on both OTA inputs | VTOP VBOT INP INN PH1 PH1B PH2 PH2B VSS |
| silo_ota | subthreshold folded cascode, nfet_01v8_lvt pair of 6 units against 2, folding sources of two W = 20 um units each with a start-up pull-down on their bias, C_FILT of 36 pF, precharge switch | VDD VSS INP INN OUT IBIAS PRECHARGE VMID |
| silo_reg_top | NMOS-input OTA follower, 40 pF output capacitor, feed-forward source from a res_xhigh_po replica, VREF follower for start-up | VDD VSS VREF OUT IBIAS |
| silo_reg_bot | PMOS-input OTA follower, 100 pF output capacitor, feed-forward sink mirrored from the pair | VDD VSS VREF OUT IBIAS |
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

Every figure below comes from the schematics (no layout is drawn yet), from `signoff sim
signoff/silo.toml BENCH --corner C` runs of this revision unless a row names another run. CI reruns the
locked rows and the project's rows in `signoff run`. What is not met or not built is listed in
`signoff/pending`, which CI prints.

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| locked frequency | 32.768 kHz within 3 % | 33.254 kHz | tt | schematic | met on the schematic; the extracted core is not drawn yet |
| locked | 1 | 1 / 1 / 1 | tt / ss / ff | schematic | met |
| lock_cycles | at most 400 cycles | 392 / 256 / 262 | tt / ss / ff | schematic | met, with 8 cycles to spare at tt |
| supply current while locked | at most 220 nA (stretch 130) | 130.53 nA | tt | schematic | met, stretch missed by 0.5 nA |
| drift over 0 to 70 C | at most 0.75 % | no figure | all | schematic | the held runs do not settle to 0.1 % in 150 cycles (pending) |
| line sensitivity | at most 1 %/V | no figure | tt | schematic | the 1.8 V held run does not settle (pending); 0.434 %/V on the previous netlist |
| null imbalance, 3 sigma of 20 samples | at most 2 % | 0.845 % | ss | schematic | met (`--samples 20 --at vdd=1.5`) |
| reg_top phase margin | at least 55 deg | 66.5 to 68.5 deg | all | schematic | met |
| reg_bot phase margin | at least 55 deg | 104.1 to 110.4 deg | all | schematic | met |
| loop crossover (project row) | 200 to 420 Hz | 282 / 320 / 237 Hz | tt / ss / ff | schematic | met |
| loop phase margin (project row) | at least 60 deg | 71.9 / 65.3 / 77.6 deg | tt / ss / ff | schematic | met |
| OTA start-up, half output current (project row) | at most 2 ms after the ramp | 0.64 / 0.76 / 0.59 ms | tt / ss / ff | schematic | met |
| VCTRL step at comparator power-down (project row) | within 1 mV | 0.43 / 0.13 / 0.30 mV | tt / ss / ff | schematic | met |
| unknown outputs after reset | 0 | 0 | one run | Icarus | met |
| model against transistors, logic bench, flow | | not built | | | pending |

The search picks code 1000 at every corner in the power-up bench. The lock sits 1.5 % above 32.768 kHz
at tt because the bridge's balance follows the clock's duty (0.177 % of frequency per percent, duty bench)
and OUT has a duty near 36 %. Single cycles of a locked power-up scatter by 0.168, 0.150 and 0.170 % rms at
tt, ss and ff (last 100 cycles), against 0.106 % at tt before this revision, and a late cycle outside
0.5 % is what puts lock_cycles at 392 at tt. At the first comparator strobe V_TOP is 4.7, 4.3 and 7.2 mV
below its final value and V_BOT 1.2, 1.4 and 2.0 mV above it, and the OTA drives 0.61 to 0.83 nA into
C_FILT (tt, ss, ff; `strobe_*` figures of the power-up bench).

The held runs start from an operating point with the rails at their targets, precharge VCTRL for 16
cycles and run 150 cycles in all. The VCO's frequency at VMID rises about 20 % from 27 to 70 C, so a held
run at another temperature starts far from lock, and together with the cycle scatter the last 20 cycles
do not always agree with the 20 before them to 0.1 %. The bench then voids its figure rather than report
an unsettled one. On the previous netlist (before the shifter capacitors) the line bench settled at every
supply and gave 33.318, 33.253 and 33.283 kHz at 1.5, 1.8 and 1.95 V, 0.434 %/V. The step bench (the
next code up, released from VMID) gave 7.0 % overshoot and 66 cycles to settle within 0.5 % for a -6.7 %
step at tt on an earlier netlist of this revision, whose divider was still res_xhigh_po.

| block figure | tt | ss | ff |
|---|---|---|---|
| pair offset at 0 / 27 / 70 C (mV) | 31.10 / 33.85 / 38.37 | 31.15 / 33.90 / 38.41 | 31.06 / 33.82 / 38.33 |
| slope factor n | 1.191 | 1.193 | 1.190 |
| bridge gain (V per unit of frequency) / pole (Hz) | 0.1986 / 1180 | 0.1988 / 956 | 0.1981 / 1499 |
| OTA transconductance (nS) / phase lag at crossover (deg) | 47.5 / 1.9 | 50.8 / 2.2 | 42.7 / 1.6 |
| VCO at VMID, codes 0 / 8 / 15 (kHz) | 18.50 / 32.12 / 43.08 | 14.19 / 25.93 / 35.64 | 26.61 / 44.25 / 58.06 |
| VCO relative gain at code 8 (1/V) | 3.51 | 4.25 | 2.86 |
| OUT duty (%) | 35.85 | 36.26 | 33.10 |
| lock shift against duty (% per %) | -0.177 | -0.173 | -0.179 |
| silo_vco and silo_phase current (nA) | 27.6 | | |
| rails settled after the ramp, top / bottom (ms) | 1.34 / 1.18 | 1.61 / 1.38 | 1.39 / 1.12 |
| comparator offset, 3 sigma of 20 samples (mV) | 0.896 | 0.902 | 0.918 |
| comparator decision after the clock, 2 mV input (ns) | 0.33 | 48 | 0.14 |
| comparator current on / off (nA) | 31.3 / 0.011 | 30.1 / 0.008 | 41.3 / 0.022 |

The bridge, OTA gain and VCO gain rows come from the loop bench, the VCO code and duty rows from the vco
and duty benches (tt of this revision, ss and ff of the previous phase generator, whose resistors were
res_xhigh_po), the rails from rail_start, and the pair offset from the ota_offset runs of the first
landing (the OTA is unchanged since). The current of silo_vco and silo_phase rose from 24.3 to 27.6 nA at
tt with the res_high_po limiters, whose own capacitance lengthens the phase generator's edges.

### Crossings

Each block's short benches ran once at the crossings, outside CI, with the corners of a development
configuration (ss with res and cap low, ff with res and cap high, ff at 1.5 V and 70 C).

| figure | ss, res and cap low | ff, res and cap high | ff, 1.5 V |
|---|---|---|---|
| loop crossover (Hz) / margin (deg) | 415 / 69.3 | 189 / 74.5 (misses 200 Hz) | 234 / 77.6 |
| bridge lock (kHz) against VCO code 15 at VMID (kHz) | 44.5 against 35.6 (cannot lock) | 24.6 against 58.1 | 41.7 against 50.6 |
| null, 3 sigma of 20 samples (%) | 0.845 | 0.917 | 0.900 |
| pm_top / pm_bottom (deg) | 69.6 / 108.6 | 64.8 / 106.7 | 68.8 / 111.4 |
| rails settled, top / bottom (ms) | 1.46 / 0.90 | 2.49 / 1.64 | 1.09 / 1.00 |
| ota_start (ms) | 0.76 | 0.61 | 0.61 |
| comp_step_off (mV) | 0.16 | 0.24 | 0.00 |
| lock shift against duty (% per %) | -0.177 | -0.170 | -0.178 |

The power-ups at the crossings are not run yet.

## Set-up

The tools come with the machine: ngspice 45 with d_cosim, xschem, Icarus Verilog, Magic, netgen, KLayout,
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
| `make cosim` | the start-up logic compiled for d_cosim (`build/cosim/silo_cal_cosim.vvp`) |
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
| tran | deck `benches/tran.sp`, post `silo.post` | supply ramp, calibration through the logic and lock; freq_khz, code, locked, lock_cycles, idd_na, the cycle scatter, and the rails and OTA output current at the first strobe |
| drift, line, step | command `silo.held` | calibrate once through the logic at 27 C and 1.8 V (`benches/calibrate.sp`, ended at CAL_DONE), then hold the code and run 0, 27 and 70 C, or 1.5, 1.8 and 1.95 V, or the next code up, for 150 cycles from an operating point with the rails at their targets, released from VMID after 16 cycles; Delta V at each condition, and overshoot and settling cycles for step. A run that still moves by more than 0.1 % over 20 cycles (a least-squares line through its last 60 cycles) is continued for 150 more from where it ended; if it still moves, the figure is void |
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

The whole circuit costs about 1.4 s of one core for each output cycle: the power-ups took 788, 676 and
796 s of CPU for 480 cycles at tt, ss and ff (1.64, 1.41 and 1.66 s a cycle with up to twelve simulations
sharing the 8 cores), and 669 and 654 s at tt and ss (1.40 and 1.37 s) on the previous netlist with fewer
runs beside them. The first landing cost 4.3 s a cycle. The 1 s target is not met and stays in
`signoff/pending`. Merging the VCO's parallel units was tried and not taken (`doc/failures.md`).

| bench | CPU time, one corner | where measured |
|---|---|---|
| tran | 11 to 13 minutes | `signoff sim signoff/silo.toml tran --corner C` of this revision |
| drift, line | 1.57 s an output cycle for drift at tt (565 s for the 209-cycle calibration and one held run), 1.55 s at ff (789 s, two held runs), 1.38 s at ss on the netlist before the shifter capacitors (705 s, two held runs), 1.52 s for line at tt (775 s, two held runs); about 13 to 15 minutes a corner when all three held runs settle | `signoff sim signoff/silo.toml drift` and `line` of this revision, on a shared machine |
| calibrate | not measured: two of the three samples at each of tt and ff stopped early (time-reversal errors, one time-out), so their CPU is not a per-cycle figure | `signoff sim ... calibrate --samples 3` |
| step | 1.5 s an output cycle at ff (549 s for 359 cycles); about 12 minutes at tt on an earlier netlist of this revision | `signoff sim ... step --corner C` |
| loop | about 70 s | `signoff sim ... loop --corner C` |
| null | about 17 s for 20 samples | `signoff sim ... null --corner ss --samples 20 --at vdd=1.5` |
| reg, ota_start, comp, duty, rail_start | a few seconds to about a minute each | design runs |
| vco | about 2.5 minutes | `signoff sim ... vco --corner tt` |

`.ci/run` of this revision in a clean clone with an empty HOME took 12 minutes 19 seconds and 77
CPU-minutes on 8 cores and ended SIGNOFF OPEN, with 12 of 19 spec items passed. The drift and line benches
stopped early there, at their first unsettled held run. When every held run settles they cost about
15 minutes a corner, so a pass needs about 130 CPU-minutes, near 70 minutes on 2 cores, inside the
120-minute limit.
