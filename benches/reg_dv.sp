SILO regulators, bridge voltage against temperature and supply

* SUPPLY, BIAS AND REFERENCES
Vdd vdd 0 {vdd}
Ibias_top vdd ibias_top 3n
Ibias_bot vdd ibias_bot 3n
Vref_top ref_top 0 1.1
Rref_top ref_top vref_top 100k
Vref_bot ref_bot 0 0.3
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

.control
set num_threads=1
save vtop vbot

* SUPPLY AT THE CORNER TEMPERATURE
dc vdd 1.5 1.95 0.05
let dv = 1000*(v(vtop)-v(vbot))
meas dc dv_v150_mv find dv at=1.5
meas dc dv_v180_mv find dv at=1.8
meas dc dv_v195_mv find dv at=1.95
let dv_vdd_dev_mv = max(abs(dv_v150_mv-dv_v180_mv), abs(dv_v195_mv-dv_v180_mv))
print dv_vdd_dev_mv

* TEMPERATURE AT THE CORNER SUPPLY
dc temp 0 70 1
let dv = 1000*(v(vtop)-v(vbot))
meas dc dv_t0_mv find dv at=0
meas dc dv_t27_mv find dv at=27
meas dc dv_t70_mv find dv at=70
let dv_temp_dev_mv = max(abs(dv_t0_mv-dv_t27_mv), abs(dv_t70_mv-dv_t27_mv))
print dv_temp_dev_mv
.endc
.end
