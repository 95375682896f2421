SILO calibration: supply ramp and the search through the logic, ended once the code is chosen
.include $ROOT/spice/silo_core.spice
.include $ROOT/spice/silo_top.spice
.include $ROOT/benches/silo_env.inc
.include $ROOT/benches/silo_logic.inc
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/silo_cal_cosim.vvp"]

* Settings as in the power-up bench.
.option method=gear

.control
set num_threads=1
save v(clk_out) v(cal_done) v(c3) v(c2) v(c1) v(c0)
stop when v(cal_done) > 0.9
tran 10n 40m 0 1u
wrdata calibrate.txt v(clk_out) v(cal_done) v(c3) v(c2) v(c1) v(c0)
.endc
.end
