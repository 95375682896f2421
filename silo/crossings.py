"""The crossings: each block's short bench, and on request the power-up, at the three crossing corners
of the development configuration that `make crossings` writes. One run at a time; the table goes to
build/crossings/table.md."""

import re
import subprocess
import sys
from pathlib import Path

CONFIG = "build/dev/crossings.toml"
CORNERS = ["ss_rclow", "ff_rchigh", "ff_1v5"]
TITLES = {"ss_rclow": "ss, 1.5 V, 0 C, res and cap low", "ff_rchigh": "ff, 1.95 V, 70 C, res and cap high",
          "ff_1v5": "ff, 1.5 V, 70 C, res and cap low"}
# bench: (extra arguments, figures the table shows)
BENCHES = {
    "loop": ([], ["crossover_hz", "pm_deg", "lock_khz", "vco_khz", "vco_gain_per_v"]),
    "vco": ([], ["f_code0_khz", "f_code8_khz", "f_code15_khz", "idd_na", "duty_pct"]),
    "reg": ([], ["pm_top_deg", "pm_bot_deg"]),
    "reg_dv": ([], []),
    "rail_start": ([], []),
    "ota_start": ([], ["t_half_ms"]),
    "comp": ([], ["step_off_mv"]),
    "duty": ([], []),
    "null": (["--samples", "20"], ["row null_mismatch"]),
    "tran": ([], ["freq_khz", "code", "lock_cycles", "locked", "idd_na"]),
}
PRINTED = re.compile(r"^(\w+) (\w+): (.*)$")  # signoff sim: "BENCH CORNER: name=value, name=value"
ROW = re.compile(r"^row (\w+), (missed|met)[^:]*: (\S+)")
OUT = Path("build/crossings")


def run(bench, corner):
    """One bench at one corner, its output kept in build/crossings/BENCH_CORNER.log."""
    extra, _ = BENCHES[bench]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(OUT / f"{bench}_{corner}"), *extra]
    with open(OUT / f"{bench}_{corner}.log", "w") as handle:
        subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)


def read(bench, corner):
    """Every figure that a bench's run printed (the last sample's, with samples), and its missed rows."""
    figures, missed = {}, []
    log = OUT / f"{bench}_{corner}.log"
    if not log.exists():
        return figures, ["not run"]
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == bench:
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()
        row = ROW.match(line)
        if row:
            figures[f"row {row.group(1)}"] = row.group(3)
            if row.group(2) == "missed":
                missed.append(row.group(1))
    return figures, missed


def main(argv):
    again = "--table" not in argv  # --table reads the logs of earlier runs and runs nothing
    benches = [name for name in argv[1:] if name != "--table"] or [name for name in BENCHES if name != "tran"]
    unknown = [name for name in benches if name not in BENCHES]
    if unknown:
        print(f"unknown bench: {', '.join(unknown)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["| bench | figure | " + " | ".join(TITLES[corner] for corner in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    status = 0
    for bench in benches:
        for corner in CORNERS:
            if again:
                run(bench, corner)
        results = {corner: read(bench, corner) for corner in CORNERS}
        shown = BENCHES[bench][1] or sorted({name for figures, _ in results.values() for name in figures})
        added = [f"| {bench} | {name} | " + " | ".join(results[c][0].get(name, "not printed") for c in CORNERS) + " |"
                 for name in shown]
        if any(missed for _, missed in results.values()):
            status = 1
            added.append(f"| {bench} | rows missed | " + " | ".join(", ".join(results[c][1]) for c in CORNERS) + " |")
        lines += added
        print("\n".join(added), flush=True)
    (OUT / f"table_{'_'.join(benches)}.md").write_text("\n".join(lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
