#!/usr/bin/env python3
"""d_cosim tops against a behavioural converter"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

CODES_PER_MV = 65536 / 800
HALF_STEP_MV = 1.5
CAL_CYCLES = 105
CALIBRATE_CAL_EDGE = 66
CONVERT_CAL_EDGE = 4
FINISHED_CYCLE = 248

failures = []


def check(condition, message):
    if not condition:
        failures.append(message)
        print(f"  FAIL {message}")


def tap(k):
    return 8192 + 3072 * k


def run_deck(name):
    deck = HERE / name
    for top in ("calibrate_top", "convert_top"):
        if not (ROOT / f"build/cosim/{top}.vvp").is_file():
            sys.exit(f"build/cosim/{top}.vvp is missing, run make cosim first")
    print(f"running ngspice on {deck.relative_to(ROOT)}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout[-2000:], result.stderr[-2000:])
        sys.exit(f"ngspice failed on {name} with exit code {result.returncode}")

    # ngspice ends its progress lines with a carriage return
    return result.stdout.splitlines()


def measures(lines):
    values = {}
    for line in lines:
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def offsets_mv():
    text = (HERE / "standin.sp").read_text()
    found = dict(re.findall(r"^\.param off(\d+)=(\S+)m$", text, re.M))
    return {int(k): float(v) for k, v in found.items()}


def search_level(offset):
    level = 0
    for v in range(64):
        if offset + HALF_STEP_MV * (v - 31) < 0:
            level = v
    return level


def check_mode_edges(values, cal_edge):
    # cal and done change just after the falling edge that follows the rising edge numbered
    for name, edge in (("cal_rise", cal_edge), ("done_rise", cal_edge + CAL_CYCLES)):
        fall = edge * 4e-9 + 2e-9
        time = values.get(name, 0)
        check(fall < time < fall + 0.2e-9, f"{name} at {time} s, expected just after {fall * 1e9:g} ns")


def check_calibrate():
    lines = run_deck("calibrate_cosim.sp")
    values = measures(lines)
    offset = offsets_mv()
    check(len(offset) == 15, "standin.sp does not give 15 offsets")

    records = {}
    for line in lines:
        match = re.match(r"^bisect (pre|post) level=(\d+) lo=(\d+) hi=(\d+)$", line)
        if match:
            records[(match.group(1), int(match.group(2)))] = (int(match.group(3)), int(match.group(4)))
    trims = {}
    for line in lines:
        match = re.match(r"^trim level=(\d+) code=(\d+) h=(\d)$", line)
        if match:
            trims[int(match.group(1))] = 2 * int(match.group(2)) + int(match.group(3))

    # Pre-trim levels sit at the offset plus one half step from code 10000
    worst_post_mv = 0.0
    for k in range(1, 16):
        pre = records.get(("pre", k))
        expected_pre = tap(k) + (offset[k] + HALF_STEP_MV) * CODES_PER_MV
        check(pre is not None and pre[0] <= expected_pre < pre[1],
              f"pre level {k}: {pre}, expected to hold {expected_pre:.1f}")

        level = search_level(offset[k])
        check(trims.get(k) == level, f"trim level {k}: {trims.get(k)}, expected {level}")

        post = records.get(("post", k))
        error_mv = offset[k] + HALF_STEP_MV * (level - 31)
        expected_post = tap(k) + error_mv * CODES_PER_MV
        check(post is not None and post[0] <= expected_post < post[1],
              f"post level {k}: {post}, expected to hold {expected_post:.1f}")
        if post is not None:
            worst_post_mv = max(worst_post_mv, abs((post[0] + post[1]) / 2 - tap(k)) / CODES_PER_MV)
    print(f"  worst post-trim level error {worst_post_mv:.3f} mV")

    done_cycle = CALIBRATE_CAL_EDGE + CAL_CYCLES
    check(f"done cycle={done_cycle}" in lines, f"done not at cycle {done_cycle}")
    check(f"bisect finished cycle={FINISHED_CYCLE}" in lines,
          f"bisection not finished at cycle {FINISHED_CYCLE}")

    # The second pre code is applied 1.2 ns after the rising edge at 20 ns
    check(21.2e-9 < values.get("first_step", 0) < 21.4e-9,
          f"first code step at {values.get('first_step')} s, expected 1.2 ns after 20 ns")

    # The controller leaves reset after the untrimmed levels, at the strobe of the edge before cal
    release = (CALIBRATE_CAL_EDGE - 2) * 4e-9 + 1.2e-9
    check(release < values.get("ctl_release", 0) < release + 0.2e-9,
          f"controller reset released at {values.get('ctl_release')} s, expected just after {release * 1e9:g} ns")
    check(abs(values.get("held_start", 0) - 0.3375) < 1e-4,
          f"held input {values.get('held_start')} V at start, expected tap 1 at 0.3375 V")
    check_mode_edges(values, CALIBRATE_CAL_EDGE)


def check_convert():
    lines = run_deck("convert_cosim.sp")
    values = measures(lines)
    done_cycle = CONVERT_CAL_EDGE + CAL_CYCLES
    check(f"done cycle={done_cycle}" in lines, f"done not at cycle {done_cycle}")

    words = []
    for line in lines:
        match = re.match(r"^word cycle=(\d+) d=([01]{15})$", line)
        if match:
            words.append((int(match.group(1)), match.group(2)))
    cycles = [cycle for cycle, _ in words]
    check(cycles and cycles[0] == done_cycle + 1 and cycles == list(range(cycles[0], cycles[0] + len(cycles))),
          "word records do not start right after done or have gaps")

    # The first word still holds a decision taken in calibration
    codes = []
    for cycle, word in words[1:]:
        ones = word.count("1")
        check(word == "0" * (15 - ones) + "1" * ones, f"cycle {cycle}: word {word} is no thermometer code")
        codes.append(ones)
    check(codes == sorted(codes) and set(codes) == set(range(16)),
          "ramp does not give every code 0 to 15 in order")
    print(f"  {len(words)} words, codes seen {sorted(set(codes))}")
    check_mode_edges(values, CONVERT_CAL_EDGE)


def check_tops_in_icarus():
    sources = ["tests/cosim/tb_tops.sv", "benches/verilog/convert_top.sv",
               "benches/verilog/calibrate_top.sv", "rtl/cal_ctrl.sv", "rtl/clock_gate.sv"]
    with tempfile.TemporaryDirectory(prefix="cosim-") as work:
        image = str(Path(work) / "tb_tops.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image] + sources,
                                  cwd=ROOT, capture_output=True, text=True)
        if compiled.returncode != 0:
            print(compiled.stdout + compiled.stderr)
            sys.exit("iverilog failed on tb_tops")
        result = subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"^unknown output samples (\d+)", result.stdout, re.M)
    if result.returncode != 0 or not match:
        sys.exit("tb_tops did not finish")
    print(f"  {match.group(1)} samples with unknown outputs")
    check(match.group(1) == "0", "tops give unknown outputs")


def main():
    print("tops in Icarus")
    check_tops_in_icarus()
    print("calibrate top")
    check_calibrate()
    print("convert top")
    check_convert()
    print(f"{len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
