SILO model parameters: comparator input offset at the corner, by binary search

.param vin = 0.75

* SUPPLY, BIAS, ENABLE AND CLOCK
* EN is high throughout, and CLK rises at 5 us.
VDD vdd 0 {vdd}
IBC vdd ibias 3n
VEN ens 0 {vdd}
REN ens en 10k
VCK cks 0 pulse(0 {vdd} 5u 2n 2n 15.26u 30.52u)
RCK cks clk 10k

* INPUTS
* INP is VCTRL on C_FILT as drawn in silo_ota, INN the VMID reference.
VP vps 0 {vin}
RP vps inp 1g
XCF inp 0 sky130_fd_pr__cap_mim_m3_1 W=94.72 L=94.72 MF=1 m=1
VN vns 0 0.75
RN vns inn 100k

* DEVICE UNDER TEST
XC vdd 0 en clk inp inn out ibias silo_comp
CO out 0 5f

.option chgtol=1e-16 abstol=1e-15 method=gear

.control
set num_threads=1
save v(out)
let low = -0.008
let high = 0.008
let middle = 0
let vtest = 0
let step = 0
let comp_offset_mv = 0
while step < 12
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
let comp_offset_mv = (low + high) / 2 * 1000
print comp_offset_mv
.endc
.end
