"""Figures of the whole-circuit benches, printed as 'name = value' for signoff."""

import os
import sys
from pathlib import Path

import numpy as np

from silo import measure, run

TRAN_COLUMNS = ["out", "done", "c3", "c2", "c1", "c0", "charge", "strobe", "vtop", "vbot", "vctrl"]
CHARGE_FARAD = 1e-9  # ccharge in benches/silo_env.inc
SCATTER_CYCLES = 100
RUN_EDGES = 416  # the edge that ends benches/tran.sp
CALIBRATION_COLUMNS = ["out", "done", "c3", "c2", "c1", "c0"]


def code_at_end(columns, vdd):
    """The shifter code that the logic holds at the end of the run."""
    code = 0
    for name in ("c3", "c2", "c1", "c0"):
        level = columns[name][1][-1]
        if vdd * 0.1 < level < vdd * 0.9:
            raise measure.MeasureError(f"code bit {name} ends at {level:.3f} V, neither low nor high")
        code = 2 * code + int(level > vdd / 2)
    return code


def power_up(path, filter_farad):
    """Frequency, code, lock and supply current of one power-up run; filter_farad is C_FILT as drawn."""
    columns = measure.read_wrdata(path, TRAN_COLUMNS)
    time, out = columns["out"]

    # logic levels follow the supply that the run ends on
    vdd = float(np.max(out[time >= time[-1] / 2]))
    edges = measure.rising_edges(time, out, vdd / 2)
    if edges.size < RUN_EDGES:
        raise measure.MeasureError(f"the run stopped after {edges.size} output edges, before the {RUN_EDGES}th that ends it")
    done_time = measure.first_rise(*columns["done"], vdd / 2)
    figures = measure.lock(edges, done_time)

    window = (float(edges[-21]), float(edges[-1]))
    figures["idd_a"] = measure.charge_current(*columns["charge"], *window, CHARGE_FARAD)
    figures["code"] = code_at_end(columns, vdd)
    figures["done_cycles"] = int(np.count_nonzero(edges <= done_time)) if done_time is not None else None
    figures["scatter_pct"] = measure.scatter(edges, SCATTER_CYCLES) * 100.0
    figures["strobe"] = first_strobe(columns, edges, window, vdd, filter_farad)
    return figures


def first_strobe(columns, edges, window, vdd, filter_farad):
    """Rails and OTA output current at the first comparator strobe, or None without a strobe.

    Each rail is given as its distance from its mean over the final window. The OTA output current
    is C_FILT times the slope of VCTRL over the output cycle before the strobe.
    """
    strobe = measure.first_rise(*columns["strobe"], vdd / 2)
    if strobe is None:
        return None
    before = edges[edges < strobe]
    if before.size < 2:
        raise measure.MeasureError(f"the first strobe at {strobe:g} s comes before the second output edge")
    start = strobe - (before[-1] - before[-2])
    figures = {"time_s": strobe}
    for name in ("vtop", "vbot"):
        time, value = columns[name]
        final = measure.window_mean(time, value, *window)
        figures[f"{name}_v"] = float(np.interp(strobe, time, value)) - final
    time, value = columns["vctrl"]
    slope = (float(np.interp(strobe, time, value)) - float(np.interp(start, time, value))) / (strobe - start)
    figures["ota_a"] = filter_farad * slope
    return figures


def calibrated_code(path):
    """The code that the logic holds when CAL_DONE rises, and the output edges up to then."""
    columns = measure.read_wrdata(path, CALIBRATION_COLUMNS)
    time, out = columns["out"]
    vdd = float(np.max(out))
    done = measure.first_rise(*columns["done"], vdd / 2)
    if done is None:
        raise measure.MeasureError("calibration did not finish, so there is no code")
    code = code_at_end(columns, vdd)
    return code, int(np.count_nonzero(measure.rising_edges(time, out, vdd / 2) <= done))


def print_power_up(figures):
    print(f"freq_khz = {figures['freq_hz'] / 1e3:.5f}")
    print(f"code = {figures['code']}")
    print(f"locked = {figures['locked']}")
    if figures["lock_cycles"] is not None:
        print(f"lock_cycles = {figures['lock_cycles']}")
    if figures["done_cycles"] is not None:
        print(f"cal_cycles = {figures['done_cycles']}")
    print(f"run_cycles = {figures['cycles']}")
    print(f"idd_na = {figures['idd_a'] * 1e9:.3f}")
    print(f"scatter_pct = {figures['scatter_pct']:.4f}")
    strobe = figures["strobe"]
    if strobe is not None:
        print(f"strobe_ms = {strobe['time_s'] * 1e3:.4f}")
        print(f"strobe_vtop_mv = {strobe['vtop_v'] * 1e3:.3f}")
        print(f"strobe_vbot_mv = {strobe['vbot_v'] * 1e3:.3f}")
        print(f"strobe_ota_na = {strobe['ota_a'] * 1e9:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("tran", "calibrate"):
        print("usage: python3 -m silo.post tran|calibrate", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    if argv[1] == "tran":
        print_power_up(power_up(folder / "tran.txt", run.filter_farad(folder / "cells.spice")))
    else:
        code, cycles = calibrated_code(folder / "calibrate.txt")
        print(f"code = {code}")
        print(f"cal_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
