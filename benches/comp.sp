SILO comparator: input offset by binary search, kickback, current when enabled and when off

.param vin = 0.75
.param en = 1

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VIC vdd vcmp 0
IBC vdd ibias 3n

* ENABLE AND CLOCK
VEN ens 0 {en*vdd}
REN ens en 10k
VCK cks 0 pulse(0 {vdd} 5u 2n 2n 15.26u 30.52u)
RCK cks clk 10k

* INPUTS
* INP sits on a stand-in for the loop filter capacitor, INN on the VMID reference.
VP vps 0 {vin}
RP vps inp 100k
CP inp 0 20p
VN vns 0 0.75
RN vns inn 100k

* DEVICE UNDER TEST
XC vcmp 0 en clk inp inn out ibias silo_comp
CO out 0 5f

.option chgtol=1e-16 abstol=1e-15 method=gear

.control
set num_threads=1
save v(out) v(inp) i(vic)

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
  let vs = v(vcmp)[0]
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

* CURRENT AND OUTPUT, OFF
alterparam en = 0
reset
tran 20n 36u 0 200n
meas tran ioff avg i(vic) from=4.99u to=35.51u
meas tran vout max v(out) from=1u to=36u
let off = ioff * 1e9
echo idd_off_na = $&off
echo out_off_v = $&vout
.endc

.end
