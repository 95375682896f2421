SILO comparator: input offset by binary search, decision time, kickback, VCTRL step at enable and disable, current when enabled and when off

.param vin = 0.75
.param en0 = 1
.param en1 = 1
.param en2 = 1
.param ck = 1

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VIC vdd vcmp 0
IBC vdd ibias 3n

* ENABLE AND CLOCK
* EN steps from en0 to en1 at 5 us and to en2 at 205 us. CLK rises at 5 us when ck is 1.
VEN ens 0 pwl(0 {en0*vdd} 5u {en0*vdd} 5.002u {en1*vdd} 205u {en1*vdd} 205.002u {en2*vdd})
REN ens en 10k
VCK cks 0 pulse(0 {ck*vdd} 5u 2n 2n 15.26u 30.52u)
RCK cks clk 10k

* INPUTS
* INP is the loop's VCTRL node: the 36 pF of C_FILT, fed by the OTA's high output impedance.
* INN sits on the VMID reference.
VP vps 0 {vin}
RP vps inp 1g
XCF1 inp 0 sky130_fd_pr__cap_mim_m3_1 W=94.72 L=94.72 MF=1 m=1
XCF2 inp 0 sky130_fd_pr__cap_mim_m3_1 W=94.72 L=94.72 MF=1 m=1
VN vns 0 0.75
RN vns inn 100k

* DEVICE UNDER TEST
XC vcmp 0 en clk inp inn out ibias silo_comp
CO out 0 5f

.option chgtol=1e-16 abstol=1e-15 method=gear

.control
set num_threads=1
save v(out) v(inp) v(xc.op) v(xc.om) i(vic)

* OFFSET SEARCH
let low = -0.02
let high = 0.02
let step = 0
while step < 14
  let middle = (low + high) / 2
  let vtest = 0.75 + middle
  alterparam vin = $&vtest
  reset
  tran 20n 19u 0 200n
  meas tran vo find v(out) at=18u
  if vo > 0.5
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high) / 2 * 1000
echo offset_mv = $&offset

* DECISION TIME AT 2 MV OVERDRIVE
let half = 0.5 * v(vcmp)[0]
set halfv = $&half
let vtest = 0.752
alterparam vin = $&vtest
reset
tran 2n 19u 0 2n
meas tran tup when v(xc.om)=$halfv fall=1 from=5u
let rise = (tup - 5.001e-6) * 1e6
echo decide_up_us = $&rise
let vtest = 0.748
alterparam vin = $&vtest
reset
tran 2n 19u 0 2n
meas tran tdn when v(xc.op)=$halfv fall=1 from=5u
let fall = (tdn - 5.001e-6) * 1e6
echo decide_down_us = $&fall

* KICKBACK AND CURRENT, ENABLED
alterparam vin = 0.75
reset
tran 20n 36u 0 200n
meas tran kmax max v(inp) from=4u to=36u
meas tran kmin min v(inp) from=4u to=36u
let kick = (kmax - kmin) * 1e6
echo kick_uv = $&kick
meas tran ion avg i(vic) from=4.99u to=35.51u
let on = ion * 1e9
echo idd_on_na = $&on

* VCTRL STEP WHEN EN FALLS AND WHEN IT RISES AGAIN, CLK LOW
alterparam ck = 0
alterparam en1 = 0
reset
tran 20n 405u 0 500n
meas tran von find v(inp) at=4.9u
meas tran voff find v(inp) at=204.9u
meas tran vagain find v(inp) at=405u
let soff = (voff - von) * 1000
let son = (vagain - voff) * 1000
echo step_off_mv = $&soff
echo step_on_mv = $&son

* VCTRL STEP WHEN EN RISES AFTER A LONG TIME OFF
* The pair's island has leaked to its DC level, as at power-up.
alterparam en0 = 0
alterparam en1 = 1
reset
tran 20n 205u 0 500n
meas tran vcold find v(inp) at=4.9u
meas tran vwarm find v(inp) at=205u
let scold = (vwarm - vcold) * 1000
echo step_on_cold_mv = $&scold

* CURRENT AND OUTPUT, OFF
* The logic holds CLK low once EN is low, so the current is taken with CLK low and the output is
* checked with CLK running.
alterparam en0 = 0
alterparam en1 = 0
alterparam en2 = 0
reset
tran 20n 36u 0 200n
meas tran ioff avg i(vic) from=4.99u to=35.51u
let off = ioff * 1e9
echo idd_off_na = $&off
alterparam ck = 1
reset
tran 20n 36u 0 200n
meas tran vout max v(out) from=1u to=36u
echo out_off_v = $&vout
.endc

.end
