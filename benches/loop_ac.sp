SILO loop: bridge and OTA transfer from a frequency step to the OTA output current

.param rsw = 15.3meg

* SUPPLY, RAILS AND BIAS
VDD vdd 0 {vdd}
IB vdd ibias 2n
VTOP vtop 0 1.1
VBOT vbot 0 0.3
VM refm 0 0.75
RVMID refm vmid 100k
RPRE 0 precharge 1k

* BRIDGE WITH ITS SWITCHED ARM AT ITS AVERAGE
* Both switches are held open and the arm is the resistor 1/(f C_SW) from REF to V_BOT. A relative
* frequency step d draws d times the arm's current out of REF, so IFREQ carries that current as its
* AC magnitude.
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
XBRIDGE vtop vbot inp inn ph1 ph1b ph2 ph2b 0 silo_bridge
RSW xbridge.ref varm {rsw}
VARM varm vbot 0
IFREQ xbridge.ref 0 dc 0 ac 0

* The bench adds a copy of C_SW from the netlist here, so that the arm gives the lock frequency.
VCSW csw 0 dc 0 ac 1

* OTA INTO AN AC-GROUNDED OUTPUT
VOUT refo 0 0.75 ac 0
VSENSE out refo 0
XOTA vdd 0 inp inn out ibias precharge vmid silo_ota

.control
set num_threads=1
save v(inp) v(inn) i(vsense) i(varm) i(vcsw) xbridge.ref

* BALANCE
* The arm is bisected on a log scale until the OTA sources no current at VMID. That is the lock.
let lo = ln(5e6)
let hi = ln(60e6)
let step = 0
while step < 22
  let mid = (lo + hi) / 2
  let r = exp(mid)
  alterparam rsw = $&r
  reset
  op
  if i(vsense) > 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let r = exp((lo + hi) / 2)
alterparam rsw = $&r
reset
op
let rsw_ohm = r
let iarm = i(varm)
let vref_v = v(xbridge.ref)
let vinp_v = v(inp)
let vinn_v = v(inn)
let iout_a = i(vsense)
print rsw_ohm iarm vref_v vinp_v vinn_v iout_a

* FREQUENCY STEP
alter ifreq acmag = $&iarm
ac dec 40 1 100k
let hre = real(i(vsense))
let him = imag(i(vsense))
let bre = real(v(inp) - v(inn))
let bim = imag(v(inp) - v(inn))
wrdata step.txt hre him bre bim
let csw_f = abs(imag(i(vcsw)[0])) / (2 * pi * real(frequency[0]))
print csw_f

* OUTPUT ADMITTANCE
alter ifreq acmag = 0
alter vout acmag = 1
ac dec 40 1 100k
let yre = -real(i(vsense))
let yim = -imag(i(vsense))
wrdata admittance.txt yre yim
.endc
.end
