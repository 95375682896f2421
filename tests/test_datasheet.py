from pathlib import Path

import pytest

from silo import datasheet, measure

CASES = Path(__file__).parent / "cases"


def test_bench_figures_of_known_log():
    figures = datasheet.bench_figures(CASES / "bench_figures.log")
    assert figures == {"code": 9.0, "cal_cycles": 209.0, "freq_0c_khz": 33.26193, "dv_0c_mv": 798.144}


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text("freq_0c_khz = 33.2.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(tmp_path / "command.log")


def test_missing_log_and_figure_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(tmp_path / "command.log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.need({"freq_27c_khz": 33.0}, "freq_70c_khz", "drift")


def test_values_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nidd,tt,130.533,nA,schematic\n")
    rows = datasheet.read_values(path)
    specs = {"idd": {"name": "idd", "about": "supply current", "max": 220}}
    table = datasheet.figure_table(rows, specs, ["idd"])
    assert table[-1] == "| supply current | idd | tt | 130.53 nA | ≤ 220 | transistors, with schematics |"


def test_unmeasured_row_is_listed(tmp_path):
    specs = {"drift": {"name": "drift", "about": "drift", "max": 0.75}}
    table = datasheet.figure_table([], specs, ["drift"])
    assert table[-1] == "| drift | drift | | not measured | ≤ 0.75 | |"


def test_broken_values_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    path.write_text("row,value\nidd,130\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\nidd,tt,lots,nA,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_unknown_source_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("guessed")


def test_limit_text_both_bounds_and_stretch():
    assert datasheet.limit_text({"min": 200, "max": 420}) == "≥ 200, ≤ 420"
    assert datasheet.limit_text({"max": 130, "stretch": True}) == "≤ 130 (stretch)"


def test_drift_value_carries_its_resolution():
    rows = [{"row": "drift", "where": "tt vdd=1.8", "value": 0.0304, "unit": "%", "netlist": "schematic"}]
    specs = {"drift": {"name": "drift", "about": "drift", "max": 0.75}}
    table = datasheet.figure_table(rows, specs, ["drift"])
    assert table[-1] == ("| drift | drift | tt vdd=1.8 | 0.0304 %, resolved to about 0.1 % | ≤ 0.75 | "
                         "transistors, with schematics |")


def test_condition_note_follows_the_corner():
    rows = [{"row": "lock_cycles", "where": "ff", "value": 340.0, "unit": "cycles", "netlist": "schematic"}]
    specs = {"lock_cycles": {"name": "lock_cycles", "about": "cycles to lock", "max": 400}}
    table = datasheet.figure_table(rows, specs, [], {"lock_cycles": "100 us ramp, POR_N at 150 us"})
    assert table[-1] == ("| cycles to lock | lock_cycles | ff, 100 us ramp, POR_N at 150 us | 340 cycles | ≤ 400 | "
                         "transistors, with schematics |")


def test_deck_parameter_reads_suffixes(tmp_path):
    deck = tmp_path / "env.inc"
    deck.write_text("* ramp\n.param ramp=100u settled=0\n.param por_at = 2.5m\n")
    assert datasheet.deck_parameter(deck, "ramp") == pytest.approx(100e-6)
    assert datasheet.deck_parameter(deck, "por_at") == pytest.approx(2.5e-3)
    assert datasheet.deck_parameter(deck, "settled") == 0.0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.deck_parameter(deck, "vdd")
    deck.write_text(".param ramp={2 * edge}\n")
    with pytest.raises(measure.MeasureError):
        datasheet.deck_parameter(deck, "ramp")


def test_power_up_note_gives_the_bench_timing():
    specs = {"lock_cycles": {"name": "lock_cycles", "max": 400}}
    note = datasheet.power_up_note(specs, 100e-6, 150e-6)
    assert "a 100 us supply ramp" in note and "POR_N at 150 us" in note and "against the 400 cycles" in note
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_up_note({}, 100e-6, 150e-6)
