SILO model parameters: VCO frequency and OUT duty at VMID for every code, and against VCTRL at code 1000

.param vctl = 0.75
.param c0 = 0 c1 = 0 c2 = 0 c3 = 1

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
IBV vdd ibias 3n
VCT vct 0 {vctl}
RCT vct vctrl 100k
VMD vmd 0 0.75
RMD vmd vmid 100k

* CODE
VC0 c0s 0 {c0*vdd}
VC1 c1s 0 {c1*vdd}
VC2 c2s 0 {c2*vdd}
VC3 c3s 0 {c3*vdd}
RC0 c0s c0 10k
RC1 c1s c1 10k
RC2 c2s c2 10k
RC3 c3s c3 10k

* DEVICES UNDER TEST
XVCO vdd 0 vctrl vmid c0 c1 c2 c3 ibias clk silo_vco
XPH vdd 0 clk ph1 ph1b ph2 ph2b silo_phase

* switch gate loads of the bridge
CL1 ph1 0 10f
CL2 ph1b 0 10f
CL3 ph2 0 10f
CL4 ph2b 0 10f

* CYCLE COUNTER
* The divider output rises at the first output cycle and falls after 9, which ends each run.
aclk [clk vdd] [clkd one] sense
.model sense adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
acount clkd cntd divider
.model divider d_fdiv(div_factor=1000 high_cycles=9 i_count=0)
aarm one cntd NULL NULL armd armdb latch
.model latch d_dff
acnt [cntd armd] [cnt armed] level
.model level dac_bridge(out_low=0 out_high=1)

.ic v(xvco.r1)=0

* The whole-circuit benches' settings, because the model is compared with held runs made with them.
* The vco bench's tighter charge tolerance gives OUT 0.6 % more duty and 1.1 % less frequency at ff,
* which moves the lock by 0.1 %.
.option method=gear

.control
set num_threads=1
save v(clk) v(cnt) v(armed)
let vh = 0
let ta = 0
let tb = 0
let tf = 0
let tn = 0
let k = 0
let kn = 0
let share = 0
let freq = 0
let duty = 0

* FREQUENCY AND DUTY AGAINST CODE AT VMID
* Four cycles from the fourth rising edge on, after the ring's uneven start. The duty is OUT's
* share of each cycle above VDD/2.
foreach code 0 4 8 12 15
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  reset
  stop when v(armed) > 0.5 when v(cnt) < 0.5
  tran 10n 30m 0 1u
  let vh = v(vdd)[0] / 2
  meas tran ta when v(clk)=$&vh rise=4
  meas tran tb when v(clk)=$&vh rise=8
  let freq = 4 / (tb - ta)
  let share = 0
  let k = 4
  while k < 8
    meas tran ta when v(clk)=$&vh rise=$&k
    meas tran tf when v(clk)=$&vh fall=1 td=$&ta
    let kn = k + 1
    meas tran tn when v(clk)=$&vh rise=$&kn
    let share = share + (tf - ta) / (tn - ta) / 4
    let k = k + 1
  end
  let duty = 100 * share
  echo f_code{$code}_hz = $&freq
  echo duty_code{$code}_pct = $&duty
end

* AGAINST VCTRL AT CODE 1000
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 1
foreach v 0.45 0.7 0.725 0.775 0.8 1.05
  alterparam vctl = $v
  reset
  stop when v(armed) > 0.5 when v(cnt) < 0.5
  tran 10n 30m 0 1u
  let vh = v(vdd)[0] / 2
  meas tran ta when v(clk)=$&vh rise=4
  meas tran tb when v(clk)=$&vh rise=8
  let freq = 4 / (tb - ta)
  let share = 0
  let k = 4
  while k < 8
    meas tran ta when v(clk)=$&vh rise=$&k
    meas tran tf when v(clk)=$&vh fall=1 td=$&ta
    let kn = k + 1
    meas tran tn when v(clk)=$&vh rise=$&kn
    let share = share + (tf - ta) / (tn - ta) / 4
    let k = k + 1
  end
  let duty = 100 * share
  echo f_vctrl{$v}_hz = $&freq
  echo duty_vctrl{$v}_pct = $&duty
end
.endc
.end
