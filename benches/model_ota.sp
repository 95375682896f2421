SILO model parameters: OTA balance point, transconductance, gain, output limits and output capacitance

* SUPPLY AND INPUTS
* INN sits at the divider tap, as in the loop.
VDD vdd 0 {vdd}
IB vdd ibias 2n
VREFN refn 0 0.7
RINN refn inn 100k
VIN refp 0 0.67
RINP refp inp 100k
VM refm 0 0.75
RVMID refm vmid 100k
VPRE pre 0 0
RPRE pre precharge 1k

* OUTPUT
* Held by VOUT through ROUT = 1 Ohm for the current figures. ROUT is raised to 1 TOhm to leave the
* output free for its limits.
VOUT refo 0 0.75 ac 0
VSENSE refo outs 0
ROUT outs out 1
XOTA vdd 0 inp inn out ibias precharge vmid silo_ota

.control
set num_threads=1
save v(out) i(vsense)

* Figures live in the constants plot, which every later analysis can see.
let lo = 0
let hi = 0
let mid = 0
let step = 0
let v = 0
let vbal = 0
let iplus = 0
let iminus = 0
let ihigh = 0
let ilow = 0
let ota_vos_mv = 0
let ota_gm_ns = 0
let ota_isrc_na = 0
let ota_isnk_na = 0
let ota_go_ns = 0
let ota_gain = 0
let ota_cout_pf = 0
let ota_vmax_v = 0
let ota_vmin_v = 0

* BALANCE POINT
* The output current into VMID is zero where the free output would rest at VMID.
let lo = 0.55
let hi = 0.75
let step = 0
while step < 20
  let mid = (lo + hi) / 2
  alter vin dc = $&mid
  op
  if i(vsense) > 0
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
let vbal = (lo + hi) / 2
let ota_vos_mv = 1000 * (0.7 - vbal)

* TRANSCONDUCTANCE
let v = vbal + 1e-3
alter vin dc = $&v
op
let iplus = -i(vsense)
let v = vbal - 1e-3
alter vin dc = $&v
op
let iminus = -i(vsense)
let ota_gm_ns = 1e9 * (iplus - iminus) / 2e-3

* FULL IMBALANCE CURRENT
let v = vbal + 0.1
alter vin dc = $&v
op
let ota_isrc_na = -1e9 * i(vsense)
let v = vbal - 0.1
alter vin dc = $&v
op
let ota_isnk_na = 1e9 * i(vsense)

* OUTPUT CONDUCTANCE AND GAIN
alter vin dc = $&vbal
alter vout dc = 0.8
op
let ihigh = -i(vsense)
alter vout dc = 0.7
op
let ilow = -i(vsense)
let ota_go_ns = 1e9 * (ilow - ihigh) / 0.1
let ota_gain = ota_gm_ns / ota_go_ns

* OUTPUT CAPACITANCE
alter vout dc = 0.75
alter vout acmag = 1
ac lin 1 10 10
let ota_cout_pf = 1e12 * abs(imag(i(vsense))) / (2 * pi * 10)

* OUTPUT LIMITS
alter rout = 1e12
let v = vbal + 0.1
alter vin dc = $&v
op
let ota_vmax_v = v(out)
let v = vbal - 0.1
alter vin dc = $&v
op
let ota_vmin_v = v(out)

print ota_vos_mv ota_gm_ns ota_isrc_na ota_isnk_na ota_go_ns ota_gain ota_cout_pf ota_vmax_v ota_vmin_v
.endc
.end
