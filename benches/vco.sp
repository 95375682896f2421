SILO VCO with phase generator: frequency against code, relative gain, output edge and duty, current

.param vctl = 0.75
.param c0 = 0 c1 = 0 c2 = 0 c3 = 1

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VIDD vdd vdut 0
IBV vdut ibias 3n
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
XVCO vdut 0 vctrl vmid c0 c1 c2 c3 ibias clk silo_vco
XPH vdut 0 clk ph1 ph1b ph2 ph2b silo_phase

* switch gate loads of the bridge
CL1 ph1 0 10f
CL2 ph1b 0 10f
CL3 ph2 0 10f
CL4 ph2b 0 10f

* CYCLE COUNTER
* The divider output rises at the first output cycle and falls after 15, which ends each run.
aclk [clk vdut] [clkd one] sense
.model sense adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
acount clkd cntd divider
.model divider d_fdiv(div_factor=1000 high_cycles=15 i_count=0)
aarm one cntd NULL NULL armd armdb latch
.model latch d_dff
acnt [cntd armd] [cnt armed] level
.model level dac_bridge(out_low=0 out_high=1)

.ic v(xvco.r1)=0

* The cells' nodes hold a few fF, so charge tolerance must sit far below the default to resolve the
* edges, and gear integration avoids trapezoidal ringing on the supply current.
.option chgtol=1e-16 abstol=1e-15 method=gear

.control
set num_threads=1
save v(vdut) v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) i(vidd) v(cnt) v(armed)

* FREQUENCY AGAINST CODE AT VMID
foreach code 0 7 8 15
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
  tran 10n 20m 0 1u
  let vh = v(vdut)[0] / 2
  meas tran ta when v(clk)=$&vh rise=4
  meas tran tb when v(clk)=$&vh rise=14
  let freq = 10 / (tb - ta) / 1000
  echo f_code{$code}_khz = $&freq
  set f{$code} = $&freq
end

* SUPPLY CURRENT AND EDGES AT CODE 1000
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 1
reset
stop when v(armed) > 0.5 when v(cnt) < 0.5
tran 10n 20m 0 1u
let vs = v(vdut)[0]
let vh = vs / 2
let vlo = 0.1 * vs
let vhi = 0.9 * vs
meas tran ta when v(clk)=$&vh rise=4
meas tran tb when v(clk)=$&vh rise=14
meas tran iavg avg i(vidd) from=$&ta to=$&tb
let idd = iavg * 1e9
echo idd_na = $&idd
meas tran r10 when v(clk)=$&vlo rise=10
meas tran r90 when v(clk)=$&vhi rise=10
meas tran f90 when v(clk)=$&vhi fall=10
meas tran f10 when v(clk)=$&vlo fall=10
let rise = (r90 - r10) * 1e9
let fall = (f10 - f90) * 1e9
let edge = rise
if fall > rise
  let edge = fall
end
echo edge_ns = $&edge

* DUTY
meas tran hr when v(clk)=$&vh rise=10
meas tran hf when v(clk)=$&vh fall=1 td=$&hr
meas tran hn when v(clk)=$&vh rise=11
let duty = (hf - hr) / (hn - hr) * 100
echo duty_pct = $&duty

* NON-OVERLAP
meas tran a1 when v(ph1)=$&vlo fall=10
meas tran a2 when v(ph2)=$&vlo rise=1 td=$&a1
meas tran b1 when v(ph2)=$&vlo fall=10
meas tran b2 when v(ph1)=$&vlo rise=1 td=$&b1
meas tran c1 when v(ph1b)=$&vhi rise=10
meas tran c2 when v(ph2b)=$&vhi fall=1 td=$&c1
meas tran d1 when v(ph2b)=$&vhi rise=10
meas tran d2 when v(ph1b)=$&vhi fall=1 td=$&d1
let gap = (a2 - a1) * 1e9
let g = (b2 - b1) * 1e9
if g < gap
  let gap = g
end
let g = (c2 - c1) * 1e9
if g < gap
  let gap = g
end
let g = (d2 - d1) * 1e9
if g < gap
  let gap = g
end
echo gap_ns = $&gap

* RELATIVE GAIN AND MONOTONICITY
foreach v 0.74 0.76 0.45 0.6 0.9 1.05
  alterparam vctl = $v
  reset
  stop when v(armed) > 0.5 when v(cnt) < 0.5
  tran 10n 20m 0 1u
  let vh = v(vdut)[0] / 2
  meas tran ta when v(clk)=$&vh rise=4
  meas tran tb when v(clk)=$&vh rise=14
  let freq = 10 / (tb - ta) / 1000
  set fv{$v} = $&freq
end
let krel = ($fv0.76 - $fv0.74) / 0.02 / $f8
echo krel_per_v = $&krel
let mono = 0
if $fv0.45 < $fv0.6
  if $fv0.6 < $fv0.74
    if $fv0.76 < $fv0.9
      if $fv0.9 < $fv1.05
        let mono = 1
      end
    end
  end
end
echo f_vctrl_low_khz = $fv0.45
echo f_vctrl_high_khz = $fv1.05
echo monotonic = $&mono
.endc

.end
