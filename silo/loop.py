"""Loop bench: crossover and phase margin of the frequency-locked loop, built from its blocks."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from silo import measure, run
from silo.run import figure

VMID = 0.75
VCO_STEP = 0.005
VCO_CYCLES = 10
VCO_SETTLED = 5e-4
BRIDGE_PATTERN = re.compile(r"^\.subckt\s+silo_bridge\s.*?^\.ends", re.I | re.M | re.S)


# DECKS

def mim_copies(netlist, net, node):
    """Copies between node and ground of the MIM capacitors from a net of silo_bridge to VSS (one in the
    schematic, the drawn units in an extracted netlist), read from the netlist, to measure them at the
    corner."""
    bridge = BRIDGE_PATTERN.findall(Path(netlist).read_text())
    if len(bridge) != 1:
        raise measure.MeasureError(f"{netlist}: found {len(bridge)} silo_bridge subcircuits, expected one")
    pattern = re.compile(rf"^X\S*\s+{net}\s+vss\s+sky130_fd_pr__cap_mim_m3_1\s+(.+)$", re.I | re.M)
    found = pattern.findall(bridge[0])
    if not found:
        raise measure.MeasureError(f"{netlist}: no MIM capacitor between {net} and VSS in silo_bridge")
    return "\n".join(f"X{node.upper()}COPY{index} {node} 0 sky130_fd_pr__cap_mim_m3_1 {size.strip()}"
                     for index, size in enumerate(found))


def switched_capacitor(netlist):
    """Copies of C_SW, to measure it at the corner."""
    return mim_copies(netlist, "sw", "csw")


def read_complex(path, count):
    """Frequency and count complex columns from a wrdata file of real and imaginary parts in turn."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if table.shape[1] != 4 * count or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, "
                                   f"expected {4 * count} columns of finite values")
    frequency = table[:, 0]
    values = [table[:, 4 * k + 1] + 1j * table[:, 4 * k + 3] for k in range(count)]
    return frequency, values


# LOOP FIGURES

def at_frequency(frequency, values, target):
    """A complex transfer at one frequency, interpolated on a log scale in magnitude and unwrapped phase."""
    logs = np.log10(frequency)
    magnitude = np.interp(np.log10(target), logs, np.log(np.abs(values)))
    phase = np.interp(np.log10(target), logs, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def phase_lag_deg(frequency, values, target):
    """Phase lost between the lowest frequency and the target."""
    phase = np.degrees(np.unwrap(np.angle(values)))
    return float(phase[0] - np.interp(np.log10(target), np.log10(frequency), phase))


def crossover(frequency, gain):
    """Frequency at which the loop gain first falls through 1, and the phase margin there, in degrees."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    start = np.angle(gain[0], deg=True)
    if not -180.0 < start <= 0.0:
        raise measure.MeasureError(f"the loop gain at {frequency[0]:g} Hz has a phase of "
                                   f"{start:.1f} deg, so the feedback is not negative")
    level = np.log(np.abs(gain))
    below = np.nonzero(level < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the loop gain does not fall through 1 inside the swept range")
    k = below[0]
    logs = np.log10(frequency)
    share = level[k - 1] / (level[k - 1] - level[k])
    cross = 10 ** (logs[k - 1] + share * (logs[k] - logs[k - 1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = 180.0 + float(np.interp(np.log10(cross), logs, phase))
    return float(cross), margin


def corner_frequency(frequency, values):
    """First frequency at which a transfer has fallen 3 dB below its low-frequency value."""
    level = 20 * np.log10(np.abs(values) / np.abs(values[0]))
    below = np.nonzero(level < -3.0)[0]
    if below.size == 0:
        raise measure.MeasureError("the transfer does not fall by 3 dB inside the swept range")
    k = below[0]
    logs = np.log10(frequency)
    share = (level[k - 1] + 3.0) / (level[k - 1] - level[k])
    return float(10 ** (logs[k - 1] + share * (logs[k] - logs[k - 1])))


def settled_frequency(time, out, level, cycles=VCO_CYCLES, tolerance=VCO_SETTLED):
    """Mean frequency of the last cycles, which must agree between their two halves within the tolerance."""
    frequencies = measure.cycle_frequencies(measure.rising_edges(time, out, level))
    if frequencies.size < cycles:
        raise measure.MeasureError(f"{frequencies.size} whole cycles, fewer than {cycles}")
    last = 1.0 / frequencies[-cycles:]
    half = cycles // 2
    early, late = np.sum(last[:half]) / half, np.sum(last[half:]) / (cycles - half)
    if abs(early / late - 1.0) > tolerance:
        raise measure.MeasureError(f"the period moved by {abs(early / late - 1.0):.2%} over the last "
                                   f"{cycles} cycles, so the VCO has not settled")
    return cycles / np.sum(last)


def relative_gain(low, high, step):
    """VCO gain per volt relative to its frequency, from the frequencies a step below and above."""
    if min(low, high) <= 0:
        raise measure.MeasureError("a VCO frequency is not positive")
    return (high - low) / (2 * step) / ((high + low) / 2)


# BENCH

def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # BRIDGE AND OTA
    text = run.deck(root, "loop_ac.sp", header, netlist, lines=[switched_capacitor(netlist)])
    output = run.simulate(folder / "ac", text, "ngspice.log")
    arm = figure(output, "rsw_ohm")
    csw = figure(output, "csw_f")
    frequency, (step, bridge) = read_complex(folder / "ac" / "step.txt", 2)
    check, (admittance,) = read_complex(folder / "ac" / "admittance.txt", 1)
    if check.shape != frequency.shape or not np.allclose(check, frequency):
        raise measure.MeasureError("the two AC sweeps have different frequencies")

    # VCO
    frequencies = []
    for name, control in (("vco_low", VMID - VCO_STEP), ("vco_high", VMID + VCO_STEP)):
        text = run.deck(root, "loop_vco.sp", header, netlist, lines=[f".param vctl={control:.4f}"])
        run.simulate(folder / name, text, "ngspice.log")
        time, out = measure.read_wrdata(folder / name / "vco.txt", ["out"])["out"]
        frequencies.append(settled_frequency(time, out, float(os.environ["SIGNOFF_VDD"]) / 2))
    gain_vco = relative_gain(*frequencies, VCO_STEP)

    # LOOP
    # The OTA's current per unit of relative frequency, over the admittance of VCTRL, times the VCO's
    # gain, is the loop transmission; its negative is the loop gain.
    loop = -step * gain_vco / admittance
    cross, margin = crossover(frequency, loop)
    transconductance = step / bridge

    print(f"crossover_hz = {cross:.2f}")
    print(f"pm_deg = {margin:.2f}")
    print(f"lock_khz = {1e-3 / (arm * csw):.3f}")
    print(f"arm_mohm = {arm * 1e-6:.3f}")
    print(f"bridge_v = {abs(bridge[0]):.4f}")
    print(f"bridge_pole_hz = {corner_frequency(frequency, bridge):.1f}")
    print(f"bridge_lag_deg = {phase_lag_deg(frequency, bridge, cross):.2f}")
    print(f"ota_gm_ns = {abs(transconductance[0]) * 1e9:.2f}")
    print(f"ota_lag_deg = {phase_lag_deg(frequency, transconductance, cross):.2f}")
    print(f"vctrl_pf = {at_frequency(frequency, admittance, cross).imag / (2 * np.pi * cross) * 1e12:.2f}")
    print(f"vco_khz = {sum(frequencies) / 2e3:.3f}")
    print(f"vco_gain_per_v = {gain_vco:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
