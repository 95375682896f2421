SILO held run: the calibrated code from sources, precharged, then released
.include $ROOT/spice/silo_core.spice
.include $ROOT/spice/silo_top.spice
.include $ROOT/benches/silo_env.inc

* HELD CODE AND PRECHARGE
* The code reaches the VCO through the same kit buffers that the logic drives.
* Release after the rails have settled, about 3.5 ms after the ramp at tt.
.param code=8 release=4m
vc3 l_c3 0 pwl(0 0 {ramp} {vdd * floor(code / 8)})
vc2 l_c2 0 pwl(0 0 {ramp} {vdd * (floor(code / 4) - 2 * floor(code / 8))})
vc1 l_c1 0 pwl(0 0 {ramp} {vdd * (floor(code / 2) - 2 * floor(code / 4))})
vc0 l_c0 0 pwl(0 0 {ramp} {vdd * (code - 2 * floor(code / 2))})
vpre l_precharge 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 1n} 0)
xout_c3 l_c3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xout_c2 l_c2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xout_c1 l_c1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xout_c0 l_c0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xout_pre l_precharge 0 0 vdd vdd precharge sky130_fd_sc_hd__buf_1
* The comparator is enabled from the end of the ramp to the release, as the logic does. A comparator
* never enabled since power-up let V_TOP run away about 2 ms after the release at tt.
vcomp_en l_comp_en 0 pwl(0 0 {ramp} 0 {ramp + 1n} {vdd} {release} {vdd} {release + 1n} 0)
xout_en l_comp_en 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_1
rcomp_clk comp_clk 0 10k

* RUN END
* The 256th output edge.
aend [q8 q8] d_end count_and
aend_level [d_end] [run_end] count_level

* Gear integration keeps trapezoidal ringing off the supply current. The charge and current
* tolerances stay at their defaults, which cost about 1 % of the ring's free-running frequency
* against 1e-16 and 1e-15 but run the whole circuit 1.5 times faster.
.option method=gear

.control
set num_threads=1
save v(clk_out) v(xsilo.vtop) v(xsilo.vbot) v(run_end)
stop when v(run_end) > 0.5
tran 10n 20m 0 1u
wrdata held.txt v(clk_out) v(xsilo.vtop) v(xsilo.vbot)
.endc
.end
