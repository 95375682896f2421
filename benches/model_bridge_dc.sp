SILO model parameters: divider ratio, R_REF and the capacitance at REF, switches open

* RAILS AND SWITCHES
VDD vdd 0 {vdd}
VTOP vtop 0 1.1
VBOT vbot 0 0.3
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
XBRIDGE vtop vbot inp inn ph1 ph1b ph2 ph2b 0 silo_bridge

* REFERENCE ARM LOAD
* With the switches open the arm carries no current, so R_REF is read against a resistor from REF
* to V_BOT, chosen so that REF sits near its locked value.
.param rload=15meg
RLOAD xbridge.ref vbot {rload}
IREF 0 xbridge.ref dc 0 ac 0

* The bench adds copies of C_SW and C_IN from the netlist here.
VCSW csw 0 dc 0 ac 1
VCIN cin 0 dc 0 ac 1

.control
set num_threads=1
save v(inp) v(inn) xbridge.ref i(vcsw) i(vcin)
let rref = 0
let rnext = 0
let div_ratio = 0
let rref_mohm = 0
let csw_drawn_pf = 0
let cin_pf = 0
let cref_pf = 0
let filter_us = 0

* R_REF, TWICE
* The second point puts REF within a few millivolts of the lock, 0.458 of the way up.
op
let rref = 15e6 * (1.1 - v(xbridge.ref)) / (v(xbridge.ref) - 0.3)
let rnext = rref * 0.458 / 0.542
alterparam rload = $&rnext
reset
op
let rref = rnext * (1.1 - v(xbridge.ref)) / (v(xbridge.ref) - 0.3)
let rref_mohm = rref * 1e-6
let div_ratio = (v(inn) - 0.3) / 0.8

* CAPACITANCE AND FILTER
* At 100 Hz the REF node is a conductance in parallel with its capacitance, and INP follows REF
* through the input filter, whose time constant is read from the phase of INP against REF.
alter iref acmag = 1
ac lin 1 100 100
let yref = 1 / xbridge.ref
let cref_pf = 1e12 * imag(yref) / (2 * pi * 100)
let transfer = v(inp) / xbridge.ref
let filter_us = 1e6 * (-imag(transfer) / real(transfer)) / (2 * pi * 100)
let csw_drawn_pf = 1e12 * abs(imag(i(vcsw))) / (2 * pi * 100)
let cin_pf = 1e12 * abs(imag(i(vcin))) / (2 * pi * 100)
print div_ratio rref_mohm csw_drawn_pf cin_pf cref_pf filter_us
.endc
.end
