from pathlib import Path

import pytest

from silo import loop, held, measure, model, model_sweep

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# BRIDGE EQUATIONS

def test_arm_resistance_from_inp():
    # INP 0.4 of the way from V_BOT to V_TOP: R_SW / (R_REF + R_SW) = 0.4
    assert model.arm_resistance(0.3 + 0.8 * 0.4, 18e6) == pytest.approx(12e6, rel=1e-12)


def test_effective_capacitance_falls_as_inp_rises():
    low = model.effective_capacitance(0.62, 18e6, 32768.0)
    assert low == pytest.approx(1.0 / (32768.0 * 12e6), rel=1e-12)
    assert model.effective_capacitance(0.64, 18e6, 32768.0) < low


def test_inp_outside_the_rails_fails():
    with pytest.raises(measure.MeasureError, match="outside the rails"):
        model.arm_resistance(1.2, 18e6)


def test_balance_frequency_with_the_designed_offset():
    # f = (1 / (R_REF C)) (1 + 2v) / (1 - 2v), v = V_OS / Delta V
    v = 0.03385 / 0.8
    expected = (1 + 2 * v) / (1 - 2 * v) / (18.2e6 * 2e-12)
    assert model.balance_frequency(0.5, 18.2e6, 2e-12, 0.03385) == pytest.approx(expected, rel=1e-12)
    assert model.balance_frequency(0.5, 18.2e6, 2e-12, 0.0) == pytest.approx(1 / (18.2e6 * 2e-12), rel=1e-12)


def test_balance_and_capacitance_agree():
    capacitance = model.effective_capacitance(0.666, 18e6, 33000.0)
    offset = 0.7 - 0.666
    assert model.balance_frequency(0.5, 18e6, capacitance, offset) == pytest.approx(33000.0, rel=1e-12)


def test_duty_shift_sign_and_size():
    # a lock 0.177 % lower per percent of duty above 50 % needs C_eff higher by as much
    duty = 36.0
    half = 2e-12
    at_duty = half / (1 - 0.177 / 100 * (duty - 50))
    assert model.duty_shift(half, at_duty, duty) == pytest.approx(-0.177, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        model.duty_shift(half, at_duty, 50.2)


def test_error_is_absolute():
    assert model.error_pct(33.1e3, 33.0e3) == pytest.approx(0.30303, rel=1e-4)
    assert model.error_pct(32.9e3, 33.0e3) == pytest.approx(0.30303, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        model.error_pct(0.0, 33.0e3)


# HELD RUN

def test_locked_frequency_over_the_last_cycles():
    frequencies = [34000.0] * 60 + [33000.0, 33100.0] * 25
    result = model.locked_frequency(frequencies)
    assert result["lock_hz"] == pytest.approx(33050.0, rel=1e-12)


def test_unsettled_held_run_is_refused():
    frequencies = [33000.0 * (1 + 0.0001 * k) for k in range(80)]
    assert held.trend_pct(frequencies) > held.SETTLED_PCT
    with pytest.raises(measure.MeasureError):
        model.locked_frequency([33000.0] * 30)


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    parameters = model.read_parameters(CASES / "model_tt.txt")
    model.write_parameters(tmp_path / "copy.txt", parameters, "copy")
    again = model.read_parameters(tmp_path / "copy.txt")
    for name in model.SCALARS:
        assert again[name] == pytest.approx(parameters[name], rel=1e-8)
    for point, copy in zip(parameters["code_points"] + parameters["vctrl_points"],
                           again["code_points"] + again["vctrl_points"]):
        assert copy == pytest.approx(point, rel=1e-8)


def test_missing_parameter_fails():
    with pytest.raises(measure.MeasureError, match="ota_gm"):
        model.read_parameters(CASES / "model_missing.txt")
    with pytest.raises(measure.MeasureError):
        model.write_parameters("/dev/null", {"vdd": 1.8})


def test_garbled_parameter_fails():
    with pytest.raises(measure.MeasureError):
        model.read_parameters(CASES / "model_garbled.txt")


def test_input_capacitor_copies(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt silo_bridge A B\nX4 ref VSS sky130_fd_pr__cap_mim_m3_1 l=23.47 w=23.47\n"
                       "X14 ref VSS sky130_fd_pr__cap_mim_m3_1 l=23.47 w=23.47\n.ends\n")
    assert loop.mim_copies(netlist, "ref", "cin").splitlines() == [
        "XCINCOPY0 cin 0 sky130_fd_pr__cap_mim_m3_1 l=23.47 w=23.47",
        "XCINCOPY1 cin 0 sky130_fd_pr__cap_mim_m3_1 l=23.47 w=23.47"]
    with pytest.raises(measure.MeasureError, match="sw"):
        loop.mim_copies(netlist, "sw", "csw")


# STEADY STATE AND THE MODEL

def test_steady_lock_follows_the_bridge():
    parameters = model.read_parameters(CASES / "model_tt.txt")
    lock, vctrl = model.steady_lock(parameters, 8)
    capacitance = parameters["c_eff_low"] * 1.01
    parameters["c_eff_low"] = capacitance
    parameters["c_eff_high"] *= 1.01
    slower, _ = model.steady_lock(parameters, 8)
    assert slower == pytest.approx(lock / 1.01, rel=2e-3)
    assert parameters["ota_vmin"] < vctrl < parameters["ota_vmax"]


def test_model_locks_where_its_equations_do(tmp_path):
    parameters = model.read_parameters(CASES / "model_tt.txt")
    result = model.run_model(model.compile_model(ROOT, tmp_path), CASES / "model_tt.txt")
    lock, vctrl = model.steady_lock(parameters, result["code"])
    assert result["code"] == 8
    assert result["freq_khz"] * 1e3 == pytest.approx(lock, rel=2e-4)
    assert result["vctrl_v"] == pytest.approx(vctrl, abs=2e-3)
    # the lock sits where INP is the pair's offset below INN
    assert result["inp_inn_mv"] == pytest.approx(-parameters["ota_vos"] * 1e3, abs=0.05)


def test_model_holds_a_code(tmp_path):
    parameters = model.read_parameters(CASES / "model_tt.txt")
    parameters["held_code"] = 9
    model.write_parameters(tmp_path / "held.txt", parameters)
    result = model.run_model(model.compile_model(ROOT, tmp_path), tmp_path / "held.txt")
    assert result["code"] == 9
    assert result["freq_khz"] * 1e3 == pytest.approx(model.steady_lock(parameters, 9)[0], rel=2e-4)


@pytest.mark.parametrize("name", ["model_missing.txt", "model_garbled.txt", "no_such_file.txt"])
def test_model_refuses_bad_parameters(tmp_path, name):
    with pytest.raises(measure.MeasureError, match="the model failed"):
        model.run_model(model.compile_model(ROOT, tmp_path), CASES / name)


# SWEEP

def test_quadratic_through_three_points():
    # R(T) = R0 (1 + a dT + b dT^2) is exactly quadratic
    def resistance(t):
        return 18e6 * (1 + 514e-6 * (t - 30) + 1.22e-6 * (t - 30) ** 2)
    xs = [0.0, 27.0, 70.0]
    assert model_sweep.quadratic(xs, [resistance(t) for t in xs], 45.0) == pytest.approx(resistance(45.0), rel=1e-12)
    with pytest.raises(measure.MeasureError):
        model_sweep.quadratic([0.0, 0.0, 70.0], [1.0, 1.0, 2.0], 5.0)


def test_interpolated_parameters_hit_their_runs():
    base = model.read_parameters(CASES / "model_tt.txt")
    points = {}
    for t, scale in ((0.0, 0.98), (27.0, 1.0), (70.0, 1.03)):
        p = {name: base[name] * scale for name in model.SCALARS}
        p["code_points"] = [(c, f * scale, d) for c, f, d in base["code_points"]]
        p["vctrl_points"] = list(base["vctrl_points"])
        points[t] = p
    middle = model_sweep.interpolate_parameters(points, 27.0)
    assert middle["r_ref"] == pytest.approx(base["r_ref"], rel=1e-12)
    assert middle["code_points"][2][1] == pytest.approx(base["code_points"][2][1], rel=1e-12)
    hot = model_sweep.interpolate_parameters(points, 70.0)
    assert hot["c_filt"] == pytest.approx(base["c_filt"] * 1.03, rel=1e-12)


def test_png_is_well_formed():
    data = model_sweep.plot([0, 35, 70], [0.1, -0.2, 0.05], 0.75, "TEMPERATURE (C)", "FROM 27 C (%)", "MODEL")
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert data[12:16] == b"IHDR" and data.endswith(b"IEND\xaeB`\x82")
