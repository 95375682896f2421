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

* BRIDGE WITH ITS SWITCHED ARM AT ITS AVERAGE
* The bridge itself, as benches/loop_ac.sp has it: both switches held open, and the C_SW arm replaced
* by its average, a res_high_po resistor of 1/(f C_SW) from REF to V_BOT (15.26 MOhm at 32.768 kHz and
* the drawn 2.00 pF), which follows the resistor corner as the lock does.
VPH1 ph1 0 0
VPH1B ph1b 0 pwl(0 0 {ramp} {vdd})
VPH2 ph2 0 0
VPH2B ph2b 0 pwl(0 0 {ramp} {vdd})
Vsense_top vtop bridge_top 0
Vsense_bot bridge_bot vbot 0
Xbridge bridge_top bridge_bot inp inn ph1 ph1b ph2 ph2b 0 silo_bridge
Xarm xbridge.ref bridge_bot 0 sky130_fd_pr__res_high_po_0p35 L=15340 mult=1 m=1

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
