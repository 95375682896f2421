# Noise estimate

SILO's output is a clocked, switched circuit, and ngspice has no periodic steady-state or periodic noise analysis. Its devices are also silent in transient, so no bench of the whole circuit shows jitter. The figures below are therefore an estimate built from `.noise` of the blocks at the locked operating point and a linear model of the loop. They are not a measurement. The project's period_jitter row holds the period jitter under 0.15 % rms at every corner, so that a silicon oscillator keeps its single cycles well inside the 0.5 % window of the lock test.

## Method

The noise bench (`signoff sim signoff/silo.toml noise --corner C --schematic`, or `make noise CORNER=C`) runs three kinds of deck on the schematics at the corner's supply and temperature:

- `benches/noise_bridge.sp` finds the lock as the loop bench does (the switched arm replaced by its average resistor and bisected until the OTA sources no current at VMID). It then takes the OTA's output current per unit of relative frequency, the admittance of VCTRL, and `.noise` of the bridge and OTA with the OTA output held at VMID. ngspice reports each device's share of the output noise current.
- `benches/loop_vco.sp` gives the VCO's relative gain at code 1000 from two short transients at VMID ± 5 mV, as in the loop bench.
- `benches/noise_vco.sp` runs `.noise` on a copy of silo_vco's bias chain (shifter, filtered mirrors, pair) that ends in copies of every device that starves the first ring stage, the quiet source MPS1 and the control source MPC1, with their drains joined and held at mid-supply. Their summed noise current is referred to VCTRL through the chain's low-frequency gain.

The loop gain L(f) follows from the same AC data as in the loop bench. In the closed loop the VCO's own noise reaches the output through 1/(1 + L), and the noise of the bridge and OTA through L/(1 + L), so the spectrum of relative frequency is

  S_y(f) = |1/(1 + L)|² · S_vco(f) + |L/(1 + L)|² · S_in(f).

The Allan variance is 2∫ S_y(f) sin⁴(πfτ)/(πfτ)² df, integrated from 1 mHz. The sweep ends at 10 MHz and its last value is carried beyond. We take the period jitter as the Allan deviation at one period, that is the rms difference of successive periods over √2. It equals the rms period jitter for white frequency noise and stays finite under flicker noise.

## Assumptions

- The switched capacitor is replaced by its average resistor 1/(f·C_SW), whose thermal noise equals the kT/C noise that C_SW samples twice per cycle, at frequencies well below the clock.
- The kit's res_high_po and res_generic_po are resistor elements and make thermal noise in ngspice. The bench prints their share at the OTA input (`bridge_res_nv`) and fails if it falls below a tenth of the ideal arm resistor's. At tt it is 478.7 nV/√Hz, against 478 nV/√Hz from 4kT·R for the divider's 10 MΩ at the tap and R_REF's share of the REF node.
- The body of res_xhigh_po is a behavioural resistor, which ngspice leaves silent. The two 20 MΩ input filter resistors get their thermal noise from an ideal resistor of their measured value, whose conductance a controlled source cancels. The bench fails if ngspice ever gives the body its own noise, to avoid counting it twice.
- The rails, VMID and the bench's bias currents are ideal and noiseless. The regulators' noise is left out. It moves both arms of the bridge together, and ΔV reaches the frequency only with a weight of about 0.16.
- The VCO's frequency follows the starving current. The bias chain's noise is turned into frequency through the measured VCO gain, not the chain's own gain, because the ring is not wholly current-limited (at tt, 0.81 of a relative current step reaches the frequency).
- The starving devices of one stage carry the noise of all three stages. For white noise this gives the same period variance as three independent devices that each act for a third of the cycle. For their flicker noise it is pessimistic by a factor of 3 in power.
- The ring's switching transistors and the edge restorer are left out, as is the delay noise they add to each edge.
- The loop model is continuous. It holds well below the clock, and the loop filters the VCO's own noise below its crossover, about 300 Hz at tt. Above the crossover the VCO runs free.
- The code is 1000 and VCTRL sits at VMID, as the power-up bench finds at every corner.
- silo_bridge's devices are grouped by their model (res_high_po and res_generic_po, res_xhigh_po, the switches), so the bench runs on the schematic and on the extracted core alike.
- The kit's noise models are taken as they are. In weak inversion the starving transistor shows about two thirds of the full shot noise √(2qI) in amplitude, so the white part of the VCO's noise may be underestimated by up to 1.5 times.

## Results

From the noise bench of the clean-clone CI run of c2693ec (extracted core, the other blocks as schematics), with the quiet-bias VCO and its MIM ring loads.

| figure | tt | ss | ff |
|---|---|---|---|
| lock (kHz) | 32.207 | 25.847 | 41.515 |
| loop crossover (Hz) / margin (deg) | 300.1 / 69.5 | 327.4 / 63.1 | 263.8 / 75.2 |
| starving current of one stage, quiet and control sources (nA) | 2.048 | 1.866 | 2.166 |
| bridge resistors at the OTA input, 10 Hz (nV/√Hz) | 478.7 | 477.2 | 484.8 |
| bridge and OTA, referred to relative frequency, 10 Hz (ppm/√Hz) | 8.80 | 8.19 | 9.79 |
| of which the OTA (ppm/√Hz) | 7.27 | 6.47 | 8.46 |
| VCO's own noise, 10 kHz (ppm/√Hz) | 8.63 | 9.43 | 8.96 |
| share of the starving devices in it at 10 kHz (%) | 66.8 | 60.5 | 70.1 |
| period jitter, rms (ns) | 34.3 | 45.8 | 29.5 |
| period jitter, rms (% of the period) | 0.110 | 0.119 | 0.122 |
| Allan deviation at 1 ms / 10 ms (ppm) | 948 / 120 | 1089 / 125 | 900 / 124 |
| Allan deviation at 100 ms / 1 s (ppm) | 24.6 / 13.9 | 23.5 / 12.8 | 26.9 / 15.2 |

With the MOS ring loads that came before the MIM ones, development runs on the schematic gave 0.108, 0.113 and 0.117 %.

The previous VCO gave 0.353, 0.355 and 0.355 % (3531, 3550 and 3553 ppm) with 0.60 nA of starving current, almost all of it from the bias chain (noise bench on 0707dd0, schematic). In the quiet-bias VCO the starving devices' own shot noise dominates, so the jitter now goes roughly as one over the square root of the starving current. In the development runs on branch vco (schematic, whose bias chain is the one drawn now; the ring's loads are not in the bias deck), at tt and 10 kHz the quiet source gives 27 % of the VCO's noise power, the control source 40 %, the tail 10 %, the pair 13 % and the CTL diode 5 %. SH and QB carry large MOS capacitors, so the shifter and the quiet mirror give under 2 % at 10 kHz. The control path from VCTRL to the starving current rolls off at 5.0 to 6.3 kHz at tt, where the previous chain did too. Below the crossover the loop removes the VCO's noise, and from about 100 ms on the bridge and OTA set the Allan deviation. At 1 s the OTA's flicker noise dominates (most of the 13.9 ppm at tt), mostly from the smaller side of the input pair (XMN) and the NMOS mirror (XMML, XMMR).
