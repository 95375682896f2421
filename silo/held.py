"""Drift and line benches: calibrate once through the logic at 27 C and 1.8 V, then hold the code."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from silo import measure, post

HELD_COLUMNS = ["out", "vtop", "vbot"]
CALIBRATION = {"temp": 27.0, "vdd": 1.8}
CONDITIONS = {
    "drift": [{"temp": 0.0, "vdd": 1.8}, {"temp": 27.0, "vdd": 1.8}, {"temp": 70.0, "vdd": 1.8}],
    "line": [{"temp": 27.0, "vdd": 1.5}, {"temp": 27.0, "vdd": 1.8}, {"temp": 27.0, "vdd": 1.95}],
}


class BenchError(Exception):
    """A simulation of the bench failed."""


def deck(root, template, header, netlist, settings):
    """A runnable deck: the template with the corner's header and cells, and settings that override its own."""
    lines = (root / "benches" / template).read_text().replace("$ROOT", str(root)).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value:g}" for name, value in settings.items() if name != "temp"]
    overrides.append(f".temp {settings['temp']:g}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *overrides, ".end", ""])


def simulate(folder, text, log_name):
    """Run one deck in its own folder with ngspice, and fail on any error it reports."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / log_name, "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / log_name).read_text(errors="replace")
    if done.returncode != 0 or "Error" in output or "error:" in output.lower():
        raise BenchError(f"ngspice failed in {folder}; see {log_name}")
    return output


def check_temperature(output, temp):
    """The run must have simulated at the temperature it was given, and at no other."""
    found = {float(line.split("=")[1].split()[0]) for line in output.splitlines() if "Doing analysis at TEMP" in line}
    if found != {temp}:
        raise BenchError(f"the run simulated at {sorted(found)} C, not {temp:g} C")


def held_figures(path):
    """Locked frequency and bridge voltage over the last 20 cycles of a held run."""
    columns = measure.read_wrdata(path, HELD_COLUMNS)
    time, out = columns["out"]
    vdd = float(np.max(out[time >= time[-1] / 2]))
    edges = measure.rising_edges(time, out, vdd / 2)
    frequencies = measure.cycle_frequencies(edges)
    if frequencies.size < 60:
        raise measure.MeasureError(f"{frequencies.size} cycles in a held run, fewer than 60")
    window = (float(edges[-21]), float(edges[-1]))
    reference = float(np.mean(frequencies[-20:]))
    spread = float(np.max(np.abs(frequencies[-40:] / reference - 1.0)))
    top = measure.window_mean(*columns["vtop"], *window)
    bottom = measure.window_mean(*columns["vbot"], *window)
    return {"freq_hz": reference, "settled_pct": spread * 100.0, "dv_v": top - bottom}


def main(argv):
    if len(argv) != 2 or argv[1] not in CONDITIONS:
        print("usage: python3 -m silo.held drift|line", file=sys.stderr)
        return 2
    kind = argv[1]
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # CALIBRATION
    output = simulate(folder / "calibration", deck(root, "tran.sp", header, netlist, CALIBRATION), "ngspice.log")
    check_temperature(output, CALIBRATION["temp"])
    calibrated = post.power_up(folder / "calibration" / "tran.txt")
    if not calibrated["locked"]:
        raise BenchError("the calibration run did not lock, so there is no code to hold")
    code = calibrated["code"]
    print(f"code = {code}")
    print(f"cal_freq_khz = {calibrated['freq_hz'] / 1e3:.5f}")

    # HELD RUNS
    frequencies = {}
    for condition in CONDITIONS[kind]:
        name = f"t{condition['temp']:g}_v{condition['vdd']:g}"
        settings = {"code": code, **condition}
        output = simulate(folder / name, deck(root, "held.sp", header, netlist, settings), "ngspice.log")
        check_temperature(output, condition["temp"])
        figures = held_figures(folder / name / "held.txt")
        key = condition["temp"] if kind == "drift" else condition["vdd"]
        frequencies[key] = figures["freq_hz"]
        label = f"{condition['temp']:g}c" if kind == "drift" else f"{condition['vdd']:g}v".replace(".", "p")
        print(f"freq_{label}_khz = {figures['freq_hz'] / 1e3:.5f}")
        print(f"dv_{label}_mv = {figures['dv_v'] * 1e3:.3f}")
        print(f"settle_{label}_pct = {figures['settled_pct']:.4f}")

    if kind == "drift":
        print(f"drift_pct = {measure.worst_drift(frequencies, 27.0):.4f}")
    else:
        print(f"line_pct_per_v = {measure.span_per_volt(frequencies, 1.8):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
