SILO drawn core: clock frequency at which the bridge and OTA balance, between ideal rails

.param fclk = 32768
.param duty = 0.64
.param gap = 200n

* RAILS, BIAS AND PRECHARGE
VDD vdd 0 {vdd}
VTOP vtop 0 1.1
VBOT vbot 0 0.3
IB vdd ibias 2n
VMID vmid 0 0.75
VPRE pre_src 0 pwl(0 {vdd} 1.5m {vdd} 1.501m 0)
xbpre pre_src 0 0 vdd vdd precharge sky130_fd_sc_hd__buf_1

* NON-OVERLAPPING PHASES
* PH2 connects C_SW to REF for 36 % of the period, the VCO output's high time at tt, and PH1
* empties it into VBOT for the other 64 %, each less the two 200 ns gaps. With these phases the
* schematic balances within 0.1 % of the whole circuit's lock.
VPH1 ph1_src 0 pulse(0 {vdd} {gap} 1n 1n {duty / fclk - 2 * gap} {1 / fclk})
VPH1B ph1b_src 0 pulse({vdd} 0 {gap} 1n 1n {duty / fclk - 2 * gap} {1 / fclk})
VPH2 ph2_src 0 pulse(0 {vdd} {duty / fclk + gap} 1n 1n {(1 - duty) / fclk - 2 * gap} {1 / fclk})
VPH2B ph2b_src 0 pulse({vdd} 0 {duty / fclk + gap} 1n 1n {(1 - duty) / fclk - 2 * gap} {1 / fclk})
xb1 ph1_src 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_1
xb2 ph1b_src 0 0 vdd vdd ph1b sky130_fd_sc_hd__buf_1
xb3 ph2_src 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_1
xb4 ph2b_src 0 0 vdd vdd ph2b sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xcore vdd 0 vtop vbot ph1 ph1b ph2 ph2b ibias precharge vmid vctrl silo_core

.option method=gear

.control
set num_threads=1
save v(vctrl)

* OUTPUT SLOPE AT TWO CLOCKS
* VCTRL is held at VMID for 1.5 ms while REF settles (about 80 us a time constant), then the
* OTA integrates the bridge's imbalance on C_FILT. The slope falls as the clock rises, and the
* null is where the line through the two slopes crosses zero.
let f_low = 31000
let f_high = 34500
foreach f 31000 34500
  alterparam fclk = $f
  reset
  tran 20n 3m 0 2u
  meas tran v_start find v(vctrl) at=1.8m
  meas tran v_end find v(vctrl) at=3m
  let slope = (v_end - v_start) / 1.2m
  set slope_{$f} = $&slope
end
let slope_low = $slope_31000
let slope_high = $slope_34500
let f_null_khz = (f_low - slope_low * (f_high - f_low) / (slope_high - slope_low)) / 1000
let slope_low_v_per_s = slope_low
let slope_high_v_per_s = slope_high
print slope_low_v_per_s slope_high_v_per_s f_null_khz
.endc

.end
