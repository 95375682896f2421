SILO regulators, rail start-up from the supply ramp

* SUPPLY, BIAS AND REFERENCES
* Ramps as in the whole-circuit benches.
.param ramp=100u
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Ibias_top vdd ibias_top pwl(0 0 {ramp} 3n)
Ibias_bot vdd ibias_bot pwl(0 0 {ramp} 3n)
Vref_top ref_top 0 pwl(0 0 {ramp} 1.1)
Rref_top ref_top vref_top 100k
Vref_bot ref_bot 0 pwl(0 0 {ramp} 0.3)
Rref_bot ref_bot vref_bot 100k

* REGULATORS
Xtop vdd 0 vref_top vtop ibias_top silo_reg_top
Xbot vdd 0 vref_bot vbot ibias_bot silo_reg_bot

* BRIDGE AT ITS AVERAGE
Vsense_top vtop bridge_top 0
Vsense_bot bridge_bot vbot 0
Xbridge bridge_top bridge_bot 0 bridge_average

.subckt bridge_average top bot vss
* divider, 8 x 5 MOhm
Xd1 top d1 vss sky130_fd_pr__res_xhigh_po_0p35 L=678 mult=1 m=1
Xd2 d1 d2 vss sky130_fd_pr__res_xhigh_po_0p35 L=678 mult=1 m=1
Xd3 d2 d3 vss sky130_fd_pr__res_xhigh_po_0p35 L=678 mult=1 m=1
Xd4 d3 tap vss sky130_fd_pr__res_xhigh_po_0p35 L=678 mult=1 m=1
Xd5 tap d5 vss sky130_fd_pr__res_xhigh_po_0p35 L=678 mult=1 m=1
Xd6 d5 d6 vss sky130_fd_pr__res_xhigh_po_0p35 L=678 mult=1 m=1
Xd7 d6 d7 vss sky130_fd_pr__res_xhigh_po_0p35 L=678 mult=1 m=1
Xd8 d7 bot vss sky130_fd_pr__res_xhigh_po_0p35 L=678 mult=1 m=1
* R_REF, 18 MOhm
Xr1 top r1 vss sky130_fd_pr__res_high_po_0p35 L=3010 mult=1 m=1
Xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 L=3010 mult=1 m=1
Xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 L=3010 mult=1 m=1
Xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 L=3010 mult=1 m=1
Xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 L=3010 mult=1 m=1
Xr6 r5 inp vss sky130_fd_pr__res_high_po_0p35 L=3010 mult=1 m=1
* C_SW arm at 1/(f C_SW), 32.768 kHz and 2 pF, 15.3 MOhm
Xs1 inp s1 vss sky130_fd_pr__res_high_po_0p35 L=3070 mult=1 m=1
Xs2 s1 s2 vss sky130_fd_pr__res_high_po_0p35 L=3070 mult=1 m=1
Xs3 s2 s3 vss sky130_fd_pr__res_high_po_0p35 L=3070 mult=1 m=1
Xs4 s3 s4 vss sky130_fd_pr__res_high_po_0p35 L=3070 mult=1 m=1
Xs5 s4 bot vss sky130_fd_pr__res_high_po_0p35 L=3070 mult=1 m=1
* rail capacitance, C_SW and switch junctions
Xct top vss sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1
Xcb bot vss sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1
.ends

.option method=gear

.control
set num_threads=1
save vtop vbot
tran 10n 8m 0 1u

* SETTLING
* Each rail's final value is its mean over the last millisecond, and its settling time the last
* moment, counted from the end of the ramp, at which it was 1 mV away from that value.
meas tran vtop_final avg v(vtop) from=7m to=8m
meas tran vbot_final avg v(vbot) from=7m to=8m
let err_top = abs(v(vtop) - vtop_final)
let err_bot = abs(v(vbot) - vbot_final)
meas tran t_top when err_top=1m cross=last
meas tran t_bot when err_bot=1m cross=last
* The ramp ends at 100 us.
let settle_top_ms = 1000*(t_top - 100u)
let settle_bot_ms = 1000*(t_bot - 100u)
print vtop_final vbot_final settle_top_ms settle_bot_ms
.endc
.end
