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
| silo_ota | subthreshold folded cascode, nfet_01v8_lvt pair of 6 units against 2, single W = 40 um folding sources with a start-up pull-down on their bias, C_FILT of 18 pF, precharge switch | VDD VSS INP INN OUT IBIAS PRECHARGE VMID |
| silo_reg_top | NMOS-input OTA follower, 40 pF output capacitor, feed-forward source from a res_xhigh_po replica, VREF follower for start-up | VDD VSS VREF OUT IBIAS |
| silo_reg_bot | PMOS-input OTA follower, 100 pF output capacitor, feed-forward sink mirrored from the pair | VDD VSS VREF OUT IBIAS |
| silo_vco | pair referenced to VMID, 4-bit shifter of 8 to 23 units, three-stage ring starved on its pull-up, tapered edge restorer | VDD VSS VCTRL VMID C0 C1 C2 C3 IBIAS OUT |
| silo_phase | non-overlapping two-phase generator with complements, current-limited by res_high_po | VDD VSS CLK PH1 PH1B PH2 PH2B |
| silo_comp | preamplifier on VDD with its tail and drains switched off by EN and loads of twenty L = 20 um units, StrongARM latch and SR latch behind a PMOS header, output held low when off | VDD VSS EN CLK INP INN OUT IBIAS |
| silo_cal | successive-approximation start-up logic | clk por_n comp_out code[3:0] comp_en comp_clk precharge cal_done |

The bench feeds 2 nA into the OTA's IBIAS and 3 nA into each of the others, all from the same VDD
source as the circuit, so the supply current includes them.

The leaf schematics were first placed by short scripts during the first cut. Those scripts were not
kept, and the `.sch` files are maintained as sources in xschem from now on.

## Results

Every figure below comes from the schematics (no layout is drawn yet), from `signoff sim
signoff/silo.toml BENCH --corner tt,ss,ff` runs of this revision (`--samples 20 --at vdd=1.5` for null,
`benches/long.toml` for drift and line). CI reruns the locked rows in `signoff run`. What is not met or
not built is listed in `signoff/pending`, which CI prints.

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| locked frequency | 32.768 kHz within 3 % | 33.270 kHz | tt | schematic | met on the schematic; the extracted core is not drawn yet |
| locked | 1 | 1 / 1 / 1 | tt / ss / ff | schematic | met |
| lock_cycles | at most 400 cycles | 262 / 260 / 355 | tt / ss / ff | schematic | met |
| supply current while locked | at most 220 nA (stretch 130) | 127.1 nA | tt | schematic | met, stretch met |
| drift over 0 to 70 C | at most 0.75 % | not measured | all | schematic | held-code bench outside CI; held runs lose the rails (below) |
| line sensitivity | at most 1 %/V | not measured | tt | schematic | held-code bench outside CI; 33.320 kHz at 1.5 V, the other supplies not finished |
| null imbalance, 3 sigma of 20 samples | at most 2 % | 1.314 % | ss | schematic | met |
| reg_top phase margin | at least 55 deg | 65.8 to 68.0 deg | all | schematic | met |
| reg_bot phase margin | at least 55 deg | 118.5 to 129.2 deg | all | schematic | met |
| OTA start-up, half output current (project row) | at most 2 ms after the ramp | 0.64 / 0.76 / 0.59 ms | tt / ss / ff | schematic | met |
| VCTRL step at comparator power-down (project row) | within 1 mV | 0.53 / 0.35 / 0.34 mV | tt / ss / ff | schematic | met |
| unknown outputs after reset | 0 | 0 | one run | Icarus | met |
| model against transistors, logic bench, flow | | not built | | | pending |

The search picks code 1000 at every corner. The lock sits 1.5 % above 32.768 kHz at tt because the
bridge's balance follows the clock's duty (about 0.18 % of frequency per percent), and OUT has a duty
near 36 %. A 50 % clock is the open repair. The power-up at ss and ff locks at the bridge's own
frequency for those corners (26.871 and 42.820 kHz), which the specification does not bound.

The held-code runs of `make drift` and `make line` at tt calibrated on code 1000 at 33.270 kHz. The
1.5 V held run locked at 33.320 kHz with Delta V at 796.7 mV. The 0 C held run locked at 33.29 kHz and
then, at about 7.9 ms, left the supply range on both rails, and earlier held runs with the comparator
never enabled lost V_TOP regulation 1 to 2 ms after their release, so there is no drift or line figure
yet. The drift bench's calibration at ss and ff (1.8 V, 27 C) stopped on "timestep too small". These
are listed in `signoff/pending` and `doc/failures.md`.

| block figure | tt | ss | ff |
|---|---|---|---|
| pair offset at 0 / 27 / 70 C (mV) | 31.10 / 33.85 / 38.37 | 31.15 / 33.90 / 38.41 | 31.06 / 33.82 / 38.33 |
| slope factor n | 1.191 | 1.193 | 1.190 |
| R_REF at 27 C (MOhm) | 18.21 | 20.10 | 16.05 |
| frequency predicted by R_REF and the offset, 27 C (kHz) | 32.53 | 29.48 | 36.92 |
| drift that it predicts, 0 to 70 C (%) | 0.127 | 0.134 | 0.124 |
| OTA transconductance (nS) and its phase lag at 420 Hz (deg) | 47.5 / 2.78 | 50.8 / 2.88 | 42.7 / 2.89 |
| Delta V at 27 C (mV) | 797.2 | 795.8 | 797.0 |
| Delta V, largest change over 0 to 70 C (mV) | 2.40 | 2.11 | 3.52 |
| Delta V, largest change over 1.5 to 1.95 V (mV) | 1.99 | 1.93 | 2.02 |
| VCO at VMID, codes 0 / 8 / 15 (kHz) | 18.49 / 32.11 / 43.07 | 14.19 / 25.94 / 35.65 | 26.60 / 44.23 / 58.05 |
| VCO relative gain at code 8 (1/V) | 3.49 | 4.22 | 2.84 |
| OUT edge (ns) | 14.3 | 5.1 | 13.0 |
| silo_vco and silo_phase current (nA) | 24.3 | 14.3 | 52.7 |
| non-overlap gap (ns) | 20.0 | 33.4 | 13.9 |
| comparator offset, nominal (mV) | 0.021 | 0.126 | 0.033 |
| comparator decision after the clock edge, 2 mV input (ns) | 0.27 | 1.7 | 0.14 |
| comparator current on / off (nA) | 31.6 / 0.011 | 30.1 / 0.008 | 42.0 / 0.022 |

The OTA, bridge_tc, Delta V and comparator figures are from `signoff sim signoff/silo.toml ota_offset
bridge_tc reg_dv comp --corner tt,ss,ff` of this revision, ota_ac from design runs of the same OTA. The
VCO figures are from the first landing's runs, on the same silo_vco and silo_phase. The bridge_tc frequency uses the drawn 2 pF, so it omits the MIM corner and the
switches' parasitics, which is why the locked ss and ff frequencies differ from it. The kit's
res_xhigh_po has no temperature coefficient in ngspice, so only R_REF's TC and the pair's offset act on
the predicted drift.

## Set-up

The tools come with the machine: ngspice 45 with d_cosim, xschem, Icarus Verilog, the SKY130 PDK under
`$PDK_ROOT` and the sign-off command `signoff`, which this project needs. Only `SIGNOFF PASS` on the last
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
| `make drift CORNER=tt`, `make line` | the held-code drift and line benches, outside CI (see below) |

## Benches

| bench | kind | what it shows |
|---|---|---|
| tran | deck `benches/tran.sp`, post `silo.post` | supply ramp, calibration through the logic and lock; freq_khz, code, locked, lock_cycles, idd_na |
| drift, line | command `silo.held` | calibrate once at 27 C and 1.8 V, then hold the code and run 0 and 70 C, or 1.5 and 1.95 V, released from VMID at 4 ms and ended on the 256th output edge; Delta V at each condition |
| null | deck | INP voltage at which the OTA output crosses VMID, referred to frequency, over mismatch |
| reg | deck | each regulator's phase margin at the locked operating point, the switched arm replaced by its average resistor |
| ota_start | deck | time after the supply ramp at which the OTA's output current reaches half its final value |
| ota_ac | deck | the OTA's transconductance and its phase lag at 420 Hz, the top of the loop's crossover range |
| ota_offset, bridge_tc | decks | the 3:1 pair's designed offset and slope factor at 0, 27 and 70 C, and the frequency it predicts with R_REF |
| reg_dv | deck | Delta V over temperature and supply |
| vco | deck | frequency at VMID for codes 0, 7, 8 and 15, relative gain, OUT edge, current of silo_vco and silo_phase |
| comp | deck | comparator offset, decision time, VCTRL step at power-down and power-up on an 18 pF MIM load fed through 1 GOhm, current on and off |
| logic | command, Icarus | reset test of `rtl/silo_cal.sv` |

The supply current is read as charge. A sense source sits behind the bench's decoupling capacitor and a
current-controlled source integrates its current on 1 nF, so a single-point spike of the branch current
adds only its own charge to the window.

The measurements in `silo/` (edges, cycle frequencies, the lock count exactly as the lock_cycles row
defines it, window means, the current from charge) have pytest tests in `tests/` on synthetic waveforms
described in `tests/cases/`.

## CPU time

The whole circuit costs 1.39 to 1.48 s of one core for each output cycle, from the timed power-up runs
below (480 cycles each, gear integration, default tolerances, with the XSPICE devices forcing trtol to
1). The first landing cost 4.3 s. Most of the saving comes from fewer res_xhigh_po bodies (70 down to
31) and an OTA of 20 MOSFETs in place of about 125. The 1 s target is not met yet and stays in
`signoff/pending`. The cycles of a locked power-up scatter by 0.106 % rms at tt, which keeps the lock
test's 0.5 % clear.

| bench | CPU time, one corner | where measured |
|---|---|---|
| tran | 11.8, 11.1 and 11.5 minutes at tt, ss and ff (1.48, 1.39 and 1.44 s an output cycle), with up to six simulations sharing the 8 cores | `signoff sim signoff/silo.toml tran --corner C` of this revision |
| drift, line (tt) | about 12 minutes for the calibration and 5 to 6 minutes for each held run of 256 cycles (1.2 to 1.45 s an output cycle) | `signoff sim benches/long.toml drift` and `line` of this revision |
| null | about 14 s for 20 samples on 2 jobs | `signoff sim ... null --corner ss --samples 20 --at vdd=1.5 -j 2` of this revision |
| reg, ota_start, ota_ac | 1 to 5 s each | design runs |
| comp | 6 s | `signoff sim ... comp --corner tt` of this revision |
| ota_offset, bridge_tc, reg_dv | 17 s, 34 to 63 s, 2 to 8 s | design runs of the first landing |
| vco | about 5 minutes | design runs of the first landing |
| logic | about 1 s | design runs |

CI runs the three power-up runs side by side and the short benches around them, so on 8 cores it takes
about as long as the slowest power-up. Two `.ci/run` passes of this revision in a clean clone with an empty HOME
took 14 and 12 minutes (41 and 36 CPU-minutes) on 8 cores, the first shared with four other
simulations, and ended SIGNOFF OPEN. On 2 cores the power-ups run two at a time, about
35 minutes, inside the 120-minute limit. The drift and line benches stay outside CI for now. Each needs a
power-up and three held runs, about 30 minutes a corner, and both are still open.
