"""Held-code benches: calibrate once through the logic at 27 C and 1.8 V, then hold the code."""

import os
import sys
from pathlib import Path

import numpy as np

from silo import measure, post
from silo.run import BenchError, check_temperature, cpu_seconds, deck, shared_simulate

HELD_COLUMNS = ["out", "vtop", "vbot", "vctrl", "ref", "inp", "inn", "top_m1", "top_m2"]  # top_m1/2: reg_top pair
STATE_NODES = {"vctrl": "xsilo.vctrl", "ref": "xsilo.xcore.xbridge.ref", "inp": "xsilo.xcore.inp",
               "inn": "xsilo.xcore.inn"}
CALIBRATION = {"temp": 27.0, "vdd": 1.8}
CONDITIONS = {
    "drift": [{"temp": 0.0, "vdd": 1.8}, {"temp": 27.0, "vdd": 1.8}, {"temp": 70.0, "vdd": 1.8}],
    "line": [{"temp": 27.0, "vdd": 1.5}, {"temp": 27.0, "vdd": 1.8}, {"temp": 27.0, "vdd": 1.95}],
    "step": [{"temp": 27.0, "vdd": 1.8}],
}
RELEASE_EDGE = 16  # benches/held.sp
LAST = 20
SETTLED_PCT = 0.1  # change of the frequency over 20 cycles at the end of the run
TREND_CYCLES = 60
LOCK_PCT = 0.5


def trend_pct(frequencies):
    """Change of the frequency over 20 cycles, in percent of the last 20 cycles' mean, from a
    least-squares line through the last 60 cycles."""
    tail = np.asarray(frequencies[-TREND_CYCLES:], dtype=float)
    if tail.size < TREND_CYCLES:
        raise measure.MeasureError(f"{tail.size} cycles, fewer than the {TREND_CYCLES} that the trend needs")
    slope = np.polyfit(np.arange(tail.size), tail, 1)[0]
    return abs(float(slope) * LAST / float(np.mean(tail[-LAST:]))) * 100.0


def held_figures(path):
    """Locked frequency and bridge voltage over the last 20 cycles of a held run."""
    columns = measure.read_wrdata(path, HELD_COLUMNS)
    time, out = columns["out"]
    vdd = float(np.max(out[time >= time[-1] / 2]))
    edges = measure.rising_edges(time, out, vdd / 2)
    frequencies = measure.cycle_frequencies(edges)
    if frequencies.size < TREND_CYCLES + RELEASE_EDGE:
        raise measure.MeasureError(f"{frequencies.size} cycles in a held run, fewer than {TREND_CYCLES + RELEASE_EDGE}")
    window = (float(edges[-LAST - 1]), float(edges[-1]))
    reference = float(np.mean(frequencies[-LAST:]))
    trend = trend_pct(frequencies)
    top = measure.window_mean(*columns["vtop"], *window)
    bottom = measure.window_mean(*columns["vbot"], *window)
    state = {name: measure.window_mean(*columns[name], *window) for name in STATE_NODES}
    # reg_top's OTA: the pair's imbalance |I1 - I2| over its tail I1 + I2 (its 1:B mirror carries the rest)
    pair = [measure.window_mean(*columns[name], *window) for name in ("top_m1", "top_m2")]
    top_share = abs(pair[0] - pair[1]) / (pair[0] + pair[1])
    return {"freq_hz": reference, "trend_pct": trend, "dv_v": top - bottom, "state": state,
            "frequencies": frequencies, "vtop_v": top, "vbot_v": bottom, "top_share": top_share}


def shared_store(folder):
    """The folder for runs that benches share: beside the benches' own folders, so that it lasts one
    signoff run (SIGNOFF_DIR is .../spec/BENCH/CORNER)."""
    return Path(folder).parents[1] / "shared_runs"


def continued_start(state):
    """The .ic line that starts a continued run where the run before it ended, on the nodes that
    settle slowly: C_FILT, C_IN and the input filters."""
    return ".ic " + " ".join(f"v({STATE_NODES[name]})={value:.6f}" for name, value in state.items())


def settled_run(folder, name, text_for, temp, store, continue_unsettled=True):
    """A held run, continued once for 150 more cycles from where it ended if it has not settled.
    text_for(lines, precharged) gives the deck. A run whose deck another bench of the same signoff run
    has simulated is taken from the folder store (silo.run.shared_simulate). Returns the run's name and
    figures."""
    output = shared_simulate(folder / name, text_for((), 1), "ngspice.log", store)
    check_temperature(output, temp)
    figures = held_figures(folder / name / "held.txt")
    figures["first_trend_pct"] = figures["trend_pct"]
    figures["cpu_s"] = cpu_seconds(output)
    if figures["trend_pct"] <= SETTLED_PCT or not continue_unsettled:
        return name, figures
    later = f"{name}_continued"
    output = shared_simulate(folder / later, text_for([continued_start(figures["state"])], 0), "ngspice.log", store)
    check_temperature(output, temp)
    continued = held_figures(folder / later / "held.txt")
    continued["first_trend_pct"] = figures["trend_pct"]
    continued["cpu_s"] = figures["cpu_s"] + cpu_seconds(output)
    return later, continued


def step_response(frequencies):
    """Overshoot in percent of the step, and cycles from the release until every later cycle lies
    within 0.5 % of the final frequency."""
    before = float(np.mean(frequencies[RELEASE_EDGE - 10:RELEASE_EDGE - 1]))
    final = float(np.mean(frequencies[-LAST:]))
    after = frequencies[RELEASE_EDGE - 1:]
    step = final - before
    if abs(step) < 1e-3 * final:
        raise measure.MeasureError(f"a step of {step / final * 100:.3f} % is too small to read an overshoot")
    overshoot = max(0.0, float(np.max((after - final) / step))) * 100.0
    outside = np.nonzero(np.abs(after / final - 1.0) * 100.0 > LOCK_PCT)[0]
    settle = int(outside[-1]) + 1 if outside.size else 0
    return {"step_pct": step / before * 100.0, "overshoot_pct": overshoot, "settle_cycles": settle}


def main(argv):
    if len(argv) != 2 or argv[1] not in CONDITIONS:
        print("usage: python3 -m silo.held drift|line|step", file=sys.stderr)
        return 2
    kind = argv[1]
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # CALIBRATION
    # At tt, drift and line calibrate from the same deck, and both hold the code at 27 C and 1.8 V, as the
    # model bench's held run does at tt: one run serves them all (silo.run.shared_simulate), in a folder
    # beside the benches' own in the same signoff run.
    store = shared_store(folder)
    output = shared_simulate(folder / "calibration", deck(root, "calibrate.sp", header, netlist, CALIBRATION),
                             "ngspice.log", store)
    check_temperature(output, CALIBRATION["temp"])
    code, cycles = post.calibrated_code(folder / "calibration" / "calibrate.txt")
    print(f"code = {code}")
    print(f"cal_cycles = {cycles}")
    # CPU figures are ngspice's own; a run that another bench made (shared_run.txt) cost its CPU once.
    calibration_cpu = cpu_seconds(output)
    print(f"cal_cpu_s = {calibration_cpu:.1f}")
    print(f"cal_cpu_per_cycle_s = {calibration_cpu / cycles:.3f}")

    # HELD RUNS
    # The step bench holds the next code up, so that the loop must slew a whole code step.
    held_code = code + 1 if kind == "step" and code < 15 else code - 1 if kind == "step" else code

    # The held runs go one after another, because signoff already runs benches side by side up to the
    # machine's cores. A condition far from the 27 C lock (the VCO at VMID runs about 20 % fast at 70 C)
    # may not have settled after 150 cycles, so drift and line continue it for 150 more from where it ended.
    def held_run(condition):
        def text_for(lines, precharged):
            settings = {"code": held_code, "precharged": precharged, **condition}
            return deck(root, "held.sp", header, netlist, settings, lines)
        name = f"t{condition['temp']:g}_v{condition['vdd']:g}"
        return settled_run(folder, name, text_for, condition["temp"], store, continue_unsettled=kind != "step")

    results = [held_run(condition) for condition in CONDITIONS[kind]]

    frequencies = {}
    unsettled = []
    for condition, (name, figures) in zip(CONDITIONS[kind], results):
        label = f"{condition['temp']:g}c" if kind == "drift" else f"{condition['vdd']:g}v".replace(".", "p")
        print(f"freq_{label}_khz = {figures['freq_hz'] / 1e3:.5f}")
        print(f"dv_{label}_mv = {figures['dv_v'] * 1e3:.3f}")
        print(f"vtop_{label}_mv = {figures['vtop_v'] * 1e3:.3f}")
        print(f"vbot_{label}_mv = {figures['vbot_v'] * 1e3:.3f}")
        print(f"top_share_{label}_pct = {figures['top_share'] * 100:.2f}")
        print(f"trend_{label}_pct = {figures['trend_pct']:.4f}")
        if name.endswith("_continued"):
            print(f"trend_{label}_first_pct = {figures['first_trend_pct']:.4f}")
        run_cycles = 300 if name.endswith("_continued") else 150
        print(f"cycles_{label} = {run_cycles}")
        print(f"cpu_{label}_s = {figures['cpu_s']:.1f}")
        print(f"cpu_per_cycle_{label}_s = {figures['cpu_s'] / run_cycles:.3f}")
        if figures["trend_pct"] > SETTLED_PCT:
            unsettled.append(f"{name} moves by {figures['trend_pct']:.3f} % over 20 cycles")
        if kind == "step":
            response = step_response(figures["frequencies"])
            print(f"held_code = {held_code}")
            print(f"step_pct = {response['step_pct']:.3f}")
            print(f"overshoot_pct = {response['overshoot_pct']:.2f}")
            print(f"settle_cycles = {response['settle_cycles']}")
        key = condition["temp"] if kind == "drift" else condition["vdd"]
        frequencies[key] = figures["freq_hz"]
    if unsettled:
        raise BenchError("held runs not settled at the end of the run: " + "; ".join(unsettled))

    if kind == "drift":
        print(f"drift_pct = {measure.worst_drift(frequencies, 27.0):.4f}")
    elif kind == "line":
        print(f"line_pct_per_v = {measure.span_per_volt(frequencies, 1.8):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
