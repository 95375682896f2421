SILO power-up: supply ramp, calibration and lock on transistors
.include $ROOT/spice/silo_core.spice
.include $ROOT/spice/silo_top.spice
.include $ROOT/benches/silo_env.inc

* POWER-ON RESET
.param por_at=150u
vpor por_src 0 pwl(0 0 {por_at} 0 {por_at + 100n} {vdd})
rpor por_src por 10k

* START-UP LOGIC
ain [por comp_logic] [d_por d_comp] to_logic
acal [d_clk d_por d_comp] [d_c3 d_c2 d_c1 d_c0 d_comp_en d_comp_clk d_precharge d_done] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/silo_cal_cosim.vvp"]
aout [d_c3 d_c2 d_c1 d_c0 d_comp_en d_comp_clk d_precharge d_done]
+ [l_c3 l_c2 l_c1 l_c0 l_comp_en l_comp_clk l_precharge l_done] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xout_c3 l_c3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xout_c2 l_c2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xout_c1 l_c1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xout_c0 l_c0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xout_en l_comp_en 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_1
xout_clk l_comp_clk 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_1
xout_pre l_precharge 0 0 vdd vdd precharge sky130_fd_sc_hd__buf_1
xout_done l_done 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_1

* RUN END
* The 480th output edge from the start of the ramp: 256 + 128 + 64 + 32.
aend [q8 q7 q6 q5] d_end count_and
aend_level [d_end] [run_end] count_level

* Gear integration keeps trapezoidal ringing off the supply current. The charge and current
* tolerances stay at their defaults, which cost about 1 % of the ring's free-running frequency
* against 1e-16 and 1e-15 but run the whole circuit 1.5 times faster.
.option method=gear

.control
set num_threads=1
save v(clk_out) v(cal_done) v(c3) v(c2) v(c1) v(c0) v(charge) v(run_end)
stop when v(run_end) > 0.5
* A print step of 0.1 us or more gave thousands of rejected steps while the supply sat near 0 V.
tran 10n 40m 0 1u
wrdata tran.txt v(clk_out) v(cal_done) v(c3) v(c2) v(c1) v(c0) v(charge)
.endc
.end
