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

* BRIDGE WITH ITS SWITCHED ARM AT ITS AVERAGE
* The bridge itself, as benches/loop_ac.sp has it: both switches held open, and the C_SW arm replaced
* by its average, a res_high_po resistor of 1/(f C_SW) from REF to V_BOT (15.26 MOhm at 32.768 kHz and
* the drawn 2.00 pF), which follows the resistor corner as the lock does.
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
Vsense_top vtop bridge_top 0
Vsense_bot bridge_bot vbot 0
Xbridge bridge_top bridge_bot inp inn ph1 ph1b ph2 ph2b 0 silo_bridge
Xarm xbridge.ref bridge_bot 0 sky130_fd_pr__res_high_po_0p35 L=15340 mult=1 m=1

.control
set num_threads=1
save vtop vbot vref_top vref_bot vsense_top#branch vdd#branch
+ @m.xtop.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtop.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbot.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbot.xm2.msky130_fd_pr__pfet_01v8_lvt[id]

* LOCKED OPERATING POINT
* Each OTA's output mirror is 1:B, so the pair balances at the nominal bridge current and its share is
* the pair's imbalance |I1 - I2| over its tail I1 + I2.
op
let vtop_v = v(vtop)
let vbot_v = v(vbot)
let bridge_na = 1e9*i(vsense_top)
let regs_na = -1e9*i(vdd) - bridge_na - 1e9*(@ibias_top[dc] + @ibias_bot[dc])
let top_tail_na = 1e9*(@m.xtop.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xtop.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let top_out_na = 1e9*(@m.xtop.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xtop.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let bot_tail_na = 1e9*(@m.xbot.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbot.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let bot_out_na = 1e9*(@m.xbot.xm1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xbot.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let top_out_share = abs(top_out_na)/top_tail_na
let bot_out_share = abs(bot_out_na)/bot_tail_na
print vtop_v vbot_v bridge_na regs_na top_tail_na top_out_na top_out_share bot_tail_na bot_out_na bot_out_share

* TOP LOOP
* Each follower closes its loop inside the cell, so the loop gain is taken from the closed-loop
* response as T = H/(1 - H). VREF drives only the input pair.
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
