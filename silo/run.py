"""Running a bench's decks with ngspice and reading figures from their output."""

import fcntl
import hashlib
import re
import shutil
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


# RUNS SHARED BETWEEN BENCHES
# drift and line both calibrate at 27 C and 1.8 V at tt, from the same deck and netlists. The first
# bench to get there runs it in a folder that every bench of one signoff run sees; the other waits for
# it and takes its result.

def file_digest(path):
    """Digest of a file's contents; a netlist's comment lines, which name its corner, are left out."""
    data = Path(path).read_bytes()
    if Path(path).suffix in (".spice", ".sp", ".inc"):
        data = b"\n".join(line for line in data.splitlines() if not line.lstrip().startswith(b"*"))
    return hashlib.sha256(data).hexdigest()


def deck_key(text):
    """Digest of what a deck simulates: its lines without comments, each included file and d_cosim
    library taken by its contents rather than its path."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        for path in re.findall(r'(?i)^\.include\s+"?([^"\s]+)', line.strip()) + re.findall(r'simulation="([^"]+)"', line):
            if not Path(path).is_file():
                raise BenchError(f"the deck names {path}, which is not a file")
            line = line.replace(path, file_digest(path))
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:24]


def shared_simulate(folder, text, log_name, store):
    """simulate(), or the result of the same deck that another bench ran into the folder store. The
    run's files are copied into folder either way, with a note of where they were made."""
    place = Path(store) / deck_key(text)
    place.mkdir(parents=True, exist_ok=True)
    with open(place.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        made_here = not (place / "done").exists()
        if made_here:
            simulate(place, text, log_name)
            (place / "done").write_text("")
    folder.mkdir(parents=True, exist_ok=True)
    for path in place.iterdir():
        if path.is_file() and path.name != "done":
            shutil.copy2(path, folder / path.name)
    (folder / "shared_run.txt").write_text(f"run in {place}{'' if made_here else ', by another bench'}\n")
    return (folder / log_name).read_text(errors="replace")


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


def cpu_seconds(output):
    """The time of a run, from the last "Total analysis time" that ngspice's rusage printed. ngspice measures
    it as elapsed time: it equals the run's CPU time only while the run has a core to itself."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", output, re.M)
    if not found:
        raise measure.MeasureError("no Total analysis time in the ngspice output")
    return float(found[-1])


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
