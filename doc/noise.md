# Noise estimate

SILO's output is a clocked, switched circuit, and ngspice has no periodic steady-state or periodic noise analysis. Its devices are also silent in transient, so no bench of the whole circuit shows jitter. The figures below are therefore an estimate built from `.noise` of the blocks at the locked operating point and a linear model of the loop. They are not a measurement, and no row of the specification reads them.

## Method

The noise bench (`signoff sim signoff/silo.toml noise --corner C --schematic`, or `make noise CORNER=C`) runs three kinds of deck on the schematics at the corner's supply and temperature:

- `benches/noise_bridge.sp` finds the lock as the loop bench does (the switched arm replaced by its average resistor and bisected until the OTA sources no current at VMID). It then takes the OTA's output current per unit of relative frequency, the admittance of VCTRL, and `.noise` of the bridge and OTA with the OTA output held at VMID. ngspice reports each device's share of the output noise current.
- `benches/loop_vco.sp` gives the VCO's relative gain at code 1000 from two short transients at VMID ± 5 mV, as in the loop bench.
- `benches/noise_vco.sp` runs `.noise` on a copy of silo_vco's bias chain (pair, shifter, mirrors) that ends in a copy of the first ring stage's starving transistor, whose drain is held at mid-supply. Its noise current is referred to VCTRL through the chain's low-frequency gain.

The loop gain L(f) follows from the same AC data as in the loop bench. In the closed loop the VCO's own noise reaches the output through 1/(1 + L), and the noise of the bridge and OTA through L/(1 + L), so the spectrum of relative frequency is

  S_y(f) = |1/(1 + L)|² · S_vco(f) + |L/(1 + L)|² · S_in(f).

The Allan variance is 2∫ S_y(f) sin⁴(πfτ)/(πfτ)² df, integrated from 1 mHz. The sweep ends at 10 MHz and its last value is carried beyond. We take the period jitter as the Allan deviation at one period, that is the rms difference of successive periods over √2. It equals the rms period jitter for white frequency noise and stays finite under flicker noise.

## Assumptions

- The switched capacitor is replaced by its average resistor 1/(f·C_SW), whose thermal noise equals the kT/C noise that C_SW samples twice per cycle, at frequencies well below the clock.
- The kit's res_high_po and res_generic_po are resistor elements and make thermal noise in ngspice. The bench prints their share at the OTA input (`bridge_res_nv`) and fails if it falls below a tenth of the ideal arm resistor's. At tt it is 478.7 nV/√Hz, against 478 nV/√Hz from 4kT·R for the divider's 10 MΩ at the tap and R_REF's share of the REF node.
- The body of res_xhigh_po is a behavioural resistor, which ngspice leaves silent. The two 20 MΩ input filter resistors get their thermal noise from an ideal resistor of their measured value, whose conductance a controlled source cancels. The bench fails if ngspice ever gives the body its own noise, to avoid counting it twice.
- The rails, VMID and the bench's bias currents are ideal and noiseless. The regulators' noise is left out. It moves both arms of the bridge together, and ΔV reaches the frequency only with a weight of about 0.16.
- The VCO's frequency follows the starving current. The bias chain's noise is turned into frequency through the measured VCO gain, not the chain's own gain, because the ring is not wholly current-limited (at tt, 0.81 of a relative current step reaches the frequency).
- One starving transistor carries the noise of all three stages. For white noise this gives the same period variance as three independent devices that each act for a third of the cycle. For their flicker noise it is pessimistic by a factor of 3 in power.
- The ring's switching transistors and the edge restorer are left out, as is the delay noise they add to each edge.
- The loop model is continuous. It holds well below the clock, and the loop filters the VCO's own noise below its crossover, about 280 Hz at tt. Above the crossover the VCO runs free.
- The code is 1000 and VCTRL sits at VMID, as the power-up bench finds at every corner.
- The kit's noise models are taken as they are. In weak inversion the starving transistor shows about two thirds of the full shot noise √(2qI) in amplitude, so the white part of the VCO's noise may be underestimated by up to 1.5 times.

## Results

From `signoff sim signoff/silo.toml noise --corner C --schematic` of the revision with the wider VCO range and 36 pF C_FILT, on the schematics (the bench groups noise sources by the schematic's instance names, which the extracted core renames).

| figure | tt | ss | ff |
|---|---|---|---|
| lock (kHz) | 32.534 | 26.265 | 41.688 |
| loop crossover (Hz) / margin (deg) | 293.7 / 71.2 | 331.7 / 64.5 | 242.4 / 77.4 |
| starving current (nA) | 0.601 | 0.550 | 0.634 |
| bridge resistors at the OTA input, 10 Hz (nV/√Hz) | 478.7 | 477.2 | 484.8 |
| bridge and OTA, referred to relative frequency, 10 Hz (ppm/√Hz) | 8.81 | 8.19 | 9.80 |
| of which the OTA (ppm/√Hz) | 7.28 | 6.47 | 8.46 |
| VCO's own noise, 10 kHz (ppm/√Hz) | 31.3 | 32.2 | 30.2 |
| period jitter, rms (ns) | 108.5 | 135.2 | 85.2 |
| period jitter, rms (ppm of the period) | 3531 | 3550 | 3553 |
| Allan deviation at 1 ms / 10 ms (ppm) | 977 / 120 | 1097 / 124 | 899 / 122 |
| Allan deviation at 100 ms / 1 s (ppm) | 24.6 / 13.9 | 23.4 / 12.8 | 26.7 / 15.2 |

The period jitter, about 0.35 % of the period at every corner, comes almost entirely from the VCO. Its bias chain runs at well under a nanoampere, so the shot noise of each mirror is a large fraction of its current. The starving transistor's own noise is about a sixth of the VCO's noise power at 10 kHz, and the mirror from SH to PB (XMNP) is the largest single share. Below the crossover the loop removes this noise, and from about 100 ms on the bridge and OTA set the Allan deviation. At 1 s the OTA's flicker noise dominates (most of the 13.9 ppm at tt), mostly from the smaller side of the input pair (XMN) and the NMOS mirror (XMML, XMMR). The bridge resistors, the filter resistors and the switched arm together give about 3.5 ppm at 1 s.

Note that the lock_cycles row asks every single cycle to stay within 0.5 % of the mean, only 1.4 times this jitter. It is met on the silent transient of the power-up bench, but a silicon oscillator with this jitter would leave about 15 % of its cycles outside that window.
