from pathlib import Path

import numpy as np
import pytest

from silo import loop, measure

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(0, 5, 201)


def integrator(unity_hz, pole_hz):
    """Type-1 loop gain with one extra pole."""
    s = 2j * np.pi * FREQUENCY
    return (2 * np.pi * unity_hz / s) / (1 + s / (2 * np.pi * pole_hz))


def test_crossover_of_an_integrator_with_a_pole():
    cross, margin = loop.crossover(FREQUENCY, integrator(300.0, 900.0))
    # exact: f (1 + (f/900)^2)^0.5 = 300
    exact = 900.0 * np.sqrt((np.sqrt(1 + 4 * (300.0 / 900.0) ** 2) - 1) / 2)
    assert cross == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(90.0 - np.degrees(np.arctan(exact / 900.0)), abs=0.2)


def test_crossover_rejects_positive_feedback():
    with pytest.raises(measure.MeasureError, match="not negative"):
        loop.crossover(FREQUENCY, -integrator(300.0, 900.0))


def test_crossover_needs_a_crossing():
    with pytest.raises(measure.MeasureError, match="does not fall"):
        loop.crossover(FREQUENCY, integrator(3e6, 1e7))


def test_corner_and_lag_of_one_pole():
    transfer = 0.2 / (1 + 1j * FREQUENCY / 850.0)
    assert loop.corner_frequency(FREQUENCY, transfer) == pytest.approx(850.0, rel=5e-3)
    assert loop.phase_lag_deg(FREQUENCY, transfer, 300.0) == pytest.approx(np.degrees(np.arctan(300 / 850)), abs=0.1)


def test_relative_gain():
    assert loop.relative_gain(31.0e3, 33.2e3, 0.01) == pytest.approx(2.2e3 / 0.02 / 32.1e3, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        loop.relative_gain(0.0, 33.2e3, 0.01)


def test_settled_frequency_skips_the_start():
    time, out = measure.read_wrdata(CASES / "vco_settled.txt", ["out"])["out"]
    assert loop.settled_frequency(time, out, 0.9) == pytest.approx(32e3, rel=1e-4)


def test_unsettled_frequency_fails():
    time, out = measure.read_wrdata(CASES / "vco_settled.txt", ["out"])["out"]
    with pytest.raises(measure.MeasureError, match="not settled"):
        loop.settled_frequency(time, out, 0.9, cycles=22)


def test_figure_reads_the_last_value(tmp_path):
    output = "rsw_ohm = 1.5e7\nrsw_ohm = 1.537405e+07\ncsw_f = 2.0e-12\n"
    assert loop.figure(output, "rsw_ohm") == pytest.approx(1.537405e7)
    with pytest.raises(measure.MeasureError):
        loop.figure(output, "iarm")


def test_switched_capacitor_is_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt silo_bridge A B\nXCSW SW VSS sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1\n.ends\n")
    assert loop.switched_capacitor(netlist) == "XCSWCOPY0 csw 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1"
    netlist.write_text(".subckt silo_bridge A B\n.ends\n")
    with pytest.raises(measure.MeasureError):
        loop.switched_capacitor(netlist)


def test_switched_capacitor_of_drawn_units(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt silo_ota OUT VSS\nX1 sw VSS sky130_fd_pr__cap_mim_m3_1 l=9 w=9\n.ends\n"
                       ".subckt silo_bridge A B\nX3 sw VSS sky130_fd_pr__cap_mim_m3_1 l=15.74 w=15.74\n"
                       "X4 ref VSS sky130_fd_pr__cap_mim_m3_1 l=23.47 w=23.47\n"
                       "X12 sw VSS sky130_fd_pr__cap_mim_m3_1 l=15.74 w=15.74\n.ends\n")
    lines = loop.switched_capacitor(netlist).splitlines()
    assert lines == ["XCSWCOPY0 csw 0 sky130_fd_pr__cap_mim_m3_1 l=15.74 w=15.74",
                     "XCSWCOPY1 csw 0 sky130_fd_pr__cap_mim_m3_1 l=15.74 w=15.74"]
