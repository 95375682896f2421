SILO noise: VCO bias chain and starving device at code 1000, referred to the starving current

* SUPPLY, BIAS AND CODE
* The bias is ideal and noiseless. VCT is the noise input.
VDD vdd 0 {vdd}
IBV vdd ibias 3n
VCT vctrl 0 0.75 ac 1
VMD vmid 0 0.75
VC3 c3 0 {vdd}

* BIAS CHAIN
* The bench adds silo_vco_bias here: silo_vco without its ring and edge restorer, with a copy of each
* device that starves the first stage (the quiet and the control source), their drains joined at the
* port SENSE. SENSE is held at mid-supply, where the stage's node passes during its starved edge, and
* HOUT turns the summed current into the noise output.
XBIAS vdd 0 vctrl vmid 0 0 0 c3 ibias sense silo_vco_bias
VDRAIN sense 0 {vdd/2}
HOUT nout 0 VDRAIN 1

.control
set num_threads=1
set filetype=ascii
op
let isense_a = abs(i(vdrain))
print isense_a
noise v(nout) vct dec 10 1m 10meg 1
setplot previous
write noise.raw
.endc
.end
