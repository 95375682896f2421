"""Fine temperature and supply sweeps on the real-number model, its parameters interpolated between
block runs at a few temperatures and supplies."""

import os
import struct
import sys
import zlib
from pathlib import Path

from silo import measure, model

TEMPERATURES = (0.0, 27.0, 70.0)  # block runs at 1.8 V
SUPPLIES = (1.5, 1.8, 1.95)  # block runs at 27 C
NOMINAL = (27.0, 1.8)
TEMPERATURE_SWEEP = [float(t) for t in range(0, 71)]
SUPPLY_SWEEP = [round(1.5 + 0.01 * k, 2) for k in range(46)]
DRIFT_LIMIT_PCT = 0.75  # drift row, signoff/silo.limits.toml
LINE_LIMIT_PCT_PER_V = 1.0  # line row
RECORD = Path("doc/model_sweep.md")
PLOTS = {"temperature": Path("doc/model_temperature.png"), "supply": Path("doc/model_supply.png")}


# INTERPOLATION
# Each parameter is a quadratic through its three block runs: R_REF's tc1 and tc2, the pair's PTAT
# offset and the rails' supply terms all have that form.

def quadratic(xs, ys, x):
    """Lagrange quadratic through three points."""
    if len(xs) != 3 or len(set(xs)) != 3:
        raise measure.MeasureError("a quadratic needs three distinct points")
    total = 0.0
    for i in range(3):
        term = ys[i]
        for j in range(3):
            if j != i:
                term *= (x - xs[j]) / (xs[i] - xs[j])
        total += term
    return total


def interpolate_parameters(points, x):
    """Parameters at x from three {x: parameters} sets of the same shape."""
    xs = sorted(points)
    sets = [points[key] for key in xs]
    for other in sets[1:]:
        if [p[0] for p in other["code_points"]] != [p[0] for p in sets[0]["code_points"]] or \
                [p[0] for p in other["vctrl_points"]] != [p[0] for p in sets[0]["vctrl_points"]]:
            raise measure.MeasureError("the block runs measured the VCO at different points")
    result = {name: quadratic(xs, [s[name] for s in sets], x) for name in model.SCALARS}
    for name in ("code_points", "vctrl_points"):
        result[name] = [(sets[0][name][k][0],) + tuple(quadratic(xs, [s[name][k][column] for s in sets], x)
                                                        for column in (1, 2))
                        for k in range(len(sets[0][name]))]
    return result


# PLOTS
# A plain RGB PNG drawn here, because matplotlib is not installed on the project's machines.

GLYPHS = {
    "0": "01110 10001 10011 10101 11001 10001 01110", "1": "00100 01100 00100 00100 00100 00100 01110",
    "2": "01110 10001 00001 00010 00100 01000 11111", "3": "11110 00001 00001 01110 00001 00001 11110",
    "4": "00010 00110 01010 10010 11111 00010 00010", "5": "11111 10000 11110 00001 00001 10001 01110",
    "6": "00110 01000 10000 11110 10001 10001 01110", "7": "11111 00001 00010 00100 01000 01000 01000",
    "8": "01110 10001 10001 01110 10001 10001 01110", "9": "01110 10001 10001 01111 00001 00010 01100",
    ".": "00000 00000 00000 00000 00000 01100 01100", "-": "00000 00000 00000 11111 00000 00000 00000",
    "+": "00000 00100 00100 11111 00100 00100 00000",
    ",": "00000 00000 00000 00000 01100 00100 01000", "%": "11001 11010 00010 00100 01000 01011 10011",
    "(": "00010 00100 01000 01000 01000 00100 00010", ")": "01000 00100 00010 00010 00010 00100 01000",
    " ": "00000 00000 00000 00000 00000 00000 00000", "/": "00001 00010 00010 00100 01000 01000 10000",
    "A": "01110 10001 10001 11111 10001 10001 10001", "C": "01110 10001 10000 10000 10000 10001 01110",
    "D": "11110 10001 10001 10001 10001 10001 11110", "E": "11111 10000 10000 11110 10000 10000 11111",
    "F": "11111 10000 10000 11110 10000 10000 10000", "G": "01110 10001 10000 10111 10001 10001 01111",
    "H": "10001 10001 10001 11111 10001 10001 10001", "I": "01110 00100 00100 00100 00100 00100 01110",
    "K": "10001 10010 10100 11000 10100 10010 10001", "L": "10000 10000 10000 10000 10000 10000 11111",
    "M": "10001 11011 10101 10101 10001 10001 10001", "N": "10001 11001 10101 10011 10001 10001 10001",
    "O": "01110 10001 10001 10001 10001 10001 01110", "P": "11110 10001 10001 11110 10000 10000 10000",
    "Q": "01110 10001 10001 10001 10101 10010 01101", "R": "11110 10001 10001 11110 10100 10010 10001",
    "S": "01111 10000 10000 01110 00001 00001 11110", "T": "11111 00100 00100 00100 00100 00100 00100",
    "U": "10001 10001 10001 10001 10001 10001 01110", "V": "10001 10001 10001 10001 10001 01010 00100",
    "W": "10001 10001 10001 10101 10101 10101 01010", "Y": "10001 10001 01010 00100 00100 00100 00100",
    "Z": "11111 00001 00010 00100 01000 10000 11111", "B": "11110 10001 10001 11110 10001 10001 11110",
}
WHITE, BLACK, GREY, BLUE, RED = (255, 255, 255), (0, 0, 0), (215, 215, 215), (20, 70, 200), (200, 30, 30)


class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.pixels = [[WHITE] * width for _ in range(height)]

    def dot(self, x, y, colour, size=1):
        for dy in range(size):
            for dx in range(size):
                px, py = int(x) + dx, int(y) + dy
                if 0 <= px < self.width and 0 <= py < self.height:
                    self.pixels[py][px] = colour

    def line(self, x0, y0, x1, y1, colour, size=1):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for k in range(steps + 1):
            share = k / steps
            self.dot(x0 + share * (x1 - x0), y0 + share * (y1 - y0), colour, size)

    def text(self, x, y, words, colour=BLACK, scale=2):
        for character in words.upper():
            rows = GLYPHS[character].split()
            for row, bits in enumerate(rows):
                for column, bit in enumerate(bits):
                    if bit == "1":
                        self.dot(x + column * scale, y + row * scale, colour, scale)
            x += 6 * scale

    def png(self):
        raw = b"".join(b"\x00" + bytes(value for pixel in row for value in pixel) for row in self.pixels)

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

        header = struct.pack(">IIBBBBB", self.width, self.height, 8, 2, 0, 0, 0)
        return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")


def ticks(low, high, count=5):
    step = (high - low) / count
    return [low + k * step for k in range(count + 1)]


def plot(xs, ys, limit, x_label, y_label, title):
    """Line plot of ys against xs with dashed lines at plus and minus limit, as PNG bytes."""
    canvas = Canvas(640, 400)
    left, right, top, bottom = 90, 610, 50, 330
    span = max(limit * 1.2, max(abs(y) for y in ys) * 1.1)
    x_low, x_high = min(xs), max(xs)

    def to_x(x):
        return left + (x - x_low) / (x_high - x_low) * (right - left)

    def to_y(y):
        return bottom - (y + span) / (2 * span) * (bottom - top)

    for value in ticks(x_low, x_high, round((x_high - x_low) / (10 if x_high - x_low > 5 else 0.05))):
        canvas.line(to_x(value), top, to_x(value), bottom, GREY)
        label = f"{value:.2f}" if x_high - x_low < 5 else f"{value:.0f}"
        canvas.text(to_x(value) - 6 * len(label), bottom + 10, label)
    for value in ticks(-span, span, 4):
        canvas.line(left, to_y(value), right, to_y(value), GREY)
        label = f"{value:+.2f}"
        canvas.text(left - 12 * len(label) - 6, to_y(value) - 7, label)
    for sign in (1, -1):
        for k in range(left, right, 12):
            canvas.line(k, to_y(sign * limit), min(k + 6, right), to_y(sign * limit), RED, 2)
    canvas.line(left, top, right, top, BLACK)
    canvas.line(left, bottom, right, bottom, BLACK)
    canvas.line(left, top, left, bottom, BLACK)
    canvas.line(right, top, right, bottom, BLACK)
    for k in range(1, len(xs)):
        canvas.line(to_x(xs[k - 1]), to_y(ys[k - 1]), to_x(xs[k]), to_y(ys[k]), BLUE, 2)
    canvas.text(left, 4, title)
    canvas.text((left + right) / 2 - 6 * len(x_label), bottom + 38, x_label)
    canvas.text(8, top - 26, y_label)
    return canvas.png()


# SWEEPS

def sweep(program, folder, points, axis, code, name):
    """Locked frequency of the model at each value of the axis, with the code held."""
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    for value in axis:
        parameters = interpolate_parameters(points, value)
        parameters["held_code"] = code
        path = folder / f"{name}_{value:g}.txt"
        model.write_parameters(path, parameters)
        results.append((value, model.run_model(program, path)["freq_khz"]))
    return results


def deviations(results, reference):
    base = dict(results)[reference]
    return [(value, (frequency / base - 1.0) * 100.0) for value, frequency in results]


def record(temperature, supply, drift, line, code, conditions):
    """The generated sweep record in Markdown."""
    verdict = {True: "met", False: "missed"}
    lines = [
        "# Model sweeps",
        "",
        "This record and its two plots are generated by `make model-sweep` (`silo/model_sweep.py`) and are",
        "not edited by hand. They come from the real-number model (`model/silo_model.sv`), not from the",
        "transistors. Its parameters come from block runs (the drawn core extracted, the other blocks as",
        "schematics) at the typical corner at 0, 27 and 70 C (1.8 V) and at 1.5, 1.8 and 1.95 V (27 C), and",
        "each parameter is taken as a quadratic through",
        "its three runs, the form of R_REF's tc1 and tc2 and of the pair's PTAT offset.",
        "",
        f"The model searches once at 27 C and 1.8 V and keeps the code it finds ({code}) for every other",
        "point, as the product does after its power-up.",
        "",
        "| figure | limit | model | status |",
        "|---|---|---|---|",
        f"| drift over 0 to 70 C at 1.8 V | at most {DRIFT_LIMIT_PCT} % | {drift:.3f} % | "
        f"{verdict[drift <= DRIFT_LIMIT_PCT]} |",
        f"| line sensitivity over 1.5 to 1.95 V at 27 C | at most {LINE_LIMIT_PCT_PER_V} %/V | {line:.3f} %/V | "
        f"{verdict[line <= LINE_LIMIT_PCT_PER_V]} |",
        "",
        "The dashed lines of the plots mark the drift limit and the 0.45 % span that 1 %/V allows over",
        "1.5 to 1.95 V.",
        "",
        "![Locked frequency against temperature](model_temperature.png)",
        "",
        "![Locked frequency against supply](model_supply.png)",
        "",
        "## Block parameters",
        "",
        "| condition | R_REF (MOhm) | C_eff (pF) | pair offset (mV) | Delta V (mV) | duty shift (% per %) | VCO code 1000 (kHz) | OUT duty (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (temp, vdd), p in sorted(conditions.items()):
        code8 = dict((c, (f, d)) for c, f, d in p["code_points"])[8]
        lines.append(f"| {temp:g} C, {vdd:g} V | {p['r_ref'] * 1e-6:.4f} | {p['c_eff_low'] * 1e12:.4f} | "
                     f"{p['ota_vos'] * 1e3:.3f} | {(p['v_top'] - p['v_bot']) * 1e3:.2f} | {p['duty_shift']:.4f} | "
                     f"{code8[0] * 1e-3:.3f} | {code8[1]:.2f} |")
    lines += ["", "## Temperature sweep at 1.8 V", "", "| temperature (C) | frequency (kHz) | from 27 C (%) |",
              "|---|---|---|"]
    base = dict(temperature)[27.0]
    lines += [f"| {t:g} | {f:.4f} | {(f / base - 1) * 100:+.3f} |" for t, f in temperature]
    lines += ["", "## Supply sweep at 27 C", "", "| supply (V) | frequency (kHz) | from 1.8 V (%) |", "|---|---|---|"]
    base = dict(supply)[1.8]
    lines += [f"| {v:.2f} | {f:.4f} | {(f / base - 1) * 100:+.3f} |" for v, f in supply]
    return "\n".join(lines) + "\n"


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # BLOCK RUNS
    conditions = {}
    for temp, vdd in sorted({(t, NOMINAL[1]) for t in TEMPERATURES} | {(NOMINAL[0], v) for v in SUPPLIES}):
        settings = {"temp": temp, "vdd": vdd}
        blocks = model.Blocks(root, folder / f"t{temp:g}_v{vdd:g}", header, netlist, settings)
        conditions[(temp, vdd)] = model.block_parameters(blocks, vdd)

    # SEARCH AT 27 C AND 1.8 V
    program = model.compile_model(root, folder / "model")
    model.write_parameters(folder / "nominal.txt", conditions[NOMINAL])
    code = model.run_model(program, folder / "nominal.txt")["code"]

    # SWEEPS
    by_temperature = {t: conditions[(t, NOMINAL[1])] for t in TEMPERATURES}
    by_supply = {v: conditions[(NOMINAL[0], v)] for v in SUPPLIES}
    temperature = sweep(program, folder / "points", by_temperature, TEMPERATURE_SWEEP, code, "t")
    supply = sweep(program, folder / "points", by_supply, SUPPLY_SWEEP, code, "v")
    drift = measure.worst_drift(dict(temperature), NOMINAL[0])
    line = measure.span_per_volt(dict(supply), NOMINAL[1])

    RECORD.write_text(record(temperature, supply, drift, line, code, conditions))
    PLOTS["temperature"].write_bytes(plot(*zip(*deviations(temperature, NOMINAL[0])), DRIFT_LIMIT_PCT,
                                          "TEMPERATURE (C)", "FROM 27 C (%)", "MODEL, TT, 1.8 V, CODE HELD"))
    PLOTS["supply"].write_bytes(plot(*zip(*deviations(supply, NOMINAL[1])), LINE_LIMIT_PCT_PER_V * (SUPPLIES[-1] - SUPPLIES[0]),
                                     "SUPPLY (V)", "FROM 1.8 V (%)", "MODEL, TT, 27 C, CODE HELD"))
    print(f"code = {code}")
    print(f"drift_pct = {drift:.4f}")
    print(f"line_pct_per_v = {line:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
