SILO loop: VCO relative gain at code 1000 from two control voltages about VMID

* SUPPLY, BIAS AND REFERENCES
* The bench supplies vctl.
VDD vdd 0 {vdd}
IBV vdd ibias 3n
VCT vct 0 {vctl}
RCT vct vctrl 100k
VMD vmd 0 0.75
RMD vmd vmid 100k
VHI high 0 {vdd}
RC3 high c3 10k

* VCO AND ITS LOAD
XVCO vdd 0 vctrl vmid 0 0 0 c3 ibias clk silo_vco
XPH vdd 0 clk ph1 ph1b ph2 ph2b silo_phase
CL1 ph1 0 10f
CL2 ph1b 0 10f
CL3 ph2 0 10f
CL4 ph2b 0 10f

* CYCLE COUNTER
* The divider output rises at the first output cycle and falls 40 cycles later, which ends the run.
* The ring starts from its operating point at an uneven pace, so only the last cycles are measured.
aclk [clk vdd] [clkd one] sense
.model sense adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
acount clkd cntd divider
.model divider d_fdiv(div_factor=1000 high_cycles=40 i_count=0)
aarm one cntd NULL NULL armd armdb latch
.model latch d_dff
acnt [cntd armd] [cnt armed] level
.model level dac_bridge(out_low=0 out_high=1)

.option chgtol=1e-16 abstol=1e-15 method=gear

.control
set num_threads=1
save v(clk) v(cnt) v(armed)
stop when v(armed) > 0.5 when v(cnt) < 0.5
tran 10n 50m 0 1u
wrdata vco.txt v(clk)
.endc
.end
