"""Noise bench: period jitter and Allan deviation of the locked loop, estimated from .noise."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from silo import loop, measure, run

VMID = 0.75
SPOT_HZ = 10.0
TAUS = {"1ms": 1e-3, "10ms": 1e-2, "100ms": 0.1, "1s": 1.0}
FILTER_PATTERN = re.compile(r"^(X\S+)\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_xhigh_po\S*)\s+(.*)$", re.I | re.M)
STARVING_DEVICE = "XMPS1"
SENSE_DEVICE = "XMSENSE"

# Noise sources of the bridge deck outside silo_bridge, by the device path that ngspice gives them.
# silo_bridge's own devices are grouped by their model, because the extracted core renames them.
OTHER_GROUPS = (
    ("arm", re.compile(r"^rsw$")),
    ("ota", re.compile(r"^xota\.")),
    ("bench", re.compile(r"^(r(vmid|pre)$|xrprobe\.)")),
)
BRIDGE_MODELS = (
    ("filter_res", re.compile(r"res_xhigh_po", re.I)),
    ("bridge_res", re.compile(r"res_(high|generic)_po", re.I)),
    ("switches", re.compile(r"fet_", re.I)),
)
PRINTED_GROUPS = ("bridge_res", "filter_res", "arm", "ota")


# NGSPICE OUTPUT

def read_raw(path):
    """Real vectors of an ASCII raw file, as {name: array}."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: not an ASCII raw file") from error
    if len(values) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(values)} values, expected {points * (count + 1)}")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise measure.MeasureError(f"{path}: a value is not a number") from error
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_spectra(vectors):
    """Each noise source's output spectrum (V/sqrt(Hz)) by device path, without its parts.

    ngspice names a device's total onoise.m.PATH.MODEL or onoise_PATH, and its parts with a further
    suffix (.1overf, _thermal). The squares of the totals must add up to the output spectrum.
    """
    if "onoise_spectrum" not in vectors:
        raise measure.MeasureError("the noise output has no onoise_spectrum")
    names = [name for name in vectors if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names):
            continue
        path = re.sub(r"\.m[^.]+$", "", name[len("onoise.m."):]) if name.startswith("onoise.m.") \
            else name[len("onoise_"):].removeprefix("r.")
        totals[path] = vectors[name]
    if not totals:
        raise measure.MeasureError("the noise output names no device")
    total = vectors["onoise_spectrum"]
    summed = np.sqrt(sum(value ** 2 for value in totals.values()))
    if np.any(total <= 0) or np.max(np.abs(summed / total - 1.0)) > 0.01:
        raise measure.MeasureError("the devices' spectra do not add up to the output spectrum")
    return totals


def group_spectra(totals, groups):
    """Output spectra summed in power over named groups of devices; a device in no group fails."""
    summed = {name: 0.0 for name, _ in groups}
    for path, spectrum in totals.items():
        found = [name for name, pattern in groups if pattern.search(path)]
        if len(found) != 1:
            raise measure.MeasureError(f"noise source {path} falls in {len(found)} groups")
        summed[found[0]] = summed[found[0]] + spectrum ** 2
    return {name: np.sqrt(value) for name, value in summed.items()}


# NETLIST COPIES

def subckt_lines(netlist, name):
    """Element lines of one subcircuit, continuation lines joined."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise measure.MeasureError(f"{netlist}: no subcircuit {name}")
    lines = []
    for line in found.group(0).splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def element_nodes(line):
    tokens = line.split()
    if tokens[0][0].upper() == "X":
        first = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
        return tokens[1:first - 1]
    return tokens[1:3]


def filter_resistor(netlist):
    """A copy of the bridge's input filter resistor between rpa and rpb, to measure its value."""
    found = FILTER_PATTERN.findall("\n".join(subckt_lines(netlist, "silo_bridge")))
    if len(found) != 2:
        raise measure.MeasureError(f"{netlist}: found {len(found)} res_xhigh_po filter resistors, expected two")
    if len({(model, rest) for _, model, rest in found}) != 1:
        raise measure.MeasureError("the two filter resistors differ, so one measured value can't stand for both")
    _, model, rest = found[0]
    return f"XRPROBE rpa rpb 0 {model} {rest}"


def starving_devices(lines, nodes):
    """Names of the devices that starve the first ring stage: every device from VDD into the starved
    node of STARVING_DEVICE, in netlist order."""
    if STARVING_DEVICE not in nodes:
        raise measure.MeasureError(f"silo_vco has no {STARVING_DEVICE}")
    starved = nodes[STARVING_DEVICE][0].upper()
    names = [line.split()[0].upper() for line in lines]
    return [name for name in names if len(nodes[name]) == 4
            and nodes[name][0].upper() == starved and nodes[name][2].upper() == "VDD"]


def bridge_groups(netlist):
    """Groups of the bridge deck's noise sources, silo_bridge's devices named one by one from their model.
    The ideal resistors that stand in for the filter resistors' silent bodies join the filter group."""
    members = {name: [] for name, _ in BRIDGE_MODELS}
    for line in subckt_lines(netlist, "silo_bridge"):
        tokens = line.split()
        if tokens[0][0].upper() != "X":
            continue
        model = tokens[len(element_nodes(line)) + 1]
        found = [name for name, pattern in BRIDGE_MODELS if pattern.search(model)]
        if found:
            members[found[0]].append(re.escape(tokens[0].lower()))
    if not members["bridge_res"] or not members["filter_res"]:
        raise measure.MeasureError(f"{netlist}: silo_bridge has no bridge or no filter resistor")
    groups = []
    for name, names in members.items():
        alternatives = "|".join(names) if names else "(?!)"
        extra = "|rnf[pn]$" if name == "filter_res" else ""
        groups.append((name, re.compile(rf"^(xbridge\.({alternatives})(\.|$){extra})")))
    return (*groups, *OTHER_GROUPS), members["filter_res"]


def vco_bias_copy(netlist):
    """silo_vco without its ring and edge restorer, and a copy of each device that starves the first
    stage, their drains joined at SENSE so that SENSE carries the sum of their currents.

    Every node that a mirror of a starving gate drives belongs to the ring or the restorer, and so does
    every node that shares a device with one of them, except the supplies and the starving gates.
    """
    lines = subckt_lines(netlist, "silo_vco")
    nodes = {line.split()[0].upper(): element_nodes(line) for line in lines}
    try:
        starving = starving_devices(lines, nodes)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{netlist}: {error}") from error
    gates = {nodes[name][1].upper() for name in starving}
    kept_nodes = {"VDD", "VSS"} | gates
    ring = {pins[0].upper() for pins in nodes.values()
            if len(pins) == 4 and pins[1].upper() in gates and pins[0].upper() not in kept_nodes}
    grown = True
    while grown:
        touched = {pin.upper() for pins in nodes.values() if ring & {pin.upper() for pin in pins} for pin in pins}
        grown = bool(touched - kept_nodes - ring)
        ring |= touched - kept_nodes
    ports = {"VCTRL", "VMID", "C0", "C1", "C2", "C3", "IBIAS"}
    if ring & ports:
        raise measure.MeasureError(f"the ring reaches the VCO's ports {sorted(ring & ports)}")
    body = [line for line in lines if not ring & {pin.upper() for pin in element_nodes(line)}]
    copies = []
    for index, name in enumerate(starving, 1):
        tokens = next(line for line in lines if line.split()[0].upper() == name).split()
        copies.append(" ".join([f"{SENSE_DEVICE}{index}", "SENSE", *tokens[2:]]))
    return "\n".join([".subckt silo_vco_bias VDD VSS VCTRL VMID C0 C1 C2 C3 IBIAS SENSE", *body, *copies, ".ends"])


# SPECTRA AND STATISTICS

def loop_shaping(loop_gain):
    """Transfer of the VCO's own noise (1/(1+L)) and of noise at the loop's input (L/(1+L))."""
    loop_gain = np.asarray(loop_gain, complex)
    return 1.0 / (1.0 + loop_gain), loop_gain / (1.0 + loop_gain)


def allan_variance(frequency, psd, tau, points=64):
    """Allan variance from a one-sided spectrum of relative frequency, S_y (1/Hz), tabulated on a rising
    grid and interpolated in log-log: 2 * integral of S_y sin^4(pi f tau) / (pi f tau)^2 df.

    Above 64/tau the fourth power of the sine is replaced by its mean of 3/8, and above the table the
    last value is carried on to infinity. Below the table the spectrum is left out.
    """
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise measure.MeasureError("the spectrum needs a rising grid of positive frequencies")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise measure.MeasureError("the spectrum must be positive and finite")
    low, high = frequency[0], frequency[-1]
    edge = min(points / tau, high)

    def spectrum(f):
        return np.exp(np.interp(np.log(f), np.log(frequency), np.log(psd)))

    grid = np.union1d(np.geomspace(low, edge, 4000), np.linspace(low, edge, points * points))
    x = np.pi * grid * tau
    variance = np.trapezoid(2.0 * spectrum(grid) * np.sin(x) ** 4 / x ** 2, grid)
    if edge < high:
        tail = np.geomspace(edge, high, 2000)
        variance += np.trapezoid(0.75 * spectrum(tail) / (np.pi * tail * tau) ** 2, tail)
    variance += 0.75 * psd[-1] / (np.pi * tau) ** 2 / high
    return float(variance)


def period_jitter(frequency, psd, lock):
    """Rms period jitter in seconds and relative to the period, taken as the Allan deviation at one
    period: the rms difference of successive periods over sqrt(2), which flicker noise leaves finite."""
    relative = np.sqrt(allan_variance(frequency, psd, 1.0 / lock))
    return float(relative / lock), float(relative)


def spot(frequency, values, target):
    """A spectrum's value at one frequency, interpolated in log-log."""
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(values))))


# BENCH

def simulate(folder, text, operating_point=True):
    """One deck at the corner's temperature. A failed operating point would silently become a transient
    one, which .noise must not linearise about."""
    output = run.simulate(folder, text, "ngspice.log")
    run.check_temperature(output, float(os.environ["SIGNOFF_TEMP"]))
    if operating_point and "Transient op started" in output:
        raise run.BenchError(f"the operating point failed in {folder}")
    return output


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # BRIDGE AND OTA
    lines = [loop.switched_capacitor(netlist), filter_resistor(netlist)]
    bridge_output = simulate(folder / "bridge", run.deck(root, "noise_bridge.sp", header, netlist, lines=lines))
    arm, csw = (run.figure(bridge_output, name) for name in ("rsw_ohm", "csw_f"))
    frequency, (step, bridge) = loop.read_complex(folder / "bridge" / "step.txt", 2)
    check, (admittance,) = loop.read_complex(folder / "bridge" / "admittance.txt", 1)
    vectors = read_raw(folder / "bridge" / "noise.raw")
    if not (check.shape == frequency.shape == vectors["frequency"].shape
            and np.allclose(check, frequency) and np.allclose(vectors["frequency"], frequency)):
        raise measure.MeasureError("the bridge deck's AC and noise sweeps have different frequencies")
    devices = device_spectra(vectors)
    groups_by_model, filters = bridge_groups(netlist)
    if any(re.match(rf"xbridge\.({'|'.join(filters)})\..*rbody$", path) for path in devices):
        raise measure.MeasureError("ngspice gives the filter resistors' body its own noise, so the added "
                                   "sources would count it twice")
    groups = group_spectra(devices, groups_by_model)

    # VCO GAIN
    frequencies = []
    for name, control in (("vco_low", VMID - loop.VCO_STEP), ("vco_high", VMID + loop.VCO_STEP)):
        text = run.deck(root, "loop_vco.sp", header, netlist, lines=[f".param vctl={control:.4f}"])
        simulate(folder / name, text, operating_point=False)
        time, out = measure.read_wrdata(folder / name / "vco.txt", ["out"])["out"]
        frequencies.append(loop.settled_frequency(time, out, float(os.environ["SIGNOFF_VDD"]) / 2))
    gain_vco = loop.relative_gain(*frequencies, loop.VCO_STEP)

    # VCO BIAS CHAIN
    bias = vco_bias_copy(netlist)
    count = sum(line.startswith(SENSE_DEVICE) for line in bias.splitlines())
    text = run.deck(root, "noise_vco.sp", header, netlist, lines=[bias])
    output = simulate(folder / "vco", text)
    starving = run.figure(output, "isense_a")
    vco_vectors = read_raw(folder / "vco" / "noise.raw")
    if vco_vectors["frequency"].shape != frequency.shape or not np.allclose(vco_vectors["frequency"], frequency):
        raise measure.MeasureError("the VCO deck's noise sweep differs from the bridge deck's")
    vco_devices = device_spectra(vco_vectors)
    own = [path for path in vco_devices if re.match(rf"xbias\.{SENSE_DEVICE.lower()}\d+$", path)]
    if len(own) != count:
        raise measure.MeasureError(f"found {len(own)} noise sources for the {count} starving devices")

    # REFERRED TO RELATIVE FREQUENCY
    # The bias chain's noise current is referred to VCTRL by its low-frequency gain, and the VCO's
    # measured gain turns that into relative frequency, so the chain's own poles filter its noise.
    lock = 1.0 / (arm * csw)
    loop_gain = -step * gain_vco / admittance
    cross, margin = loop.crossover(frequency, loop_gain)
    vco_shape, input_shape = loop_shaping(loop_gain)
    to_vctrl = abs(vco_vectors["onoise_spectrum"][0] / vco_vectors["inoise_spectrum"][0])
    vco_psd = (gain_vco * vco_vectors["onoise_spectrum"] / to_vctrl) ** 2
    vco_own_psd = gain_vco ** 2 * sum(vco_devices[path] ** 2 for path in own) / to_vctrl ** 2
    input_psd = {name: np.abs(spectrum / step) ** 2 for name, spectrum in groups.items()}
    total_input = np.abs(vectors["onoise_spectrum"] / step) ** 2
    psd = np.abs(vco_shape) ** 2 * vco_psd + np.abs(input_shape) ** 2 * total_input

    differential = np.abs(bridge)
    res_nv = spot(frequency, np.sqrt(input_psd["bridge_res"]) * differential, SPOT_HZ) * 1e9
    # The arm is an ideal resistor of similar value, so kit resistors that had lost their thermal
    # noise would fall far below it.
    if not res_nv > 0 or spot(frequency, groups["bridge_res"], SPOT_HZ) < 0.1 * spot(frequency, groups["arm"], SPOT_HZ):
        raise measure.MeasureError(f"the bridge resistors make {res_nv:.3g} nV/sqrt(Hz) of noise, too little "
                                   f"for their value, so ngspice has left them silent")
    jitter, relative = period_jitter(frequency, psd, lock)

    print(f"lock_khz = {lock / 1e3:.3f}")
    print(f"crossover_hz = {cross:.1f}")
    print(f"pm_deg = {margin:.1f}")
    print(f"vco_gain_per_v = {gain_vco:.3f}")
    print(f"starving_na = {starving * 1e9:.4f}")
    print(f"filter_mohm = {run.figure(bridge_output, 'rfilt_ohm') * 1e-6:.3f}")
    print(f"bridge_res_nv = {res_nv:.1f}")
    for name in PRINTED_GROUPS:
        print(f"in_{name}_10hz_ppm = {spot(frequency, np.sqrt(input_psd[name]), SPOT_HZ) * 1e6:.4g}")
    print(f"in_total_10hz_ppm = {spot(frequency, np.sqrt(total_input), SPOT_HZ) * 1e6:.4g}")
    print(f"vco_10hz_ppm = {spot(frequency, np.sqrt(vco_psd), SPOT_HZ) * 1e6:.4g}")
    print(f"vco_10khz_ppm = {spot(frequency, np.sqrt(vco_psd), 1e4) * 1e6:.4g}")
    print(f"vco_own_10khz_pct = {100 * spot(frequency, vco_own_psd, 1e4) / spot(frequency, vco_psd, 1e4):.1f}")
    print(f"jitter_ns = {jitter * 1e9:.2f}")
    print(f"jitter_ppm = {relative * 1e6:.1f}")
    print(f"period_jitter_pct = {relative * 100:.4f}")
    for label, tau in TAUS.items():
        print(f"adev_{label}_ppm = {np.sqrt(allan_variance(frequency, psd, tau)) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, run.BenchError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
