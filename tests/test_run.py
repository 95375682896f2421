import pytest

from silo import measure, run

SCHEMATIC = """* silo_ota
.subckt silo_ota VDD VSS INP INN OUT IBIAS PRECHARGE VMID
XM1 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XCFILT OUT VSS sky130_fd_pr__cap_mim_m3_1 W=133.95 L=133.95 MF=1 m=1
.ends
"""

EXTRACTED = """* silo_bridge, extracted by Magic
.subckt silo_bridge VTOP VBOT INP INN PH1 PH1B PH2 PH2B VSS
X3 sw VSS sky130_fd_pr__cap_mim_m3_1 l=15.74 w=15.74
.ends
* silo_ota, extracted by Magic
.subckt silo_ota VDD VSS INP INN OUT IBIAS PRECHARGE VMID
X1 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=26.79 w=26.79
X2 VSS OUT sky130_fd_pr__cap_mim_m3_1 l=26.79 w=26.79
X3 VMID VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
"""


def test_filter_from_schematic(tmp_path):
    path = tmp_path / "silo_ota.spice"
    path.write_text(SCHEMATIC)
    assert run.filter_farad(path) == pytest.approx(133.95 ** 2 * 2e-15, rel=1e-12)


def test_filter_from_extracted_units(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert run.filter_farad(path) == pytest.approx(2 * 26.79 ** 2 * 2e-15, rel=1e-12)
    assert run.mim_farad(path, "silo_bridge", "sw") == pytest.approx(15.74 ** 2 * 2e-15, rel=1e-12)


def test_filter_copies_and_suffixes(tmp_path):
    path = tmp_path / "silo_ota.spice"
    path.write_text(SCHEMATIC.replace("W=133.95 L=133.95 MF=1 m=1", "W=0.1k L=100u MF=3 m=3"))
    assert run.filter_farad(path) == pytest.approx(3 * 100 * 100e-6 * 2e-15, rel=1e-12)


def test_filter_missing_or_doubled(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.replace("XCFILT OUT VSS", "XCFILT VMID VSS"))
    with pytest.raises(measure.MeasureError, match="no MIM capacitor"):
        run.filter_farad(path)
    path.write_text(SCHEMATIC + SCHEMATIC)
    with pytest.raises(measure.MeasureError, match="found 2 silo_ota"):
        run.filter_farad(path)
    path.write_text(EXTRACTED.replace("l=26.79 w=26.79", "w=26.79"))
    with pytest.raises(measure.MeasureError, match="no W or L"):
        run.filter_farad(path)


def test_spice_number():
    assert run.spice_number("1.00001k") == pytest.approx(1000.01)
    assert run.spice_number("2meg") == pytest.approx(2e6)
    assert run.spice_number("3.5e-3") == pytest.approx(3.5e-3)
    with pytest.raises(measure.MeasureError):
        run.spice_number("wide")


def test_figure_reads_the_last_value():
    output = "csw_f = 1.9e-12\nrsw_ohm = 1.5e7\nrsw_ohm = 1.6e7\n"
    assert run.figure(output, "rsw_ohm") == pytest.approx(1.6e7)
    with pytest.raises(measure.MeasureError):
        run.figure(output, "iarm")
    with pytest.raises(measure.MeasureError, match="not a number"):
        run.figure("iarm = failed\n", "iarm")


def test_cpu_seconds_reads_the_last_rusage():
    output = "Total analysis time (seconds) = 351.39\nAccepted timepoints = 1\nTotal analysis time (seconds) = 787.311\n"
    assert run.cpu_seconds(output) == pytest.approx(787.311)
    with pytest.raises(measure.MeasureError):
        run.cpu_seconds("doAnalyses: pause requested\n")


def test_temperature_must_match():
    output = "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"
    run.check_temperature(output, 70.0)
    with pytest.raises(run.BenchError):
        run.check_temperature(output, 27.0)
    with pytest.raises(run.BenchError):
        run.check_temperature("", 27.0)


# RUNS SHARED BETWEEN BENCHES

def test_deck_key_follows_contents_not_paths_or_comments(tmp_path):
    for name, corner in (("a", "tt vdd=1.8"), ("b", "tt")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "header.spice").write_text(f"* {corner}\n.temp 27\n.param vdd=1.8\n")
    first = run.deck_key(f"title\n.include {tmp_path / 'a' / 'header.spice'}\n* a comment\nr1 1 0 1k\n")
    second = run.deck_key(f"title\n.include {tmp_path / 'b' / 'header.spice'}\nr1 1 0 1k\n")
    assert first == second
    (tmp_path / "b" / "header.spice").write_text("* tt\n.temp 70\n.param vdd=1.8\n")
    assert run.deck_key(f"title\n.include {tmp_path / 'b' / 'header.spice'}\nr1 1 0 1k\n") != first
    with pytest.raises(run.BenchError, match="not a file"):
        run.deck_key(f"title\n.include {tmp_path / 'missing.spice'}\n")


def test_shared_run_is_made_once(tmp_path, monkeypatch):
    made = []

    def fake_simulate(folder, text, log_name):
        made.append(folder)
        (folder / log_name).write_text("done\n")
        return "done\n"

    monkeypatch.setattr(run, "simulate", fake_simulate)
    text = "title\nr1 1 0 1k\n"
    assert run.shared_simulate(tmp_path / "drift", text, "ngspice.log", tmp_path / "store") == "done\n"
    assert run.shared_simulate(tmp_path / "line", text, "ngspice.log", tmp_path / "store") == "done\n"
    assert len(made) == 1
    assert "another bench" in (tmp_path / "line" / "shared_run.txt").read_text()
    run.shared_simulate(tmp_path / "other", "title\nr1 1 0 2k\n", "ngspice.log", tmp_path / "store")
    assert len(made) == 2


def test_failed_shared_run_is_made_again(tmp_path, monkeypatch):
    calls = []

    def failing_simulate(folder, text, log_name):
        calls.append(folder)
        raise run.BenchError("ngspice failed")

    monkeypatch.setattr(run, "simulate", failing_simulate)
    for bench in ("drift", "line"):
        with pytest.raises(run.BenchError):
            run.shared_simulate(tmp_path / bench, "title\n", "ngspice.log", tmp_path / "store")
    assert len(calls) == 2
