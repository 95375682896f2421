"""Figures of the whole-circuit benches, printed as 'name = value' for signoff."""

import os
import sys
from pathlib import Path

import numpy as np

from silo import measure

TRAN_COLUMNS = ["out", "done", "c3", "c2", "c1", "c0", "charge"]
CHARGE_FARAD = 1e-9  # ccharge in benches/silo_env.inc


def code_at_end(columns, vdd):
    """The shifter code that the logic holds at the end of the run."""
    code = 0
    for name in ("c3", "c2", "c1", "c0"):
        level = columns[name][1][-1]
        if vdd * 0.1 < level < vdd * 0.9:
            raise measure.MeasureError(f"code bit {name} ends at {level:.3f} V, neither low nor high")
        code = 2 * code + int(level > vdd / 2)
    return code


def power_up(path):
    """Frequency, code, lock and supply current of one power-up run."""
    columns = measure.read_wrdata(path, TRAN_COLUMNS)
    time, out = columns["out"]

    # logic levels follow the supply that the run ends on
    vdd = float(np.max(out[time >= time[-1] / 2]))
    edges = measure.rising_edges(time, out, vdd / 2)
    done_time = measure.first_rise(*columns["done"], vdd / 2)
    figures = measure.lock(edges, done_time)

    window = (float(edges[-21]), float(edges[-1]))
    figures["idd_a"] = measure.charge_current(*columns["charge"], *window, CHARGE_FARAD)
    figures["code"] = code_at_end(columns, vdd)
    figures["done_cycles"] = int(np.count_nonzero(edges <= done_time)) if done_time is not None else None
    return figures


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


def main(argv):
    if len(argv) != 2 or argv[1] != "tran":
        print("usage: python3 -m silo.post tran", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    print_power_up(power_up(folder / "tran.txt"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
