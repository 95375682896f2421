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
| silo_bridge | divider of 8 res_xhigh_po segments (5 MOhm each), R_REF of 18 res_high_po segments and one res_generic_po (18.2 MOhm), C_SW of 2 pF with its two switches, C_IN and matched RC filters on both OTA inputs | VTOP VBOT INP INN PH1 PH1B PH2 PH2B VSS |
| silo_ota | subthreshold folded cascode, nfet_01v8_lvt pair of 6 units against 2, C_FILT of 18 pF, precharge switch | VDD VSS INP INN OUT IBIAS PRECHARGE VMID |
| silo_reg_top | NMOS-input OTA follower, 40 pF output capacitor, feed-forward source from a res_xhigh_po replica | VDD VSS VREF OUT IBIAS |
| silo_reg_bot | PMOS-input OTA follower, 100 pF output capacitor, feed-forward sink | VDD VSS VREF OUT IBIAS |
| silo_vco | pair referenced to VMID, 4-bit shifter of 8 to 23 units, three-stage ring starved on its pull-up, tapered edge restorer | VDD VSS VCTRL VMID C0 C1 C2 C3 IBIAS OUT |
| silo_phase | non-overlapping two-phase generator with complements | VDD VSS CLK PH1 PH1B PH2 PH2B |
| silo_comp | preamplifier, StrongARM latch, SR latch, PMOS header, output held low when off | VDD VSS EN CLK INP INN OUT IBIAS |
| silo_cal | successive-approximation start-up logic | clk por_n comp_out code[3:0] comp_en comp_clk precharge cal_done |

The bench feeds 2 nA into the OTA's IBIAS and 3 nA into each of the others, all from the same VDD
source as the circuit, so the supply current includes them.

The leaf schematics were first placed by short scripts during the first cut. Those scripts were not
kept, and the `.sch` files are maintained as sources in xschem from now on.

## Results

Every figure below comes from the schematics (no layout is drawn yet). The locked rows are from one
`.ci/run` of this revision in a clean clone (`signoff run signoff/silo.toml`, 32 minutes on 8 cores);
the block figures are from `signoff sim signoff/silo.toml ota_offset bridge_tc reg_dv comp vco
--corner tt,ss,ff` on the same schematics. What is not met or not built is listed in `signoff/pending`,
which CI prints.

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| locked frequency | 32.768 kHz within 3 % | not measured | tt | schematic | power-up run past its 30-minute limit |
| locked, lock_cycles | 1, at most 400 cycles | not measured | all | schematic | tt and ss past the limit; ff stopped at 4.7 ms on "timestep too small" |
| supply current while locked | at most 220 nA | not measured | tt | schematic | as above |
| drift over 0 to 70 C | at most 0.75 % | not run | all | schematic | held-code bench outside CI |
| line sensitivity | at most 1 %/V | not run | tt | schematic | held-code bench outside CI |
| null imbalance, 3 sigma of 20 samples | at most 2 % | 1.104 % | ss | schematic | met |
| reg_top phase margin | at least 55 deg | 66.0 to 68.3 deg | all | schematic | met |
| reg_bot phase margin | at least 55 deg | 118.5 to 129.2 deg | all | schematic | met |
| unknown outputs after reset | 0 | 0 | one run | Icarus | met |
| model against transistors, logic bench, flow | | not built | | | pending |

| block figure | tt | ss | ff |
|---|---|---|---|
| pair offset at 0 / 27 / 70 C (mV) | 31.15 / 33.91 / 38.44 | 31.21 / 33.96 / 38.49 | 31.11 / 33.87 / 38.40 |
| slope factor n | 1.193 | 1.195 | 1.192 |
| R_REF at 27 C (MOhm) | 18.21 | 20.10 | 16.05 |
| frequency predicted by R_REF and the offset, 27 C (kHz) | 32.54 | 29.49 | 36.93 |
| drift that it predicts, 0 to 70 C (%) | 0.121 | 0.127 | 0.120 |
| Delta V at 27 C (mV) | 797.2 | 795.8 | 797.0 |
| Delta V, largest change over 0 to 70 C (mV) | 2.40 | 2.11 | 3.51 |
| Delta V, largest change over 1.5 to 1.95 V (mV) | 1.99 | 1.93 | 2.02 |
| VCO at VMID, codes 0 / 8 / 15 (kHz) | 18.49 / 32.11 / 43.07 | 14.19 / 25.94 / 35.65 | 26.60 / 44.23 / 58.05 |
| VCO relative gain at code 8 (1/V) | 3.49 | 4.22 | 2.84 |
| OUT edge (ns) | 14.3 | 5.1 | 13.0 |
| silo_vco and silo_phase current (nA) | 24.3 | 14.3 | 52.7 |
| non-overlap gap (ns) | 20.0 | 33.4 | 13.9 |
| comparator offset, nominal (mV) | 0.150 | -0.077 | 0.155 |
| comparator current on / off (nA) | 31.3 / 0.008 | 29.6 / 0.006 | 41.5 / 0.017 |

The bridge_tc frequency uses the drawn 2 pF and omits the switches' parasitics. In a design transient
that is not kept in the repository, the bridge clocked at 32.768 kHz by ideal phases balanced within
0.01 % of 32.768 kHz at tt, about 0.7 % above the formula. The kit's res_xhigh_po has no temperature coefficient in ngspice, so only
R_REF's TC and the pair's offset act on the predicted drift.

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
| drift, line | command `silo.held` | calibrate once at 27 C and 1.8 V, then hold the code and run 0 and 70 C, or 1.5 and 1.95 V, for 200 cycles from the precharged state; Delta V at each condition |
| null | deck | INP voltage at which the OTA output crosses VMID, referred to frequency, over mismatch |
| reg | deck | each regulator's phase margin at the locked operating point, the switched arm replaced by its average resistor |
| ota_offset, bridge_tc | decks | the 3:1 pair's designed offset and slope factor at 0, 27 and 70 C, and the frequency it predicts with R_REF |
| reg_dv | deck | Delta V over temperature and supply |
| vco | deck | frequency at VMID for codes 0, 7, 8 and 15, relative gain, OUT edge, current of silo_vco and silo_phase |
| comp | deck | comparator offset and its current on and off |
| logic | command, Icarus | reset test of `rtl/silo_cal.sv` |

The measurements in `silo/` (edges, cycle frequencies, the lock count exactly as the lock_cycles row
defines it, window means) have pytest tests in `tests/` on synthetic waveforms described in
`tests/cases/`.

## CPU time

The whole circuit costs about 4.3 s of one core for each output cycle at tt (300 us from a settled
operating point took 43 s, with gear integration and default tolerances). A power-up of 480 cycles
therefore takes about 35 minutes, beyond the 30-minute limit of its bench, and the held-code drift and
line benches, a power-up and two or three held runs of 200 cycles each, take about an hour a corner.
These two benches are make targets outside CI until the simulation is faster. The CI time is then set
by the three power-up runs, which run side by side and stop at their limit.

| bench | CPU time, one corner | where measured |
|---|---|---|
| tran | over 30 minutes at tt and ss (stopped at the limit), 18 minutes at ff before the timestep failure | `.ci/run` and `signoff sim` runs of this revision |
| null | about 18 s a sample, 20 samples | design runs |
| reg | 1.5 to 5 s | design runs |
| logic | about 1 s | `.ci/run` |
| ota_offset, bridge_tc, reg_dv | 17 s, 34 to 63 s, 2 to 8 s | design runs |
| vco | about 5 minutes | `signoff sim ... vco --corner tt` of this revision |
| comp | about 4 s nominal, 75 s for 20 samples | design runs |

On 2 cores the CI budget is set by the three power-up runs, two at a time, so about 60 minutes for
them plus about 10 minutes for the rest, inside the 120-minute limit. On 8 cores CI took 32 minutes,
just over the 30-minute aim, set by the power-up runs that stop at their limit. The drift and line
benches can come back into CI only once the whole circuit runs several times faster.
