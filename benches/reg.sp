SILO regulators, loop gain at the locked operating point

* SUPPLY, BIAS AND REFERENCES
Vdd vdd 0 {vdd}
Ibias_top vdd ibias_top 3n
Ibias_bot vdd ibias_bot 3n
Vref_top ref_top 0 1.1 ac 1
Rref_top ref_top vref_top 100k
Vref_bot ref_bot 0 0.3 ac 0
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
save vtop vbot vref_top vref_bot xtop.y vsense_top#branch vdd#branch
+ @m.xtop.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtop.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtop.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbot.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbot.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbot.xm4.msky130_fd_pr__nfet_01v8_lvt[id]

* LOCKED OPERATING POINT
op
let vtop_v = v(vtop)
let vbot_v = v(vbot)
let bridge_na = 1e9*i(vsense_top)
let regs_na = -1e9*i(vdd) - bridge_na - 1e9*(@ibias_top[dc] + @ibias_bot[dc])
let top_tail_na = 1e9*(@m.xtop.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xtop.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let top_out_na = 1e9*(@m.xtop.xm4.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xtop.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let bot_tail_na = 1e9*(@m.xbot.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbot.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let bot_out_na = 1e9*(@m.xbot.xm4.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xbot.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let top_out_share = abs(top_out_na)/top_tail_na
let bot_out_share = abs(bot_out_na)/bot_tail_na
print vtop_v vbot_v bridge_na regs_na top_tail_na top_out_na top_out_share bot_tail_na bot_out_na bot_out_share

* TOP LOOP
* Each follower closes its loop inside the cell, so the loop gain is taken from the closed-loop
* response as T = H/(1 - H). VREF drives only the input pair, since the replica follows OUT and
* the start-up follower carries picoamperes at this point.
ac dec 20 0.01 1e6
let closed = v(vtop)/v(vref_top)
let loop = closed/(1-closed)
let loop_db = db(loop)
let loop_deg = 180/PI*cph(loop)
meas ac ugf_top_hz when loop_db=0 fall=1
meas ac phase_top find loop_deg at=ugf_top_hz
let pm_top_deg = 180 + phase_top
let dc_gain_top_db = loop_db[0]
print pm_top_deg dc_gain_top_db

* FEED-FORWARD REPLICA LOOP
let closed = v(xtop.y)/v(vtop)
let loop = closed/(1-closed)
let loop_db = db(loop)
let loop_deg = 180/PI*cph(loop)
meas ac ugf_ff_hz when loop_db=0 fall=1
meas ac phase_ff find loop_deg at=ugf_ff_hz
let pm_ff_deg = 180 + phase_ff
print pm_ff_deg

* BOTTOM LOOP
alter @vref_top[acmag]=0
alter @vref_bot[acmag]=1
ac dec 20 0.01 1e6
let closed = v(vbot)/v(vref_bot)
let loop = closed/(1-closed)
let loop_db = db(loop)
let loop_deg = 180/PI*cph(loop)
meas ac ugf_bot_hz when loop_db=0 fall=1
meas ac phase_bot find loop_deg at=ugf_bot_hz
let pm_bot_deg = 180 + phase_bot
let dc_gain_bot_db = loop_db[0]
print pm_bot_deg dc_gain_bot_db
.endc
.end
