from pathlib import Path

import pytest

from silo import flow
from silo.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_drc_count_agrees_with_the_log():
    assert flow.drc_violations(text("flow_drc.rpt"), text("flow_route.log")) == 2


def test_drc_count_that_disagrees_fails():
    with pytest.raises(MeasureError, match="holds 2 violations"):
        flow.drc_violations(text("flow_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")


def test_clean_route_reads_zero():
    assert flow.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_log_without_a_count_fails():
    with pytest.raises(MeasureError, match="DRT-0199"):
        flow.drc_violations("", "[INFO DRT-0195] Start detail routing.\n")


def test_antenna_reads_the_last_check():
    assert flow.antenna_violations(text("flow_route.log")) == (1, 2)
    with pytest.raises(MeasureError, match="antenna"):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_worst_slack_over_slow_and_fast():
    slacks = flow.corner_slacks(text("flow_corner_slack.rpt"))
    assert slacks[("slow", "hold")] == pytest.approx(0.146)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(7994.514)
    # the typical corner's -5 ns is not among the corners that are judged
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.032)


def test_missing_corner_fails():
    report = text("flow_corner_slack.rpt").split("Corner: fast setup")[0]
    with pytest.raises(MeasureError, match="fast"):
        flow.worst_slack(flow.corner_slacks(report), "setup")


def test_garbled_slack_fails():
    with pytest.raises(MeasureError, match="not a slack"):
        flow.corner_slacks(text("flow_corner_slack_garbled.rpt"))


def test_corner_without_groups_fails():
    with pytest.raises(MeasureError, match="no path group"):
        flow.corner_slacks("Corner: slow setup\nGroup   Slack\n----\n\nCorner: slow hold\nclk 0.1\n")


def test_leakage_at_the_typical_corner():
    assert flow.leakage_w(text("flow_power.rpt")) == pytest.approx(5.89e-10)
    assert flow.leakage_w(text("flow_power.rpt"), "slow") == pytest.approx(7.79e-11)


def test_missing_power_corner_fails():
    with pytest.raises(MeasureError, match="fast"):
        flow.leakage_w(text("flow_power.rpt"), "fast")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="5_2_route.log"):
        flow.main(["flow", str(tmp_path)])


def test_power_with_the_clock_gate_open_and_closed():
    report = text("flow_clock_power.rpt")
    assert flow.clock_power_w(report, "ungated") == pytest.approx(5.1847e-08)
    assert flow.clock_power_w(report, "calibrated") == pytest.approx(1.5102e-09)


def test_missing_calibrated_power_fails():
    report = text("flow_clock_power.rpt").split("Power: calibrated")[0]
    with pytest.raises(MeasureError, match="power reports for power calibrated"):
        flow.clock_power_w(report, "calibrated")


def test_garbled_calibrated_power_fails():
    report = text("flow_clock_power.rpt").replace("1.5102e-09 100.0%", "-nan 100.0%")
    with pytest.raises(MeasureError, match="calibrated power -nan"):
        flow.clock_power_w(report, "calibrated")


def test_calibrated_power_without_a_total_fails():
    report = "Power: calibrated\nGroup                  Internal  Switching    Leakage      Total\n"
    with pytest.raises(MeasureError, match="no Total row"):
        flow.clock_power_w(report, "calibrated")


def test_missing_power_report_fails(tmp_path, monkeypatch):
    reads = []

    def read(path):
        reads.append(Path(path).name)
        if Path(path).name == flow.CLOCK_POWER_REPORT:
            raise MeasureError(f"{path}: missing")
        return ""

    monkeypatch.setattr(flow, "read", read)
    monkeypatch.setattr(flow, "drc_violations", lambda report, log: 0)
    monkeypatch.setattr(flow, "antenna_violations", lambda log: (0, 0))
    monkeypatch.setattr(flow, "corner_slacks", lambda text: {})
    monkeypatch.setattr(flow, "leakage_w", lambda text: 6e-10)
    with pytest.raises(MeasureError, match=flow.CLOCK_POWER_REPORT):
        flow.main(["flow", str(tmp_path)])


def test_group_name_with_spaces():
    # the clock-gating checks of the OR ahead of the clock gate form the group "gated clock"
    slacks = flow.corner_slacks(text("flow_corner_slack_gated.rpt"))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(2996.006)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.087)
