silo_ota input pair balance point against temperature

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
XOTA vdd 0 inp inn out ibias precharge vmid silo_ota
CVCTRL out 0 20f

.control
set num_threads=1
save v(out) v(vmid)
let temps = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 70
let vos = vector(3)

* BISECTION ON THE BALANCE POINT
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
  let k = k + 1
end

let vos_0_mv = 1000 * vos[0]
let vos_27_mv = 1000 * vos[1]
let vos_70_mv = 1000 * vos[2]
let n = vos[1] / (8.617333e-5 * 300.15 * ln(3))
let ptat_ppm_per_k = 1e6 * (vos[2] - vos[0]) / (70 * vos[1])
print vos_0_mv vos_27_mv vos_70_mv n ptat_ppm_per_k
.endc
.end
