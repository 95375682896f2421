"""The datasheet: every figure of the last sign-off run with its source, and the main curves."""

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from silo import measure, post, run

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SOURCES = {"schematic": "transistors, with schematics", "extracted": "transistors, extracted layout",
           "layout": "transistors, extracted layout", "configured": "as configured", "model": "model"}
CORNERS = ["tt", "ss", "ff"]

# A held run's 20-cycle mean carries about 0.04 % from the cycles' scatter at the default tolerances and
# a 1 us step, and a drift compares two such means.
DRIFT_RESOLUTION = "resolved to about 0.1 %"
VALUE_NOTES = {"drift": DRIFT_RESOLUTION, "drift_stretch": DRIFT_RESOLUTION}


class DatasheetError(Exception):
    """A table, log or figure that the datasheet needs is missing or unreadable."""


def bench_figures(path):
    """The "name = number" lines that a bench printed, in order of appearance."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DatasheetError(f"{path}: {line!r} is no number") from error
    return figures


def need(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} has no figure {name}")
    return figures[name]


def read_values(path):
    """signoff's own table of row values: row, where, value, unit and netlist."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run signoff first (make signoff)")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path} is not signoff's table of values")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError as error:
            raise DatasheetError(f"{path}: row {row['row']} has value {row['value']!r}") from error
    return rows


def read_specs(*paths):
    """Every [[spec]] row of the given configuration files, by name."""
    specs = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                specs[spec["name"]] = spec
    return specs


def included(configuration):
    with open(configuration, "rb") as handle:
        include = tomllib.load(handle).get("include", [])
    return [Path(configuration).parent.parent / path for path in ([include] if isinstance(include, str) else include)]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if spec.get("stretch") else text


def source(netlist):
    if netlist not in SOURCES:
        raise DatasheetError(f"unknown netlist kind {netlist!r} in the table of values")
    return SOURCES[netlist]


def figure_table(rows, specs, names=(), conditions=None):
    """One line a value, then one a row of the configuration that the run did not measure."""
    conditions = conditions or {}
    lines = ["| Parameter | Row | Condition | Value | Limit | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        spec = specs.get(row["row"])
        if spec is None:
            raise DatasheetError(f"row {row['row']} of the table has no [[spec]] entry")
        value = f"{row['value']:.5g} {row['unit']}".strip()
        if row["row"] in VALUE_NOTES:
            value += f", {VALUE_NOTES[row['row']]}"
        where = ", ".join(part for part in (row["where"], conditions.get(row["row"])) if part)
        lines.append(f"| {spec.get('about', row['row'])} | {row['row']} | {where} | {value} | "
                     f"{limit_text(spec)} | {source(row['netlist'])} |")
    measured = {row["row"] for row in rows}
    for name in names:
        if name not in measured:
            spec = specs[name]
            lines.append(f"| {spec.get('about', name)} | {name} | | not measured | {limit_text(spec)} | |")
    return lines


# POWER-UP TIMING

def deck_parameter(path, name):
    """A .param value of a bench file, in SI units."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    pattern = re.compile(rf"^\.param\b.*?\b{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return run.spice_number(match.group(1))
    raise DatasheetError(f"{path} gives no .param {name}")


def power_up_note(specs, ramp, por_at):
    """How the power-up bench times the supply and POR_N, which the lock count rests on."""
    limit = need(specs.get("lock_cycles", {}), "max", "the lock_cycles row")
    return (f"lock_cycles counts output cycles from the start of a {ramp * 1e6:g} us supply ramp, and the "
            f"power-up bench releases POR_N at {por_at * 1e6:g} us. POR_N comes from outside SILO, and every "
            f"output cycle before its release counts against the {limit:g} cycles, because while POR_N is low "
            "the logic holds code 0000 and the ring runs. At ff, the corner with the most cycles, the figure "
            "holds for a POR_N released up to about 2.6 ms after the start of the ramp (a development power-up of "
            "the extracted core, README, Results).")


# CURVES

def drift_curves(folder):
    """Locked frequency against temperature at each corner, relative to its 27 C value, in percent."""
    curves = {}
    for corner in CORNERS:
        log = Path(folder) / "drift" / f"{corner}_vdd_1.8" / "command.log"
        figures = bench_figures(log)
        frequencies = [need(figures, f"freq_{temp}c_khz", log) for temp in (0, 27, 70)]
        curves[corner] = (np.array([0.0, 27.0, 70.0]), (np.array(frequencies) / frequencies[1] - 1.0) * 100.0,
                          frequencies[1])
    return curves


def line_curve(folder):
    log = Path(folder) / "line" / "tt" / "command.log"
    figures = bench_figures(log)
    supplies = np.array([1.5, 1.8, 1.95])
    frequencies = np.array([need(figures, f"freq_{label}v_khz", log) for label in ("1p5", "1p8", "1p95")])
    return supplies, frequencies


def lock_curve(folder):
    path = Path(folder) / "tran" / "tt" / "tran.txt"
    columns = measure.read_wrdata(path, post.TRAN_COLUMNS)
    time, out = columns["out"]
    edges = measure.rising_edges(time, out, float(np.max(out)) / 2)
    return edges[1:], measure.cycle_frequencies(edges)


def plot(doc, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = []
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, (temps, drift, reference) in drift_curves(folder).items():
        axes.plot(temps, drift, marker="o", label=f"{corner} ({reference:.3f} kHz at 27 C)")
    axes.axhspan(-0.75, 0.75, color="0.9", zorder=0)
    axes.text(0.02, 0.04, f"held runs, {DRIFT_RESOLUTION}", transform=axes.transAxes, fontsize=7)
    axes.set(xlabel="temperature (C)", ylabel="drift from 27 C (%)", title="Held code, 1.8 V (extracted core)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "datasheet_drift.png")
    names.append("datasheet_drift.png")

    supplies, frequencies = line_curve(folder)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(supplies, frequencies, marker="o")
    axes.set(xlabel="supply (V)", ylabel="locked frequency (kHz)", title="Held code, tt, 27 C (extracted core)")
    figure.tight_layout()
    figure.savefig(doc / "datasheet_line.png")
    names.append("datasheet_line.png")

    times, frequencies = lock_curve(folder)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(times * 1e3, frequencies / 1e3, linewidth=0.8)
    # The ring can start fast while its bias is still settling; the scale stops at twice the lock.
    top = 2.0 * float(np.mean(frequencies[-20:]))
    above = int(np.count_nonzero(frequencies > top))
    axes.set_ylim(0.0, top / 1e3)
    if above:
        axes.text(0.98, 0.04, f"{above} early cycles above {top / 1e3:.0f} kHz are off the scale",
                  transform=axes.transAxes, ha="right", fontsize=7)
    axes.set(xlabel="time from the supply ramp (ms)", ylabel="cycle frequency (kHz)",
             title="Power-up, tt (extracted core)")
    figure.tight_layout()
    figure.savefig(doc / "datasheet_lock.png")
    names.append("datasheet_lock.png")
    pyplot.close("all")
    return names


def revision(root):
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError("the datasheet needs the git revision of the run")
    return done.stdout.strip()


def main(argv):
    root = Path.cwd()
    doc = root / "doc"
    # The revision is read before the curves are written, so the datasheet's own files don't mark it dirty.
    tree = revision(root)
    configurations = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    specs = read_specs(*(root / "signoff").glob("*.limits.toml"), *configurations)
    ramp = deck_parameter(root / "benches" / "silo_env.inc", "ramp")
    por_at = deck_parameter(root / "benches" / "silo_logic.inc", "por_at")
    conditions = {"lock_cycles": f"{ramp * 1e6:g} us ramp, POR_N at {por_at * 1e6:g} us"}
    lines = []
    for configuration in configurations:
        folder = root / "build" / "signoff" / configuration.stem / "spec"
        rows = read_values(folder / "values.csv")
        names = list(read_specs(*included(configuration), configuration))
        lines += [f"## Figures of `signoff run signoff/{configuration.name}`", ""]
        lines += figure_table(rows, specs, names, conditions)
        lines.append("")
        if any(row["row"] == "lock_cycles" for row in rows):
            lines += [power_up_note(specs, ramp, por_at), "",
                      "The drift rows come from held runs at ngspice's default tolerances with a 1 us maximum "
                      "step. By an estimate from their cycles' scatter they resolve the drift only to about "
                      "0.1 %, so a figure under that does not show the drift's size.", ""]
    pictures = plot(doc, root / "build" / "signoff" / "silo" / "spec")
    text = [
        "# SILO datasheet",
        "",
        "Generated by `make datasheet` (`python3 -m silo.datasheet`) from the tables of the last `signoff run` "
        f"in the build folder, with the tree at revision {tree}. Do not edit it by hand.",
        "",
        "SILO is a self-calibrating 32.768 kHz RC oscillator for always-on use: a frequency-locked loop around "
        "a Wheatstone bridge, with a 4-bit VCO code set by a successive-approximation search at every "
        "power-up. Each figure below gives the corner or condition it was taken at and its source. Figures "
        "are taken before any trim.",
        "",
        "Every transistor bench that holds the bridge, its switches or the OTA simulates them as extracted from "
        "the drawn core (capacitance only), and the other blocks as schematics. signoff labels such a figure "
        "\"schematic\" when any block of its bench is a schematic, and \"configured\" for the netlists as its "
        "configuration names them, the logic's Icarus runs and the flow included. The model_match row compares "
        "the real-number model with a held run of the transistors.",
        "",
        "| Corner | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
        "| tt | typical | 1.8 V | 27 C | typical |",
        "| ss | slow | 1.5 V | 0 C | high |",
        "| ff | fast | 1.95 V | 70 C | low |",
        "",
        *lines,
        "## Curves",
        "",
        *[f"![{name}]({name})" for name in pictures],
        "",
    ]
    if (doc / "silo_core.png").is_file():
        text += ["The drawn core (bridge, switches and OTA):", "", "![silo_core.png](silo_core.png)", ""]
    (doc / "datasheet.md").write_text("\n".join(text))
    print(f"wrote doc/datasheet.md and {len(pictures)} curves")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
