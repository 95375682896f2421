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
