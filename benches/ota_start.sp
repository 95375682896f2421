silo_ota output current from the supply ramp

.param ramp=100u

* SUPPLY AND BIAS
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
csupply vdd 0 1n
iota vdd ibias pwl(0 0 {ramp} 2n)

* INPUTS
* Both inputs come up with the supply through the bridge's source impedance and filter capacitors.
* INP sits 5 mV above the balance point, which follows the fit in null.sp.
bref_n refn 0 V = min(time / 100u, 1) * 0.70
bref_p refp 0 V = min(time / 100u, 1) * (0.70 - 0.03116 - 0.000104 * temper + 0.005)
rinn refn inn 40meg
rinp refp inp 40meg
cinn inn 0 3p
cinp inp 0 3p

* MID-RANGE AND OUTPUT LOAD
vmid_src midsrc 0 pwl(0 0 {ramp} 0.75)
rvmid midsrc vmid 100k
rout out outsense 1meg
vsense outsense midsrc 0
rpre 0 precharge 1k

xota vdd 0 inp inn out ibias precharge vmid silo_ota

.control
set num_threads=1
save i(vsense) i(vsupply)
tran 2u 20m 0 20u uic

meas tran iout_final avg i(vsense) from=18m to=20m
meas tran isupply avg i(vsupply) from=18m to=20m
let half = iout_final / 2
meas tran t_cross when i(vsense) = $&half cross=last
let t_half_ms = 1000 * (t_cross - 100u)
let iout_na = 1e9 * iout_final
let idd_na = -1e9 * (isupply + iout_final)
print t_half_ms iout_na idd_na
.endc
.end
