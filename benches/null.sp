silo_bridge and silo_ota null imbalance under mismatch

VDD vdd 0 {vdd}
IB vdd ibias 2n
VTOPREF topref 0 1.1
RTOP topref vtop 1k
VBOTREF botref 0 0.3
RBOT botref vbot 1k
VLOW low 0 0
VHIGH high 0 {vdd}
RPH1 low ph1 1k
RPH1B high ph1b 1k
RPH2 low ph2 1k
RPH2B high ph2b 1k
XBRIDGE vtop vbot inpb inn ph1 ph1b ph2 ph2b 0 silo_bridge

VIN refp 0 0.67
RINP refp inp 100k
VM refm 0 0.75
RVMID refm vmid 100k
RPRE low precharge 1k
XOTA vdd 0 inp inn out ibias precharge vmid silo_ota
CVCTRL out 0 20f
BTEMP celsius 0 V = temper

.control
set num_threads=1
save v(out) v(vmid) v(vtop) v(vbot) v(celsius)

* BISECTION ON THE NULL
let lo = 0.6
let hi = 0.72
let step = 0
while step < 20
  let mid = (lo + hi) / 2
  alter vin dc = $&mid
  op
  if v(out) > v(vmid)
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

* The null is referred to the ideal tap, so the divider's mismatch counts with the OTA's.
* The 6:2 pair's designed offset is taken out so that the figure is the mismatch alone. The line
* is fitted to ota_offset (31.2 mV at 0 C, 38.4 mV at 70 C, within 0.2 mV at every corner).
let tap = (v(vtop) + v(vbot)) / 2
let vos_design = 0.03116 + 0.000104 * v(celsius)
let null_pct = 100 * ((lo + hi) / 2 - tap + vos_design) / 0.2
print null_pct
.endc
.end
