SILO held run: the calibrated code from its operating point, precharged, then released
.include $ROOT/spice/silo_core.spice
.include $ROOT/spice/silo_top.spice
.include $ROOT/benches/silo_env.inc

* PRECHARGED START
* Every source starts at its final value, so the rails and biases start from the operating point
* that calibration left them in, and the comparator is off, as after calibration.
.param settled=1
.ic v(xsilo.xvco.r1)=0 v(charge)=0 v(xsilo.vtop)=1.1 v(xsilo.vbot)=0.3

* HELD CODE
* The code reaches the VCO through the same kit buffers that the logic drives.
.param code=8
vc3 l_c3 0 {vdd * floor(code / 8)}
vc2 l_c2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc1 l_c1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc0 l_c0 0 {vdd * (code - 2 * floor(code / 2))}
xout_c3 l_c3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xout_c2 l_c2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xout_c1 l_c1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xout_c0 l_c0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
vcomp_en l_comp_en 0 0
xout_en l_comp_en 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_1
rcomp_clk comp_clk 0 10k

* RELEASE
* PRECHARGE holds VCTRL at VMID for the first 16 output edges, while REF settles to its ripple.
* A continued run (precharged=0) starts VCTRL, REF and the OTA inputs where the run before it ended, by
* .ic, and never precharges.
.param precharged=1
apre [q4 q5 q6 q7] d_pre count_nor
.model count_nor d_nor
apre_level [d_pre] [l_precharge] hold_level
.model hold_level dac_bridge(out_low=0 out_high={vdd * precharged} t_rise=1n t_fall=1n)
xout_pre l_precharge 0 0 vdd vdd precharge sky130_fd_sc_hd__buf_1

* RUN END
* The 150th output edge: 128 + 16 + 4 + 2.
aend [q7 q4 q2 q1] d_end count_and
aend_level [d_end] [run_end] count_level

* Gear integration keeps trapezoidal ringing off the supply current. The charge and current
* tolerances stay at their defaults, as in the power-up bench.
.option method=gear

.control
set num_threads=1
save v(clk_out) v(xsilo.vtop) v(xsilo.vbot) v(xsilo.vctrl) v(xsilo.xcore.xbridge.ref) v(xsilo.xcore.inp) v(xsilo.xcore.inn) v(run_end)
+ @m.xsilo.xreg_top.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsilo.xreg_top.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
stop when v(run_end) > 0.5
tran 10n 20m 0 1u
* CPU time of the run, which the bench prints per output cycle.
rusage time
wrdata held.txt v(clk_out) v(xsilo.vtop) v(xsilo.vbot) v(xsilo.vctrl) v(xsilo.xcore.xbridge.ref) v(xsilo.xcore.inp) v(xsilo.xcore.inn)
+ @m.xsilo.xreg_top.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsilo.xreg_top.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
