import json
from pathlib import Path

import numpy as np
import pytest

from silo import held, measure, post

CASES = Path(__file__).parent / "cases"
VDD = 1.8
EDGE = 1e-9
STROBE_EDGE = 100
RAIL_EDGE = 120
RAIL_ERROR = 4e-3
VCTRL_SLOPE = 1.0  # V/s
FILTER_FARAD = 36e-12  # C_FILT given to the power-up reader


def pwl(points, grid):
    times, values = zip(*points)
    return np.interp(grid, times, values)

CELLS = """* silo_ota, extracted
.subckt silo_ota VDD VSS INP INN OUT IBIAS PRECHARGE VMID
X1 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=26.79 w=26.79
X2 VSS OUT sky130_fd_pr__cap_mim_m3_1 l=26.79 w=26.79
.ends
"""


def synthesize(case, folder):
    """Write a wrdata file of the power-up columns from a case's cycle list, and return its edges."""
    periods = []
    for segment in case["segments"]:
        step = segment.get("step", 0.0)
        periods += [1.0 / (segment["freq_hz"] * (1.0 + step * (len(periods) + k))) if step else
                    1.0 / segment["freq_hz"] for k in range(segment["cycles"])]
    edges = 5e-6 + np.concatenate(([0.0], np.cumsum(periods)))
    stop = edges[-1] + 0.25 * periods[-1]

    out = [(0.0, 0.0)]
    for edge, period in zip(edges, periods + [periods[-1]]):
        fall = edge + case["duty"] * period
        out += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD)]
        if fall < stop:
            out += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    out.append((stop, out[-1][1]))

    if case["done_edge"] is None:
        done_time = None
        done = [(0.0, 0.0), (stop, 0.0)]
    else:
        done_time = edges[case["done_edge"]] + periods[case["done_edge"]] / 2
        done = [(0.0, 0.0), (done_time - EDGE / 2, 0.0), (done_time + EDGE / 2, VDD), (stop, VDD)]

    switch = edges[-30]
    before, after = (value * 1e-9 for value in case["supply_na"])
    supply = [(0.0, before), (switch - EDGE / 2, before), (switch + EDGE / 2, after), (stop, after)]

    strobe = edges[STROBE_EDGE] + periods[STROBE_EDGE] / 2
    marks = [strobe - EDGE / 2, strobe + EDGE / 2, edges[RAIL_EDGE], edges[RAIL_EDGE] + EDGE]
    grid = np.unique(np.array([t for t, _ in out + done + supply] + marks))
    columns = [pwl(out, grid), pwl(done, grid)]
    for bit in (3, 2, 1, 0):
        level = VDD if case["code"] >> bit & 1 else 0.0
        columns.append(pwl([(0.0, 0.0), (switch - EDGE / 2, 0.0), (switch + EDGE / 2, level), (stop, level)], grid))
    current = pwl(supply, grid)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))))
    columns.append(charge / post.CHARGE_FARAD)

    # the first strobe at STROBE_EDGE, the rails off their targets until RAIL_EDGE, VCTRL rising
    strobe = edges[STROBE_EDGE] + periods[STROBE_EDGE] / 2
    rails = edges[RAIL_EDGE]
    columns.append(pwl([(0.0, 0.0), (strobe - EDGE / 2, 0.0), (strobe + EDGE / 2, VDD), (stop, VDD)], grid))
    columns.append(pwl([(0.0, 1.1 + RAIL_ERROR), (rails, 1.1 + RAIL_ERROR), (rails + EDGE, 1.1), (stop, 1.1)], grid))
    columns.append(pwl([(0.0, 0.3 - RAIL_ERROR), (rails, 0.3 - RAIL_ERROR), (rails + EDGE, 0.3), (stop, 0.3)], grid))
    columns.append(0.75 + VCTRL_SLOPE * grid)

    table = np.column_stack([array for column in columns for array in (grid, column)])
    path = folder / "tran.txt"
    np.savetxt(path, table, fmt="%.12e")
    return path, edges, done_time


def load(name):
    return json.loads((CASES / name).read_text())


# POWER-UP CASES

@pytest.mark.parametrize("name", sorted(path.name for path in CASES.glob("*.json")))
def test_power_up_case(name, tmp_path):
    case = load(name)
    path, _, _ = synthesize(case, tmp_path)
    figures = post.power_up(path, FILTER_FARAD)
    expect = case["expect"]
    assert figures["locked"] == expect["locked"]
    assert figures["lock_cycles"] == expect["lock_cycles"]
    assert figures["code"] == expect["code"]
    if "freq_hz" in expect:
        assert figures["freq_hz"] == pytest.approx(expect["freq_hz"], rel=1e-6)
    if "idd_na" in expect:
        assert figures["idd_a"] * 1e9 == pytest.approx(expect["idd_na"], rel=1e-6)


def test_late_lock_is_counted_from_rising_edges(tmp_path):
    case = load("late_lock.json")
    _, edges, done_time = synthesize(case, tmp_path)
    result = measure.lock(edges, done_time)
    assert result["lock_cycles"] == 398

    # one more slow cycle moves the lock by exactly one edge
    case["segments"] = [{"cycles": 398, "freq_hz": 31784.96}, {"cycles": 82, "freq_hz": 32768.0}]
    _, edges, done_time = synthesize(case, tmp_path)
    assert measure.lock(edges, done_time)["lock_cycles"] == 399


def test_fast_start_locks_like_slow_start(tmp_path):
    case = load("late_lock.json")
    case["segments"][0]["freq_hz"] = 33751.04
    _, edges, done_time = synthesize(case, tmp_path)
    assert measure.lock(edges, done_time)["lock_cycles"] == 398


def test_tolerance_edge_inside_and_outside():
    period = 1 / 32768.0
    inside = np.concatenate(([0.0], np.cumsum([period / 1.004] * 10 + [period] * 100)))
    outside = np.concatenate(([0.0], np.cumsum([period / 1.006] * 10 + [period] * 100)))
    assert measure.lock(inside, 0.0)["lock_cycles"] == 1
    assert measure.lock(outside, 0.0)["lock_cycles"] == 11


# EDGES

def test_rising_edges_not_falling():
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.1, 5.0, 5.1, 7.0, 7.1])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.rising_edges(time, value, 0.5) == pytest.approx([1.05, 5.05])


def test_frequency_of_known_square_wave():
    time = np.arange(0, 1e-3, 1e-7)
    value = (np.sin(2 * np.pi * 32768.0 * time) > 0).astype(float)
    frequencies = measure.cycle_frequencies(measure.rising_edges(time, value, 0.5))
    assert np.mean(frequencies) == pytest.approx(32768.0, rel=2e-3)
    assert np.mean(frequencies) != pytest.approx(2 * 32768.0, rel=0.1)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.cycle_frequencies([1e-6])
    with pytest.raises(measure.MeasureError):
        measure.lock(np.arange(30) * 3e-5, 0.0)


# SUPPLY CURRENT

def test_window_mean_of_pulse():
    time = np.array([0.0, 1.0, 1.0, 2.0, 2.0, 4.0])
    current = np.array([1.0, 1.0, 3.0, 3.0, 1.0, 1.0])
    assert measure.window_mean(time, current, 0.0, 4.0) == pytest.approx(1.5)
    assert measure.window_mean(time, current, 1.25, 1.75) == pytest.approx(3.0)
    assert measure.window_mean(time, current, 0.5, 1.5) == pytest.approx(2.0)


def test_current_window_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_first_strobe_figures(tmp_path):
    case = load("steady_32k.json")
    path, edges, _ = synthesize(case, tmp_path)
    strobe = post.power_up(path, FILTER_FARAD)["strobe"]
    assert strobe["time_s"] == pytest.approx(edges[STROBE_EDGE] + 0.5 / 32768.0, rel=1e-6)
    assert strobe["vtop_v"] == pytest.approx(RAIL_ERROR, rel=1e-6)
    assert strobe["vbot_v"] == pytest.approx(-RAIL_ERROR, rel=1e-6)
    assert strobe["ota_a"] == pytest.approx(FILTER_FARAD * VCTRL_SLOPE, rel=1e-6)


def test_strobe_current_uses_the_netlists_filter(tmp_path, monkeypatch, capsys):
    # C_FILT as the simulated netlist draws it: two units of 26.79 um square
    case = load("steady_32k.json")
    path, _, _ = synthesize(case, tmp_path)
    path.rename(tmp_path / "tran.txt")
    (tmp_path / "cells.spice").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tran"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["strobe_ota_na"]) == pytest.approx(2 * 26.79 ** 2 * 2e-15 * VCTRL_SLOPE * 1e9, abs=5e-5)  # printed to 0.1 pA


def test_steady_run_has_no_scatter(tmp_path):
    case = load("steady_32k.json")
    path, _, _ = synthesize(case, tmp_path)
    assert post.power_up(path, FILTER_FARAD)["scatter_pct"] == pytest.approx(0.0, abs=1e-6)


def test_scatter_of_alternating_cycles():
    period = 1 / 32768.0
    periods = [period * (1 + 0.001 * (-1) ** k) for k in range(200)]
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert measure.scatter(edges, 100) == pytest.approx(0.001, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.scatter(edges[:50], 100)


def test_supply_current_sign(tmp_path):
    case = load("steady_32k.json")
    path, _, _ = synthesize(case, tmp_path)
    assert post.power_up(path, FILTER_FARAD)["idd_a"] > 0


def test_charge_current_of_known_ramp():
    time = np.array([0.0, 1e-3, 2e-3, 3e-3])
    charge = np.array([0.0, 100e-12, 250e-12, 300e-12]) / 1e-9
    assert measure.charge_current(time, charge, 0.0, 1e-3, 1e-9) == pytest.approx(100e-9)
    assert measure.charge_current(time, charge, 1e-3, 2e-3, 1e-9) == pytest.approx(150e-9)
    assert measure.charge_current(time, charge, 0.5e-3, 2.5e-3, 1e-9) == pytest.approx(112.5e-9)


def test_spike_in_charge_sense_is_one_step():
    """A 2 mA single-point spike adds only its own charge, and none to a window that excludes it."""
    time = np.linspace(0.0, 1e-3, 1001)
    current = np.full_like(time, 124.3e-9)
    current[500] = 2e-3
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))) / 1e-9
    spike_area = (2e-3 - 124.3e-9) * 1e-6
    assert measure.charge_current(time, charge, 0.0, 1e-3, 1e-9) == pytest.approx(124.3e-9 + spike_area / 1e-3, rel=1e-9)
    assert measure.charge_current(time, charge, 0.6e-3, 1e-3, 1e-9) == pytest.approx(124.3e-9, rel=1e-9)


def test_falling_charge_fails():
    time = np.array([0.0, 1e-3])
    with pytest.raises(measure.MeasureError):
        measure.charge_current(time, np.array([1.0, 0.5]), 0.0, 1e-3, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge_current(time, np.array([1.0, 1.0]), 0.0, 1e-3, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge_current(time, np.array([0.0, 1.0]), 0.0, 2e-3, 1e-9)


# WORST OF SEVERAL

def test_drift_picks_largest_either_order():
    assert measure.worst_drift({27: 100.0, 0: 100.5, 70: 99.3}, 27) == pytest.approx(0.7)
    assert measure.worst_drift({27: 100.0, 0: 99.3, 70: 100.5}, 27) == pytest.approx(0.7)
    assert measure.worst_drift({27: 100.0, 0: 100.7, 70: 99.5}, 27) == pytest.approx(0.7)


def test_line_span_either_order():
    assert measure.span_per_volt({1.5: 99.8, 1.8: 100.0, 1.95: 100.1}, 1.8) == pytest.approx(0.3 / 0.45)
    assert measure.span_per_volt({1.5: 100.1, 1.8: 100.0, 1.95: 99.8}, 1.8) == pytest.approx(0.3 / 0.45)


def test_spreads_need_reference():
    with pytest.raises(measure.MeasureError):
        measure.worst_drift({0: 100.0, 70: 100.1}, 27)
    with pytest.raises(measure.MeasureError):
        measure.span_per_volt({1.8: 100.0}, 1.8)


# BROKEN INPUT

@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "missing.txt"])
def test_broken_file_fails(name):
    with pytest.raises(measure.MeasureError):
        post.power_up(CASES / name, FILTER_FARAD)


def test_code_between_levels_fails(tmp_path):
    case = load("steady_32k.json")
    path, _, _ = synthesize(case, tmp_path)
    table = np.loadtxt(path)
    table[-1, 5] = 0.9
    np.savetxt(path, table, fmt="%.12e")
    with pytest.raises(measure.MeasureError):
        post.power_up(path, FILTER_FARAD)


def test_run_stopped_before_its_end_fails(tmp_path):
    case = load("steady_32k.json")
    path, edges, _ = synthesize(case, tmp_path)
    table = np.loadtxt(path)
    np.savetxt(path, table[table[:, 0] < edges[post.RUN_EDGES - 2]], fmt="%.12e")
    with pytest.raises(measure.MeasureError):
        post.power_up(path, FILTER_FARAD)


# HELD RUNS

def test_held_run_frequency_and_bridge_voltage(tmp_path):
    period = 1 / 40000.0
    edges = 2e-6 + period * np.arange(121)
    grid = np.unique(np.concatenate(([0.0], edges - EDGE / 2, edges + EDGE / 2,
                                     edges + period / 2 - EDGE / 2, edges + period / 2 + EDGE / 2)))
    out = np.zeros_like(grid)
    for edge in edges:
        out[(grid >= edge + EDGE / 2) & (grid <= edge + period / 2 - EDGE / 2)] = VDD
    top = np.full_like(grid, 1.1)
    bottom = np.full_like(grid, 0.3)
    bottom[grid > edges[-30]] = 0.302
    control = np.full_like(grid, 0.71)
    ref = np.full_like(grid, 0.702)
    table = np.column_stack([grid, out, grid, top, grid, bottom, grid, control, grid, ref, grid, ref - 0.001,
                             grid, ref + 0.001, grid, np.full_like(grid, 3.3e-9), grid, np.full_like(grid, 2.7e-9)])
    np.savetxt(tmp_path / "held.txt", table, fmt="%.12e")

    figures = held.held_figures(tmp_path / "held.txt")
    assert figures["freq_hz"] == pytest.approx(40000.0, rel=1e-6)
    assert figures["dv_v"] == pytest.approx(0.798, abs=1e-9)
    assert figures["vtop_v"] == pytest.approx(1.1, abs=1e-9)
    assert figures["vbot_v"] == pytest.approx(0.302, abs=1e-9)
    assert figures["top_share"] == pytest.approx(0.1, abs=1e-9)
    assert figures["trend_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["state"]["vctrl"] == pytest.approx(0.71, abs=1e-9)
    assert figures["state"]["inn"] == pytest.approx(0.703, abs=1e-9)
    assert held.continued_start(figures["state"]) == (".ic v(xsilo.vctrl)=0.710000 v(xsilo.xcore.xbridge.ref)=0.702000 "
                                                      "v(xsilo.xcore.inp)=0.701000 v(xsilo.xcore.inn)=0.703000")


def test_held_run_too_short_fails(tmp_path):
    grid = [0.0, 1e-5, 2e-5]
    table = np.column_stack([grid, [0.0, 1.8, 0.0], grid, [1.1] * 3, grid, [0.3] * 3, grid, [0.7] * 3,
                             grid, [0.7] * 3, grid, [0.7] * 3, grid, [0.7] * 3, grid, [3e-9] * 3, grid, [3e-9] * 3])
    np.savetxt(tmp_path / "held.txt", table, fmt="%.12e")
    with pytest.raises(measure.MeasureError):
        held.held_figures(tmp_path / "held.txt")


def test_trend_of_known_ramp():
    frequencies = 33000.0 * (1.0 + 1e-4 * np.arange(150))
    expected = 20 * 1e-4 / np.mean(1.0 + 1e-4 * np.arange(130, 150)) * 100.0
    assert held.trend_pct(frequencies) == pytest.approx(expected, rel=1e-9)
    falling = 20 * 1e-4 / np.mean(1.0 + 1e-4 * np.arange(20)) * 100.0
    assert held.trend_pct(frequencies[::-1]) == pytest.approx(falling, rel=1e-9)


def test_trend_ignores_cycle_scatter():
    frequencies = 33000.0 * (1.0 + 0.003 * (-1.0) ** np.arange(150))
    assert held.trend_pct(frequencies) < 0.02


def test_trend_of_slow_tail_exceeds_its_last_step():
    cycles = np.arange(150)
    frequencies = 33000.0 * (1.0 + 0.01 * np.exp(-cycles / 20.0))
    last_step = (frequencies[-40:-20].mean() - frequencies[-20:].mean()) / frequencies[-20:].mean() * 100.0
    assert held.trend_pct(frequencies) > last_step > 0.0


def test_trend_needs_sixty_cycles():
    with pytest.raises(measure.MeasureError):
        held.trend_pct(np.full(59, 33000.0))


def test_deck_overrides_follow_the_template(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "held.sp").write_text("title\n.include $ROOT/x.inc\n.param code=8\n.end\n")
    text = held.deck(tmp_path, "held.sp", "h.spice", "c.spice", {"code": 5, "temp": 70.0, "vdd": 1.8})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include h.spice", ".include c.spice"]
    assert f".include {tmp_path}/x.inc" in lines
    assert lines.index(".param code=5") > lines.index(".param code=8")
    assert ".temp 70" in lines and lines[-1] == ".end"


def test_step_response_of_damped_loop():
    """A loop released from 2 % low, overshooting by a quarter of the step once."""
    final = 33000.0
    frequencies = np.full(150, final)
    frequencies[:held.RELEASE_EDGE - 1] = final * 0.98
    frequencies[held.RELEASE_EDGE - 1:held.RELEASE_EDGE + 9] = final * 0.99
    frequencies[held.RELEASE_EDGE + 9:held.RELEASE_EDGE + 19] = final * 1.005
    frequencies[held.RELEASE_EDGE + 19] = final * 1.006
    response = held.step_response(frequencies)
    assert response["step_pct"] == pytest.approx(100 / 98 * 2, rel=1e-6)
    assert response["overshoot_pct"] == pytest.approx(30.0, rel=1e-6)
    assert response["settle_cycles"] == 21


def test_step_too_small_fails():
    with pytest.raises(measure.MeasureError):
        held.step_response(np.full(150, 33000.0))


# CALIBRATION RUNS

def calibration_file(case, folder):
    path, _, _ = synthesize(case, folder)
    table = np.loadtxt(path)[:, :2 * len(post.CALIBRATION_COLUMNS)]
    np.savetxt(folder / "calibrate.txt", table, fmt="%.12e")
    return folder / "calibrate.txt"


def test_calibrated_code_and_cycles(tmp_path):
    case = load("steady_32k.json")
    assert post.calibrated_code(calibration_file(case, tmp_path)) == (7, 151)


def test_calibration_without_done_fails(tmp_path):
    case = load("never_done.json")
    with pytest.raises(measure.MeasureError):
        post.calibrated_code(calibration_file(case, tmp_path))
