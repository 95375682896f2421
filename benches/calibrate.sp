SILO calibration: supply ramp and the search through the logic, ended once the code is chosen
.include $ROOT/spice/silo_core.spice
.include $ROOT/spice/silo_top.spice
.include $ROOT/benches/silo_env.inc
.include $ROOT/benches/silo_logic.inc
.model calibration d_cosim simulation="$ROOT/build/cosim/silo_cal_cosim.so"

* RUN END
* The run ends 2 us after CAL_DONE. The logic clears the last trial bit on the same edge that sets
* CAL_DONE, so a run stopped at CAL_DONE itself read that bit still set.
adone_late d_done d_done_late done_delay
.model done_delay d_buffer(rise_delay=2u fall_delay=2u)
adone_level [d_done_late] [done_late] done_level
.model done_level dac_bridge(out_low=0 out_high=1)

* Gear integration as in the power-up bench. The run's only figure is the chosen code, so trtol is raised
* from the 1 that the logic's XSPICE devices force to 3, which cut the calibration at tt from about 340 to
* 190 s of CPU on the same code.
.option method=gear

.control
set num_threads=1
set xtrtol=3
save v(clk_out) v(cal_done) v(c3) v(c2) v(c1) v(c0) v(done_late)
stop when v(done_late) > 0.5
tran 10n 40m 0 1u
* CPU time of the run, which the held benches print per output cycle.
rusage time
wrdata calibrate.txt v(clk_out) v(cal_done) v(c3) v(c2) v(c1) v(c0)
.endc
.end
