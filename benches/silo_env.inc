* Bench around silo_top: ramped supply, references and bias currents, with a cycle counter on the output.
* With settled=1 every source starts at its final value, so a run starts from the operating point.
* Every bench current is taken from vdd, so the supply source carries all of it.

.param ramp=100u settled=0
.param ib_ota=2n ib_top=3n ib_bot=3n ib_vco=3n ib_comp=3n

* SUPPLY
* The decoupling capacitor sits ahead of the sense source, so only the circuit's own current is
* integrated. The supply current is read as charge, because single-point spikes of the branch
* current spoiled a window mean of it.
vsupply supply 0 pwl(0 {settled * vdd} {ramp} {vdd})
rsupply supply vdd_source 1
csupply vdd_source 0 1n
vsense vdd_source vdd 0

* SUPPLY CHARGE
* v(charge) is the charge drawn through vsense, in units of 1 nC per volt.
fcharge 0 charge vsense 1
ccharge charge 0 1n
rcharge charge 0 1e14

* REFERENCES
vref_top ref_top_src 0 pwl(0 {settled * 1.1} {ramp} 1.1)
rref_top ref_top_src vref_top 100k
vref_bot ref_bot_src 0 pwl(0 {settled * 0.3} {ramp} 0.3)
rref_bot ref_bot_src vref_bot 100k
vref_mid ref_mid_src 0 pwl(0 {settled * 0.75} {ramp} 0.75)
rref_mid ref_mid_src vmid 100k

* BIAS CURRENTS
iota vdd ib_ota pwl(0 {settled * ib_ota} {ramp} {ib_ota})
itop vdd ib_top pwl(0 {settled * ib_top} {ramp} {ib_top})
ibot vdd ib_bot pwl(0 {settled * ib_bot} {ramp} {ib_bot})
ivco vdd ib_vco pwl(0 {settled * ib_vco} {ramp} {ib_vco})
icomp vdd ib_comp pwl(0 {settled * ib_comp} {ramp} {ib_comp})

* OSCILLATOR
xsilo vdd 0 vref_top vref_bot vmid ib_ota ib_top ib_bot ib_vco ib_comp
+ c0 c1 c2 c3 precharge comp_en comp_clk comp_out clk_out silo_top

* LOGIC INPUT LOAD
* Single-threshold bridges: a two-level adc_bridge passes 0, X, 1 on a slow edge, which Icarus counts as two rising edges.
xin_clk clk_out 0 0 vdd vdd clk_logic sky130_fd_sc_hd__buf_1
xin_comp comp_out 0 0 vdd vdd comp_logic sky130_fd_sc_hd__buf_1
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
aclock [clk_logic] [d_clk] to_logic

* CYCLE COUNTER
apull count_one count_pullup
.model count_pullup d_pullup
.model count_toggle d_tff(ic=0)
acount0 count_one d_clk NULL NULL q0 q0b count_toggle
acount1 count_one q0b NULL NULL q1 q1b count_toggle
acount2 count_one q1b NULL NULL q2 q2b count_toggle
acount3 count_one q2b NULL NULL q3 q3b count_toggle
acount4 count_one q3b NULL NULL q4 q4b count_toggle
acount5 count_one q4b NULL NULL q5 q5b count_toggle
acount6 count_one q5b NULL NULL q6 q6b count_toggle
acount7 count_one q6b NULL NULL q7 q7b count_toggle
acount8 count_one q7b NULL NULL q8 q8b count_toggle
.model count_and d_and
.model count_level dac_bridge(out_low=0 out_high=1)
