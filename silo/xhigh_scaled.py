"""Held drift with the kit card's res_xhigh_po temperature coefficient written into the lengths.

ngspice's combined models drop res_xhigh_po's temperature coefficient. No resistor that carries DC
current is res_xhigh_po; the bodies that remain (the bridge's input-filter resistors) get their length
scaled by 1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 = -1.47e-3 - 5e-7 R_sheet (R_sheet 2000 ohm/sq),
tc2 = 2.7e-6, from the kit's card, in a copy of the netlist for each temperature. silo.held then runs the
drift bench as signoff runs it, with the netlist of each held run's own temperature (the calibration at
27 C takes the 27 C copy). Outside CI: `make xhigh-scaled`, after a drift run at tt.

Usage: python3 -m silo.xhigh_scaled SOURCE_RUN_FOLDER OUT_FOLDER
SOURCE_RUN_FOLDER is a drift run's folder, which holds the header.spice and cells.spice it simulated.
"""

import os
import re
import sys
from pathlib import Path

from silo import held

R_SHEET = 2000.0
TC1 = -1.47e-3 - 5e-7 * R_SHEET
TC2 = 2.7e-6
BODY = re.compile(r"(sky130_fd_pr__res_xhigh_po_0p35\s+)l=(\S+)", re.I)


def scaled_netlist(cells, temp, out):
    """A copy of the netlist with every res_xhigh_po body's length scaled for temp; at least one must be."""
    factor = 1 + TC1 * (temp - 25) + TC2 * (temp - 25) ** 2
    count = 0

    def scale(match):
        nonlocal count
        count += 1
        value = match.group(2)
        length = float(value[:-1]) * 1e3 if value.lower().endswith("k") else float(value)
        return f"{match.group(1)}l={length * factor:.4f}"

    text = BODY.sub(scale, cells)
    if count == 0:
        raise held.BenchError("no res_xhigh_po body in the netlist")
    path = out / f"cells_{temp:g}c.spice"
    path.write_text(text)
    print(f"{path.name}: {count} res_xhigh_po bodies scaled by {factor:.5f}", flush=True)
    return path


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, out = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    folder = out / "spec" / "drift" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    cells = (source / "cells.spice").read_text()
    netlists = {temp: scaled_netlist(cells, temp, out) for temp in (0.0, 27.0, 70.0)}
    os.environ["SIGNOFF_HEADER"] = str(source / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(netlists[27.0])
    os.environ["SIGNOFF_DIR"] = str(folder)

    plain = held.deck

    def deck(root, template, header, netlist, settings=None, lines=()):
        temp = settings["temp"] if settings else 27.0
        return plain(root, template, header, str(netlists[float(temp)]), settings, lines)

    held.deck = deck
    return held.main(["held", "drift"])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
