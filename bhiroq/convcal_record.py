# Record of the conversion-against-calibration runs

import argparse
import datetime
import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BUDGET_MV = 1.5


def read_post(path):
    """Level rows (tap, conv, cal, difference as printed) and figures of one post.log."""
    rows, figures = {}, {}
    for line in Path(path).read_text().splitlines():
        if match := ROW.match(line):
            rows[int(match[1])] = match.groups()[1:]
        elif match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
    if sorted(rows) != list(range(1, 16)) or "conv_cal_mv" not in figures:
        raise ValueError(f"{path}: not a complete conversion-against-calibration record")
    return rows, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bhiroq.convcal_record",
                                     description="Write doc/conversion_vs_calibration.md from the runs.")
    parser.add_argument("--runs", default="build/signoff/bhiroq.sim.conv_vs_cal/spec/conv_vs_cal")
    parser.add_argument("--out", default="doc/conversion_vs_calibration.md")
    args = parser.parse_args(argv)

    records = {}
    for corner in CORNERS:
        print(f"reading the {corner} run", flush=True)
        try:
            records[corner] = read_post(Path(args.runs) / corner / "post.log")
        except (OSError, ValueError) as error:
            print(f"convcal_record: {error}", file=sys.stderr)
            return 1

    lines = [
        "# Threshold in conversion against calibration",
        "",
        f"Written by `make conversion-vs-calibration` (bhiroq/convcal_record.py) on "
        f"{datetime.date.today().isoformat()} from the `conv_vs_cal` runs, schematic, without mismatch.",
        "",
        "Every level is bisected twice with the trim code at 10000 and h clear: in conversion, "
        "through AIN with all 15 input capacitors on VS, and in the calibration configuration, "
        "through the mux with a series offset on its tap input and only that comparator's input "
        "capacitor on VS. The difference is what calibration cannot see; the budget is "
        f"{BUDGET_MV} mV at every level and corner. Levels are in mV against the ladder's pin "
        "voltages, read to 0.37 mV, and a * marks a bisection that ended at its window edge.",
        "",
        "| corner | worst difference | at level | worst untrimmed level against its tap |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        figures = records[corner][1]
        lines.append(f"| {corner} | {figures['conv_cal_mv']:.2f} mV | {int(figures['conv_cal_level'])} | "
                     f"{figures['conv_pretrim_mv']:.2f} mV |")
    for corner in CORNERS:
        rows = records[corner][0]
        lines += ["", f"## {corner.capitalize()}", "",
                  "| level | tap mV | conversion mV | calibration mV | difference mV |", "|---|---|---|---|---|"]
        for level in range(1, 16):
            lines.append("| " + " | ".join([str(level), *rows[level]]) + " |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
