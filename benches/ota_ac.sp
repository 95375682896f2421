silo_ota transconductance phase at the loop crossover

VDD vdd 0 {vdd}
IB vdd ibias 2n
VREFN refn 0 dc 0.7 ac -0.5
RINN refn inn 100k
VIN refp 0 dc 0.67 ac 0.5
RINP refp inp 100k
VM refm 0 0.75
RVMID refm vmid 100k
VSENSE out refm 0
RPRE 0 precharge 1k
XOTA vdd 0 inp inn out ibias precharge vmid silo_ota

.control
set num_threads=1

* BALANCE POINT WITH THE OUTPUT HELD AT VMID
let lo = 0.55
let hi = 0.75
let step = 0
while step < 20
  let mid = (lo + hi) / 2
  alter vin dc = $&mid
  op
  if i(vsense) > 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let vbal = (lo + hi) / 2
alter vin dc = $&vbal

* TRANSCONDUCTANCE FROM THE PIN VOLTAGES
ac dec 20 1 100k
let gm = i(vsense) / (v(inp) - v(inn))
let phase_deg = 180 / pi * cph(gm)
meas ac phase_lf find phase_deg at=1
meas ac phase_cross find phase_deg at=420
let gm_mag = mag(gm)
meas ac gm_lf find gm_mag at=1
let gm_ns = 1e9 * gm_lf
let lag_420_deg = phase_lf - phase_cross
let phase_45 = phase_lf - 45
meas ac f_45 when phase_deg = $&phase_45 cross=1
let f_45_khz = f_45 / 1000
print gm_ns lag_420_deg f_45_khz
.endc
.end
