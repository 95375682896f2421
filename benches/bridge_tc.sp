silo_bridge reference arm and pair offset against temperature, predicted loop frequency

VDD vdd 0 {vdd}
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
VSINK sink 0 0.3
XBRIDGE vtop vbot sink inn ph1 ph1b ph2 ph2b 0 silo_bridge

IB vdd ibias 2n
VREFN refn 0 0.7
RINN refn innota 100k
VIN refp 0 0.67
RINP refp inpota 100k
VM refm 0 0.75
RVMID refm vmid 100k
RPRE low precharge 1k
XOTA vdd 0 inpota innota out ibias precharge vmid silo_ota
CVCTRL out 0 20f

.control
set num_threads=1
save v(out) v(vmid) v(vtop) v(xbridge.ref) i(vsink)
let temps = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 70
let rref = vector(3)
let vos = vector(3)

* R_REF FROM ITS CURRENT, V_OS BY BISECTION
let k = 0
while k < 3
  let t = temps[k]
  option temp = $&t
  let lo = 0.55
  let hi = 0.75
  let step = 0
  while step < 18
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
  let vos[k] = 0.7 - (lo + hi) / 2
  let rref[k] = (v(vtop) - v(xbridge.ref)) / i(vsink)
  let k = k + 1
end

* PREDICTED LOOP FREQUENCY, C_SW AT ITS DRAWN 2 PF
let v = vos / 0.8
let freq = (1 + 2 * v) / ((1 - 2 * v) * rref * 2e-12)
let rref_0_mohm = rref[0] / 1e6
let rref_27_mohm = rref[1] / 1e6
let rref_70_mohm = rref[2] / 1e6
let vos_0_mv = 1000 * vos[0]
let vos_27_mv = 1000 * vos[1]
let vos_70_mv = 1000 * vos[2]
let f_0_khz = freq[0] / 1e3
let f_27_khz = freq[1] / 1e3
let f_70_khz = freq[2] / 1e3
let dev_0 = abs(freq[0] / freq[1] - 1)
let dev_70 = abs(freq[2] / freq[1] - 1)
let drift_pct = 100 * dev_0
if dev_70 > dev_0
  let drift_pct = 100 * dev_70
end
print rref_0_mohm rref_27_mohm rref_70_mohm vos_0_mv vos_27_mv vos_70_mv f_0_khz f_27_khz f_70_khz drift_pct
.endc
.end
