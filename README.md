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

RESULTS_TABLE

## Set-up

The tools come with the machine: ngspice 45 with d_cosim, xschem, Icarus Verilog, the SKY130 PDK under
`$PDK_ROOT` and the sign-off command `signoff`, which this project needs. Only `SIGNOFF PASS` on the last
line of `signoff run` is a sign-off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

    make tran CORNER=ss VDD=1.5 TEMP=0   # the whole oscillator on transistors, ramp to lock
    make test                            # pytest, then signoff run on each configuration in signoff/

`.ci/run` installs the Python packages, runs `make test` from a clean build and prints `signoff/pending`.
