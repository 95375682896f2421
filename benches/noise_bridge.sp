SILO noise: bridge and OTA at the lock, referred to a relative frequency step

.param rsw = 15.3meg
.param rfilt = 20meg

* SUPPLY, RAILS AND BIAS
* The rails and the bias are ideal and noiseless.
VDD vdd 0 {vdd}
IB vdd ibias 2n
VTOP vtop 0 1.1
VBOT vbot 0 0.3
VM refm 0 0.75
RVMID refm vmid 100k
RPRE 0 precharge 1k

* BRIDGE WITH ITS SWITCHED ARM AT ITS AVERAGE
* Both switches are held open and the arm is the resistor 1/(f C_SW) from REF to V_BOT, whose thermal
* noise stands for the switched capacitor's kT/C noise below the clock. IFREQ is the noise input: a unit
* current there is a relative frequency step of 1/iarm.
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
XBRIDGE vtop vbot inp inn ph1 ph1b ph2 ph2b 0 silo_bridge
RSW xbridge.ref varm {rsw}
VARM varm vbot 0
IFREQ xbridge.ref 0 dc 0 ac 0

* FILTER RESISTOR NOISE
* The body of res_xhigh_po is a behavioural resistor, which ngspice leaves silent. Each input filter
* resistor gets the thermal noise of its measured value from an ideal resistor whose conductance a
* controlled source cancels.
RNFP inp xbridge.ref {rfilt}
GNFP inp xbridge.ref inp xbridge.ref {-1/rfilt}
RNFN inn xbridge.tap {rfilt}
GNFN inn xbridge.tap inn xbridge.tap {-1/rfilt}
VRPA rpa 0 0.70
VRPB rpb 0 0.65

* The bench adds a copy of C_SW and of one filter resistor (between rpa and rpb) from the netlist here.
VCSW csw 0 dc 0 ac 1

* OTA INTO AN AC-GROUNDED OUTPUT
* HOUT turns the output current into the noise output, one volt per ampere.
VOUT refo 0 0.75 ac 0
VSENSE out refo 0
HOUT nout 0 VSENSE 1
XOTA vdd 0 inp inn out ibias precharge vmid silo_ota

.control
set num_threads=1
set filetype=ascii
save v(inp) v(inn) v(nout) i(vsense) i(varm) i(vcsw) i(vrpa) xbridge.ref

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
let rf = 0.05 / abs(i(vrpa))
set rsw_value = "$&r"
set rfilt_value = "$&rf"
alterparam rsw = $rsw_value
alterparam rfilt = $rfilt_value
reset
op
let rsw_ohm = $rsw_value
let rfilt_ohm = $rfilt_value
let iarm = i(varm)
let iout_a = i(vsense)
print rsw_ohm rfilt_ohm iarm iout_a
set iarm_value = "$&iarm"

* FREQUENCY STEP
alter ifreq acmag = $iarm_value
ac dec 10 1m 10meg
let hre = real(i(vsense))
let him = imag(i(vsense))
let bre = real(v(inp) - v(inn))
let bim = imag(v(inp) - v(inn))
wrdata step.txt hre him bre bim

* OUTPUT ADMITTANCE
alter ifreq acmag = 0
alter vout acmag = 1
ac dec 10 1m 10meg
let yre = -real(i(vsense))
let yim = -imag(i(vsense))
wrdata admittance.txt yre yim

* C_SW AT THE CORNER
alter vout acmag = 0
ac lin 1 1k 1k
let csw_f = abs(imag(i(vcsw))) / (2 * pi * real(frequency))
print csw_f

* NOISE
* The summary count of 1 makes ngspice keep every device's own spectrum. The spectra are the plot
* before the integrated noise.
noise v(nout) ifreq dec 10 1m 10meg 1
setplot previous
write noise.raw
.endc
.end
