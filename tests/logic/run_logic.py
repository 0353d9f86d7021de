#!/usr/bin/env python3
"""Logic bench and reset test"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [
    ROOT / "tests/logic/tb_cal_ctrl.sv",
    ROOT / "rtl/cal_ctrl.sv",
    ROOT / "rtl/clock_gate.sv",
]


def main():
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        print(f"cannot run: missing {' '.join(missing)}")
        return 2

    with tempfile.TemporaryDirectory(prefix="logic-") as work:
        image = Path(work) / "tb_cal_ctrl.vvp"

        # Compile the bench with the controller
        print("compiling tb_cal_ctrl with iverilog -g2012", flush=True)
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
            + [str(path) for path in SOURCES],
            capture_output=True, text=True)
        if compiled.stdout or compiled.stderr:
            print(compiled.stdout + compiled.stderr, end="")
        if compiled.returncode != 0:
            print(f"cannot run: iverilog exit code {compiled.returncode}")
            return 2

        # Run it, passing its progress through
        print("running vvp", flush=True)
        lines = []
        with subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) as run:
            for line in run.stdout:
                print(line, end="", flush=True)
                lines.append(line.rstrip("\n"))
        if run.returncode != 0:
            print(f"cannot run: vvp exit code {run.returncode}")
            return 2

    # Results count only from a run that reached its end
    text = "\n".join(lines)
    failures = re.search(r"^total failures (\d+)$", text, re.M)
    unknown = re.search(r"^cycles with unknown outputs (\d+)$", text, re.M)
    if "bench complete" not in lines or not failures or not unknown:
        print("cannot run: the bench stopped before its end")
        return 2

    print(f"failures = {failures.group(1)}")
    print(f"unknown_outputs = {unknown.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
