"""Flow bench: violations, slack, leakage and clock-gated power read from the stock ORFS flow's reports."""

import math
import re
import sys
from pathlib import Path

from silo.measure import MeasureError

STAGE = Path("sky130hd") / "silo_cal" / "base"
SIGNOFF_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"
CLOCK_POWER_REPORT = "6_clock_power.rpt"  # written by run_flow.sh

DRC_ENTRY = re.compile(r"^violation type:", re.M)
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
CORNER_HEADER = re.compile(r"^Corner: (\S+) (setup|hold)$")


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error


# ROUTING

def drc_violations(report, log):
    """Violations left by the detailed router: the entries of its DRC report, which must agree with
    the count that the router logged after its last iteration."""
    logged = DRC_COUNT.findall(log)
    if not logged:
        raise MeasureError("the routing log gives no count of violations (DRT-0199)")
    entries = len(DRC_ENTRY.findall(report))
    if entries != int(logged[-1]):
        raise MeasureError(f"the DRC report holds {entries} violations and the routing log {logged[-1]}")
    return entries


def antenna_violations(log):
    """Nets and pins that break the antenna rule in the flow's last check after detailed routing."""
    nets, pins = ANTENNA_NETS.findall(log), ANTENNA_PINS.findall(log)
    if not nets or not pins:
        raise MeasureError("the routing log gives no antenna check (ANT-0001, ANT-0002)")
    return int(nets[-1]), int(pins[-1])


# TIMING

def corner_slacks(text):
    """Worst slack over the path groups, as {(corner, check): ns}, from the per-corner report."""
    slacks, key, groups = {}, None, []

    def close():
        if key is not None:
            if not groups:
                raise MeasureError(f"no path group under corner {key[0]}, {key[1]}")
            slacks[key] = min(groups)

    for line in text.splitlines():
        line = line.strip()
        header = CORNER_HEADER.match(line)
        if header:
            close()
            key, groups = (header.group(1), header.group(2)), []
            if key in slacks:
                raise MeasureError(f"corner {key[0]}, {key[1]} is reported twice")
            continue
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        if key is None:
            raise MeasureError(f"slack before any corner header: {line!r}")
        # A group's name may hold spaces ("gated clock", the clock-gating checks), so the slack is the
        # last field.
        fields = line.rsplit(maxsplit=1)
        try:
            value = float(fields[-1])
        except (ValueError, IndexError) as error:
            raise MeasureError(f"not a slack: {line!r}") from error
        if len(fields) != 2 or not math.isfinite(value):
            raise MeasureError(f"not a slack: {line!r}")
        groups.append(value)
    close()
    return slacks


def worst_slack(slacks, check, corners=SIGNOFF_CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"no {check} slack for corner {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in corners)


# POWER

def power_section(text, header, name):
    """The one report that follows the line 'HEADER: NAME'."""
    blocks = re.split(rf"^{header}: ", text, flags=re.M)
    found = [block for block in blocks[1:] if block.split(None, 1)[:1] == [name]]
    if len(found) != 1:
        raise MeasureError(f"found {len(found)} power reports for {header.lower()} {name}, expected one")
    return found[0]


def power_total(section, column, what):
    """One column of the Total row of an OpenSTA power report, in watts."""
    for line in section.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            try:
                value = float(fields[column])
            except (ValueError, IndexError) as error:
                raise MeasureError(f"garbled power total: {line!r}") from error
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{what} {fields[column]} W is not a positive number")
            return value
    raise MeasureError(f"no Total row in the power report for {what}")


def leakage_w(text, corner=POWER_CORNER):
    """Total leakage at one corner from the power section of the final report."""
    return power_total(power_section(text, "Corner", corner), 3, "leakage")


def clock_power_w(text, case):
    """Total power of the routed logic at tt with its clock running, from flow/clock_power.tcl, for
    one case of the clock gate (ungated or calibrated)."""
    return power_total(power_section(text, "Power", case), 4, f"{case} power")


# BENCH

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m silo.flow WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[1])
    reports, logs = work / "reports" / STAGE, work / "logs" / STAGE

    route_log = read(logs / "5_2_route.log")
    drc = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    nets, pins = antenna_violations(route_log)
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    leakage = leakage_w(read(reports / "6_finish.rpt"))
    clock_power = read(reports / CLOCK_POWER_REPORT)
    ungated, calibrated = (clock_power_w(clock_power, case) for case in ("ungated", "calibrated"))

    print(f"violations = {drc + nets}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {nets}")
    print(f"antenna_pins = {pins}")
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.3f}")
    for corner in SIGNOFF_CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.3f}")
    print(f"leakage_nw = {leakage * 1e9:.4f}")
    print(f"ungated_power_nw = {ungated * 1e9:.4f}")
    print(f"calibrated_power_nw = {calibrated * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
