"""Running a bench's decks with ngspice and reading figures from their output."""

import re
import subprocess
from pathlib import Path

from silo import measure

MIM_FARAD_PER_UM2 = 2e-15  # cap_mim_m3_1 as drawn
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    """A simulation of the bench failed, or its result is undecided."""


# DECKS

def deck(root, template, header, netlist, settings=None, lines=()):
    """A runnable deck: the template with the corner's header and cells, extra lines ahead of its body,
    and settings that override its own (none keeps the corner's temperature)."""
    text = (root / "benches" / template).read_text().replace("$ROOT", str(root)).splitlines()
    body = [line for line in text[1:] if line.strip().lower() != ".end"]
    overrides = []
    if settings:
        overrides = [f".param {name}={value:g}" for name, value in settings.items() if name != "temp"]
        overrides.append(f".temp {settings['temp']:g}")
    return "\n".join([text[0], f".include {header}", f".include {netlist}", *lines, *body, *overrides, ".end", ""])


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


# OUTPUT

def check_temperature(output, temp):
    """The run must have simulated at the temperature it was given, and at no other."""
    found = {float(line.split("=")[1].split()[0]) for line in output.splitlines() if "Doing analysis at TEMP" in line}
    if found != {temp}:
        raise BenchError(f"the run simulated at {sorted(found)} C, not {temp:g} C")


def figure(output, name):
    """The last value that ngspice printed under a name."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise measure.MeasureError(f"no {name} in the ngspice output")
    try:
        return float(found[-1])
    except ValueError as error:
        raise measure.MeasureError(f"{name} = {found[-1]} is not a number") from error


# NETLISTS

def spice_number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(netlist, cell):
    """The body of one subcircuit of a netlist file, which must define it exactly once."""
    pattern = re.compile(rf"^\.subckt\s+{cell}\s.*?^\.ends", re.I | re.M | re.S)
    found = pattern.findall(Path(netlist).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{netlist}: found {len(found)} {cell} subcircuits, expected one")
    return found[0]


def mim_farad(netlist, cell, net):
    """Drawn capacitance of the MIM capacitors between a net of a cell and VSS, from the cell's
    netlist (one instance in the schematic, the drawn units in an extracted netlist)."""
    total = 0.0
    for line in subcircuit(netlist, cell).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("X"):
            continue
        if fields[3].lower() != "sky130_fd_pr__cap_mim_m3_1" or {fields[1].lower(), fields[2].lower()} != {net.lower(), "vss"}:
            continue
        values = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise measure.MeasureError(f"{netlist}: {fields[0]} in {cell} has no W or L")
        copies = spice_number(values.get("m", "1"))
        total += spice_number(values["w"]) * spice_number(values["l"]) * copies * MIM_FARAD_PER_UM2
    if total <= 0.0:
        raise measure.MeasureError(f"{netlist}: no MIM capacitor between {net} and VSS in {cell}")
    return total


def filter_farad(netlist):
    """C_FILT as drawn, from the OTA in the netlist that the bench simulated."""
    return mim_farad(netlist, "silo_ota", "out")
