SILO bridge against clock duty: INP minus INN at 35, 50 and 65 % duty of a 32.768 kHz clock

.param duty = 0.5
.param fclk = 32768
.param cycles = 80

* RAILS AND CLOCK
VDD vdd 0 {vdd}
VTOP vtop 0 1.1
VBOT vbot 0 0.3
VCK clk_src 0 pulse(0 {vdd} 0 1n 1n {duty / fclk} {1 / fclk})
xbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* DEVICES UNDER TEST
xphase vdd 0 clk ph1 ph1b ph2 ph2b silo_phase
xbridge vtop vbot inp inn ph1 ph1b ph2 ph2b 0 silo_bridge

* OTA input gates
CIP inp 0 50f
CIN inn 0 50f

.option method=gear

.control
set num_threads=1
save v(inp) v(inn) v(clk)
let period = 1 / 32768
let tstop = 80 * period
let tfrom = 60 * period

* IMBALANCE AGAINST DUTY
* REF settles with a time constant of a few hundred microseconds, so the mean is taken over
* cycles 60 to 80.
foreach d 0.35 0.5 0.65
  alterparam duty = $d
  reset
  tran 10n $&tstop 0 1u
  let diff = v(inp) - v(inn)
  meas tran dmean avg diff from=$&tfrom to=$&tstop
  let mv = dmean * 1000
  set m{$d} = $&mv
end
echo delta_35_mv = $m0.35
echo delta_50_mv = $m0.5
echo delta_65_mv = $m0.65

* 2 mV at the OTA input moves the lock by 1 % of frequency.
let slope = ($m0.65 - $m0.35) / 30
let shift = slope / 2
echo delta_mv_per_pct = $&slope
echo duty_shift_pct_per_pct = $&shift
.endc

.end
