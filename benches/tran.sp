SILO power-up: supply ramp, calibration and lock on transistors
.include $ROOT/spice/silo_core.spice
.include $ROOT/spice/silo_top.spice
.include $ROOT/benches/silo_env.inc
.include $ROOT/benches/silo_logic.inc
.model calibration d_cosim simulation="$ROOT/build/cosim/silo_cal_cosim.so"

* RUN END
* The 416th output edge from the start of the ramp: 256 + 128 + 32. The lock row's limit is 400 cycles,
* and a lock by cycle 375 still leaves the 40 cycles that the lock test holds it for.
aend [q8 q7 q5] d_end count_and
aend_level [d_end] [run_end] count_level

* Gear integration keeps trapezoidal ringing off the supply current. At the default charge and current
* tolerances single locked cycles scattered by 0.17 % rms, numerical error that the 0.5 % lock test read
* as lost lock. At 1e-16 C and 1e-15 A they scatter by 0.01 %.
.option method=gear chgtol=1e-16 abstol=1e-15

.control
set num_threads=1
save v(clk_out) v(cal_done) v(c3) v(c2) v(c1) v(c0) v(charge) v(comp_clk) v(xsilo.vtop) v(xsilo.vbot) v(xsilo.vctrl) v(run_end)

* RAMP AND SEARCH
* The logic's XSPICE devices make ngspice force trtol to 1. Up to CAL_DONE the run only has to reach the
* logic's code, as the calibration bench does, so trtol is 3 there (ramp and search took 446 to 498 s of
* CPU of 1,012 to 1,146 s a run at tt, ss and ff, development runs in doc/failures.md).
set xtrtol=3
stop when v(cal_done) > 0.7
* A print step of 0.1 us or more gave thousands of rejected steps while the supply sat near 0 V.
tran 10n 40m 0 1u
echo cal_done_reached
rusage time accept rejected

* LOCK
* From CAL_DONE on the lock test reads every cycle, so trtol is back at 1: at 2 or 3 the ff power-up's
* locked cycles scattered by 0.14 % rms, with single cycles up to 0.45 % off, against 0.01 % at 1
* (doc/failures.md).
delete all
set xtrtol=1
option trtol=1
stop when v(run_end) > 0.5
resume
rusage time totiter traniter tranpoints accept rejected
wrdata tran.txt v(clk_out) v(cal_done) v(c3) v(c2) v(c1) v(c0) v(charge) v(comp_clk) v(xsilo.vtop) v(xsilo.vbot) v(xsilo.vctrl)
.endc
.end
