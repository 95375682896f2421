"""Model bench: the real-number model's locked frequency, from block runs at the corner, against a held
run of the transistors at the same corner and the model's code."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from silo import held, loop, measure, run

VMID = 0.75
RAIL_TOP, RAIL_BOTTOM = 1.1, 0.3  # ideal rails of benches/model_bridge_dc.sp
CODES = (0, 4, 8, 12, 15)  # benches/model_vco.sp
VCTRL_POINTS = (0.45, 0.7, 0.725, 0.775, 0.8, 1.05)
CLOCK_LOW, CLOCK_HIGH = 0.98, 1.02  # bridge clocks about the estimated lock
TYPICAL_DUTY_SHIFT = -0.177  # percent of lock per percent of duty, duty bench at tt
BRIDGE_SETTLED_V = 1e-4  # INP between the bridge runs' last two windows, 0.05 % of frequency
MODEL_SOURCES = ("rtl/silo_cal.sv", "model/silo_model.sv", "model/silo_model_run.sv")
KIT_CELLS = "rtl/kit_cells.f"  # the clock gate and its OR from the kit's own Verilog
CELLS_LOG = "ngspice.log"
LOCK_CYCLES = 50  # held-run cycles in the transistors' locked frequency


# DECKS

def figures(output, names):
    return {name: loop.figure(output, name) for name in names}


class Blocks:
    """Block runs at the signoff corner, each in its own folder under the run's."""

    def __init__(self, root, folder, header, netlist, settings=None):
        self.root, self.folder, self.header, self.netlist = root, folder, header, netlist
        self.settings = settings

    def run(self, name, template, lines=()):
        text = run.deck(self.root, template, self.header, self.netlist, self.settings, list(lines))
        output = run.simulate(self.folder / name, text, CELLS_LOG)
        if self.settings:
            run.check_temperature(output, self.settings["temp"])
        return output

    def ota(self):
        output = self.run("ota", "model_ota.sp")
        return figures(output, ["ota_vos_mv", "ota_gm_ns", "ota_isrc_na", "ota_isnk_na", "ota_go_ns",
                                "ota_cout_pf", "ota_vmax_v", "ota_vmin_v"])

    def bridge_dc(self):
        lines = [loop.mim_copies(self.netlist, "sw", "csw"), loop.mim_copies(self.netlist, "ref", "cin")]
        output = self.run("bridge_dc", "model_bridge_dc.sp", lines)
        return figures(output, ["div_ratio", "rref_mohm", "csw_drawn_pf", "cin_pf", "cref_pf", "filter_us"])

    def bridge(self, name, clock, duty):
        output = self.run(name, "model_bridge.sp", [f".param fclk={clock:.6g} duty={duty:.6g}"])
        result = figures(output, ["inp_v", "inn_v", "vtop_v", "vbot_v", "inp_early_v"])
        if abs(result["inp_v"] - result["inp_early_v"]) > BRIDGE_SETTLED_V:
            raise measure.MeasureError(f"{name}: INP moved by {(result['inp_v'] - result['inp_early_v']) * 1e3:.3f} mV "
                                       f"between its last two windows, so the bridge has not settled")
        return result

    def vco(self):
        output = self.run("vco", "model_vco.sp")
        codes = [(code, loop.figure(output, f"f_code{code}_hz"), loop.figure(output, f"duty_code{code}_pct"))
                 for code in CODES]
        points = [(point, loop.figure(output, f"f_vctrl{point:g}_hz"), loop.figure(output, f"duty_vctrl{point:g}_pct"))
                  for point in VCTRL_POINTS]
        return codes, points

    def comparator(self):
        return loop.figure(self.run("comp", "model_comp.sp"), "comp_offset_mv")


# BRIDGE EQUATIONS

def arm_resistance(inp, r_ref, top=RAIL_TOP, bottom=RAIL_BOTTOM):
    """The switched arm's resistance that puts REF, and so INP, at inp."""
    share = (inp - bottom) / (top - bottom)
    if not 0.0 < share < 1.0:
        raise measure.MeasureError(f"INP at {inp:.4f} V lies outside the rails")
    return r_ref * share / (1.0 - share)


def effective_capacitance(inp, r_ref, clock, top=RAIL_TOP, bottom=RAIL_BOTTOM):
    """C_eff of the switched arm from its mean INP at a known clock."""
    return 1.0 / (clock * arm_resistance(inp, r_ref, top, bottom))


def balance_frequency(ratio, r_ref, capacitance, offset, top=RAIL_TOP, bottom=RAIL_BOTTOM):
    """The clock at which INP sits offset below INN: f = 1/(R_SW C), with R_SW from the divider."""
    share = ratio - offset / (top - bottom)
    return (1.0 - share) / (share * r_ref * capacitance)


def duty_shift(capacitance_half, capacitance_duty, duty):
    """Lock shift in percent per percent of duty, from C_eff at 50 % and at another duty."""
    if abs(duty - 50.0) < 1.0:
        raise measure.MeasureError(f"a duty of {duty:.2f} % is too close to 50 % for a slope")
    return (capacitance_half / capacitance_duty - 1.0) * 100.0 / (duty - 50.0)


def error_pct(model, transistors):
    if not (model > 0 and transistors > 0):
        raise measure.MeasureError("a locked frequency is not positive")
    return abs(model / transistors - 1.0) * 100.0


# STEADY STATE
# The model's own equations solved for the lock at a held code, to check the time-domain model.

def interpolate(x, points, column):
    """Piecewise-linear in the first column, extrapolated from the end segments."""
    xs = [point[0] for point in points]
    ys = [point[column] for point in points]
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    return ys[k] + (x - xs[k]) / (xs[k + 1] - xs[k]) * (ys[k + 1] - ys[k])


def clamped(x, points, column):
    """Piecewise-linear, held at the end values."""
    if x <= points[0][0]:
        return points[0][column]
    if x >= points[-1][0]:
        return points[-1][column]
    return interpolate(x, points, column)


def steady_lock(parameters, code):
    """Locked frequency and VCTRL at a held code, where the OTA's output current is zero."""
    p = parameters
    spread = p["v_top"] - p["v_bot"]
    inn = p["v_bot"] + spread * p["div_ratio"]

    def state(vctrl):
        frequency = (interpolate(code, p["code_points"], 1) * clamped(vctrl, p["vctrl_points"], 1)
                     / clamped(p["v_mid"], p["vctrl_points"], 1))
        duty = (interpolate(code, p["code_points"], 2) + clamped(vctrl, p["vctrl_points"], 2)
                - clamped(p["v_mid"], p["vctrl_points"], 2))
        half = p["c_eff_low"] + (frequency - p["f_low"]) / (p["f_high"] - p["f_low"]) * (p["c_eff_high"] - p["c_eff_low"])
        arm = 1.0 / (frequency * half / (1.0 + p["duty_shift"] / 100.0 * (duty - 50.0)))
        inp = p["v_bot"] + spread * arm / (p["r_ref"] + arm)
        drive = inp - inn + p["ota_vos"]
        limit = p["ota_isrc"] if drive > 0 else p["ota_isnk"]
        return frequency, limit * math.tanh(p["ota_gm"] * drive / limit) - p["ota_go"] * (vctrl - p["v_mid"])

    low, high = p["ota_vmin"], p["ota_vmax"]
    if state(low)[1] < 0 or state(high)[1] > 0:
        raise measure.MeasureError(f"code {code} cannot lock inside the OTA's output range")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if state(middle)[1] > 0:
            low = middle
        else:
            high = middle
    return state(0.5 * (low + high))[0], 0.5 * (low + high)


# PARAMETERS

SCALARS = ("vdd", "v_top", "v_bot", "v_mid", "div_ratio", "r_ref", "c_eff_low", "c_eff_high", "f_low", "f_high",
           "duty_shift", "c_ref", "filter_tau", "ota_vos", "ota_gm", "ota_go", "ota_isrc", "ota_isnk",
           "ota_vmin", "ota_vmax", "c_filt", "comp_offset")


def block_parameters(blocks, vdd):
    """The model's parameters from block runs at one corner, in SI units."""
    ota = blocks.ota()
    bridge = blocks.bridge_dc()
    codes, points = blocks.vco()
    vos = ota["ota_vos_mv"] * 1e-3
    r_ref = bridge["rref_mohm"] * 1e6

    # EFFECTIVE C_SW
    # Two clocks at 50 % duty about the lock estimated from the drawn C_SW and a typical duty slope,
    # and a third at the estimate with the VCO's own duty at code 1000, for the duty slope at the corner.
    vco_duty = dict((code, duty) for code, _, duty in codes)[8]
    estimate = balance_frequency(bridge["div_ratio"], r_ref, bridge["csw_drawn_pf"] * 1e-12, vos)
    estimate *= 1.0 + TYPICAL_DUTY_SHIFT / 100.0 * (vco_duty - 50.0)
    low, high = CLOCK_LOW * estimate, CLOCK_HIGH * estimate
    runs = {}
    for name, clock, duty in (("bridge_low", low, 50.0), ("bridge_high", high, 50.0),
                              ("bridge_duty", estimate, vco_duty)):
        result = blocks.bridge(name, clock, duty / 100.0)
        result["c_eff"] = effective_capacitance(result["inp_v"], r_ref, clock, result["vtop_v"], result["vbot_v"])
        runs[name] = result
    half = runs["bridge_low"]["c_eff"] + (estimate - low) / (high - low) * (
        runs["bridge_high"]["c_eff"] - runs["bridge_low"]["c_eff"])
    shift = duty_shift(half, runs["bridge_duty"]["c_eff"], vco_duty)
    rails = runs["bridge_duty"]

    reference = dict((code, frequency) for code, frequency, _ in codes)[8]
    parameters = {
        "vdd": vdd, "v_top": rails["vtop_v"], "v_bot": rails["vbot_v"], "v_mid": VMID,
        "div_ratio": bridge["div_ratio"], "r_ref": r_ref,
        "c_eff_low": runs["bridge_low"]["c_eff"], "c_eff_high": runs["bridge_high"]["c_eff"],
        "f_low": low, "f_high": high, "duty_shift": shift,
        "c_ref": bridge["cref_pf"] * 1e-12, "filter_tau": bridge["filter_us"] * 1e-6,
        "ota_vos": vos, "ota_gm": ota["ota_gm_ns"] * 1e-9, "ota_go": ota["ota_go_ns"] * 1e-9,
        "ota_isrc": ota["ota_isrc_na"] * 1e-9, "ota_isnk": ota["ota_isnk_na"] * 1e-9,
        "ota_vmin": ota["ota_vmin_v"], "ota_vmax": ota["ota_vmax_v"], "c_filt": ota["ota_cout_pf"] * 1e-12,
        "comp_offset": blocks.comparator() * 1e-3,
        "code_points": [(code, frequency, duty) for code, frequency, duty in codes],
        "vctrl_points": sorted([(point, frequency / reference, duty) for point, frequency, duty in points]
                               + [(VMID, 1.0, vco_duty)]),
    }
    return parameters


def write_parameters(path, parameters, comment=None):
    """The model's parameter file: one "name value" line each, then the VCO's points."""
    missing = [name for name in SCALARS if name not in parameters]
    if missing:
        raise measure.MeasureError(f"model parameters missing: {', '.join(missing)}")
    lines = [f"# {comment}"] if comment else []
    lines += [f"{name} {parameters[name]:.9g}" for name in SCALARS]
    if "held_code" in parameters:
        lines.append(f"held_code {int(parameters['held_code'])}")
    lines += [f"code_point {code:d} {frequency:.9g} {duty:.9g}" for code, frequency, duty in parameters["code_points"]]
    lines += [f"vctrl_point {point:.9g} {ratio:.9g} {duty:.9g}" for point, ratio, duty in parameters["vctrl_points"]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as written by write_parameters."""
    parameters = {"code_points": [], "vctrl_points": []}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: {error}") from error
        if words[0] in ("code_point", "vctrl_point") and len(values) == 3:
            point = (int(values[0]),) + tuple(values[1:]) if words[0] == "code_point" else tuple(values)
            parameters[words[0] + "s"].append(point)
        elif words[0] in SCALARS + ("held_code",) and len(values) == 1:
            parameters[words[0]] = values[0]
        else:
            raise measure.MeasureError(f"{path}:{number}: cannot read {line!r}")
    missing = [name for name in SCALARS if name not in parameters]
    if missing:
        raise measure.MeasureError(f"{path}: missing {', '.join(missing)}")
    return parameters


# MODEL

def compile_model(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "silo_model.vvp"
    sources = [str(root / source) for source in MODEL_SOURCES]
    command = ["iverilog", "-g2012", "-c", str(root / KIT_CELLS), "-o", str(program), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {done.stderr.strip()}")
    return program


def run_model(program, parameter_path):
    """Chosen code and locked frequency of the model, which must finish cleanly."""
    done = subprocess.run(["vvp", "-n", str(program), f"+params={parameter_path}"], capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in output.upper():
        raise measure.MeasureError(f"the model failed on {parameter_path}: {output.strip()}")
    result = figures(output, ["code", "cal_cycles", "freq_khz", "vctrl_v", "duty_pct", "inp_inn_mv"])
    result["code"] = int(result["code"])
    return result


# TRANSISTORS

def transistors(root, folder, header, netlist, temp, vdd, code):
    """Locked frequency of the whole circuit with the model's code held.

    The transistors hold the code that the model's search chose, so that both lock at the same code
    and no calibration of the whole circuit is simulated here. The transistors' own search is shown by
    the power-up bench at every corner.
    """
    # The settings in the held benches' order, so that at tt the run is the drift and line benches' 27 C
    # run when the codes agree, and is simulated once for all three.
    def text_for(lines, precharged):
        settings = {"code": code, "precharged": precharged, "temp": temp, "vdd": vdd}
        return run.deck(root, "held.sp", header, netlist, settings, lines)

    name, result = held.settled_run(folder, "held", text_for, temp, held.shared_store(folder.parent))
    if result["trend_pct"] > held.SETTLED_PCT:
        raise run.BenchError(f"{name}: the frequency still moves by {result['trend_pct']:.3f} % over 20 cycles")
    result.update(locked_frequency(result["frequencies"]), code=code, cycles=300 if name.endswith("_continued") else 150)
    return result


def locked_frequency(frequencies, cycles=LOCK_CYCLES):
    """Mean frequency of the last cycles of a settled held run.

    Single cycles of the whole circuit scatter by about 0.15 % rms, so the mean is taken over more
    cycles than the held benches' 20 to bring its own scatter well under the model's 0.3 %.
    """
    if len(frequencies) < cycles:
        raise measure.MeasureError(f"{len(frequencies)} cycles in the held run, fewer than {cycles}")
    last = frequencies[-cycles:]
    return {"lock_hz": float(sum(last) / cycles)}


def print_parameters(parameters):
    print(f"bridge_ratio = {parameters['div_ratio']:.6f}")
    print(f"r_ref_mohm = {parameters['r_ref'] * 1e-6:.5f}")
    print(f"c_eff_pf = {parameters['c_eff_low'] * 1e12:.5f}")
    print(f"duty_shift_pct_per_pct = {parameters['duty_shift']:.4f}")
    print(f"dv_mv = {(parameters['v_top'] - parameters['v_bot']) * 1e3:.3f}")
    print(f"ota_vos_mv = {parameters['ota_vos'] * 1e3:.4f}")
    print(f"ota_gm_ns = {parameters['ota_gm'] * 1e9:.3f}")
    print(f"ota_gain = {parameters['ota_gm'] / parameters['ota_go']:.1f}")
    print(f"comp_offset_mv = {parameters['comp_offset'] * 1e3:.4f}")
    for code, frequency, duty in parameters["code_points"]:
        print(f"vco_code{code}_khz = {frequency * 1e-3:.4f}")
    print(f"vco_duty_pct = {dict((c, d) for c, _, d in parameters['code_points'])[8]:.3f}")
    slope = [point for point in parameters["vctrl_points"] if point[0] in (0.725, 0.775)]
    if len(slope) == 2:
        print(f"vco_gain_per_v = {(slope[1][1] - slope[0][1]) / (slope[1][0] - slope[0][0]):.3f}")


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # BLOCKS AND MODEL
    corner = os.environ["SIGNOFF_CORNER"]
    parameters = block_parameters(Blocks(root, folder / "blocks", header, netlist), vdd)
    write_parameters(folder / "model_parameters.txt", parameters,
                     f"Generated by the model bench (silo/model.py) from block runs at {corner}. Do not edit.")
    print_parameters(parameters)
    model = run_model(compile_model(root, folder / "model"), folder / "model_parameters.txt")
    blocks_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"model_code = {model['code']}")
    print(f"model_freq_khz = {model['freq_khz']:.5f}")
    print(f"model_vctrl_v = {model['vctrl_v']:.4f}")

    # TRANSISTORS
    circuit = transistors(root, folder / "circuit", header, netlist, temp, vdd, model["code"])
    print(f"held_code = {circuit['code']}")
    print(f"freq_khz = {circuit['lock_hz'] * 1e-3:.5f}")
    print(f"trend_pct = {circuit['trend_pct']:.4f}")
    print(f"freq_last20_khz = {circuit['freq_hz'] * 1e-3:.5f}")
    print(f"trend_last20_pct = {circuit['trend_pct']:.4f}")
    print(f"held_dv_mv = {circuit['dv_v'] * 1e3:.3f}")
    # ngspice's own CPU time of the held run (150 cycles, or 300 if continued); at tt it may have been
    # made by the drift or line bench (circuit/held/shared_run.txt), and then cpu_s does not hold it.
    print(f"held_cpu_s = {circuit['cpu_s']:.1f}")
    print(f"held_cpu_per_cycle_s = {circuit['cpu_s'] / circuit['cycles']:.3f}")
    print(f"freq_err_pct = {error_pct(model['freq_khz'] * 1e3, circuit['lock_hz']):.4f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
