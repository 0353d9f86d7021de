# Measurement code tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bhiroq import cpu_time, measure
from bhiroq.measure import (
    LEVELS, TAPS, Bisection, MeasureError, code_volts, dnl, ladder_current_ua, missing_codes,
    ramp_codes, read_run_log, read_wrdata, saturated_bisections, supply_power_mw, tap_code,
    tap_volts, thermometer_code, threshold_errors, transition_levels, window_mean,
    worst_dnl_lsb, worst_threshold_error_mv)

CASES = ROOT / "tests" / "cases"
MV_PER_CODE = 800 / 65536
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def bisections(phase, offsets):
    """Records whose brackets are centred the given number of codes from each tap."""
    half = {"pre": 72, "post": 12}[phase]
    return [Bisection(phase, k, tap_code(k) + offset - half, tap_code(k) + offset + half)
            for k, offset in zip(LEVELS, offsets)]


def offsets_with(changes, phase="post"):
    base = {"pre": 72, "post": 12}[phase]
    offsets = [base] * 15
    for level, offset in changes.items():
        offsets[level - 1] = offset
    return offsets


def levels_from_dnl(changes):
    """Transition levels whose codes have the given DNL, the others being ideal."""
    widths = np.ones(14)
    for code, value in changes.items():
        widths[code - 1] += value
    return TAPS[0] + np.concatenate(([0.0], np.cumsum(widths))) * measure.LSB


def ramp_words(codes, start=100):
    return [(start + i, "0" * (15 - code) + "1" * code) for i, code in enumerate(codes)]


def run(argv, capsys):
    code = measure.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if "=" in line:
            match = FIGURE.match(line)
            assert match, f"line looks like neither a figure nor a table row: {line!r}"
            figures[match[1]] = float(match[2])
    return code, figures, err


@pytest.fixture
def calibrate_dir(tmp_path):
    shutil.copy(CASES / "calibrate" / "run.log", tmp_path / "run.log")
    return tmp_path


@pytest.fixture
def convert_dir(tmp_path):
    for name in ("run.log", "supply.txt", "reference.txt"):
        shutil.copy(CASES / "convert" / name, tmp_path / name)
    return tmp_path


def edit_log(folder, old, new, count=1):
    path = folder / "run.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


# Codes and taps

def test_code_volts_and_taps():
    assert code_volts(8192) == pytest.approx(0.3, abs=1e-12)
    assert code_volts(65536) == pytest.approx(1.0, abs=1e-12)
    assert tap_code(3) == 17408
    for k in LEVELS:
        assert code_volts(tap_code(k)) == pytest.approx(tap_volts(k), abs=1e-12)


def test_record_midpoint_is_the_threshold():
    record = Bisection("pre", 3, 17280, 17424)
    assert record.threshold == pytest.approx(0.41181640625, abs=1e-12)
    assert (record.threshold - tap_volts(3)) * 1e3 == pytest.approx(-0.68359375, abs=1e-9)
    assert not record.saturated


# Threshold errors

def test_threshold_errors_keep_their_sign():
    levels = transition_levels(bisections("post", offsets_with({2: 384, 12: -768})), "post")
    errors = threshold_errors(levels) * 1e3
    assert errors[1] == pytest.approx(4.6875, abs=1e-9)
    assert errors[11] == pytest.approx(-9.375, abs=1e-9)
    assert errors[0] == pytest.approx(12 * MV_PER_CODE, abs=1e-9)


@pytest.mark.parametrize("changes", [
    {1: 768, 15: -384},
    {1: -384, 15: 768},
    {1: -768, 15: 384},
    {1: 384, 15: -768},
    {4: -768, 11: 384},
    {4: 384, 11: -768},
])
def test_worst_threshold_error_in_both_orders(changes):
    levels = transition_levels(bisections("post", offsets_with(changes)), "post")
    assert worst_threshold_error_mv(levels) == pytest.approx(9.375, abs=1e-9)


def test_levels_follow_level_numbers_not_log_order():
    records = bisections("post", offsets_with({1: 384, 15: -768}))
    levels = transition_levels(records[::-1], "post")
    assert threshold_errors(levels)[0] * 1e3 == pytest.approx(4.6875, abs=1e-9)
    assert threshold_errors(levels)[14] * 1e3 == pytest.approx(-9.375, abs=1e-9)


def test_phases_are_kept_apart():
    records = (bisections("pre", offsets_with({5: 1512}, "pre"))
               + bisections("post", offsets_with({9: -228})))
    assert worst_threshold_error_mv(transition_levels(records, "pre")) == pytest.approx(18.45703125, abs=1e-9)
    assert worst_threshold_error_mv(transition_levels(records, "post")) == pytest.approx(2.783203125, abs=1e-9)


@pytest.mark.parametrize("phase, level, edge, error_mv", [
    ("pre", 1, "lo", -56.25),
    ("pre", 15, "hi", 56.25),
    ("post", 8, "lo", -37.5),
    ("post", 2, "hi", 37.5),
])
def test_saturated_level_takes_the_edge(phase, level, edge, error_mv):
    half = measure.WINDOW_CODES[phase]
    width = {"pre": 144, "post": 24}[phase]
    records = bisections(phase, offsets_with({}, phase))
    if edge == "lo":
        records[level - 1] = Bisection(phase, level, tap_code(level) - half, tap_code(level) - half + width)
    else:
        records[level - 1] = Bisection(phase, level, tap_code(level) + half - width, tap_code(level) + half)

    errors = threshold_errors(transition_levels(records, phase)) * 1e3
    assert errors[level - 1] == pytest.approx(error_mv, abs=1e-9)
    assert worst_threshold_error_mv(transition_levels(records, phase)) == pytest.approx(abs(error_mv), abs=1e-9)
    assert saturated_bisections(records) == [records[level - 1]]


# DNL and missing codes

@pytest.mark.parametrize("changes", [
    {3: 0.5, 10: -0.25},
    {3: -0.25, 10: 0.5},
    {3: -0.5, 10: 0.25},
    {3: 0.25, 10: -0.5},
])
def test_dnl_of_known_widths_in_both_orders(changes):
    offsets = np.rint((levels_from_dnl(changes) - TAPS) / measure.CODE_STEP).astype(int) + 12
    levels = transition_levels(bisections("post", offsets), "post")
    values = dnl(levels)
    assert len(values) == 14
    assert values[2] == pytest.approx(changes[3], abs=1e-9)
    assert values[9] == pytest.approx(changes[10], abs=1e-9)
    assert values[0] == pytest.approx(0, abs=1e-9)
    assert worst_dnl_lsb(levels) == pytest.approx(0.5, abs=1e-9)
    assert missing_codes(levels) == 0


def test_dnl_uses_the_given_lsb():
    assert dnl(TAPS, (1.5 - 0.3) / 16) == pytest.approx(np.full(14, -0.5), abs=1e-9)
    assert worst_dnl_lsb(TAPS) == pytest.approx(0, abs=1e-9)


def test_missing_codes_zero_and_negative_width():
    levels = TAPS.copy()
    levels[6] = levels[5]
    assert missing_codes(levels) == 1
    assert dnl(levels)[5] == pytest.approx(-1, abs=1e-9)
    assert worst_dnl_lsb(levels) == pytest.approx(1, abs=1e-9)

    levels[9] = levels[8] - 0.001
    assert missing_codes(levels) == 2


# Thermometer words

@pytest.mark.parametrize("n", range(16))
def test_valid_word_gives_its_code(n):
    assert thermometer_code("0" * (15 - n) + "1" * n) == n


@pytest.mark.parametrize("word", [
    "100000000000000",
    "110000000000000",
    "000000000011011",
    "011111111111111"[::-1],
    "00000000000001x",
    "00000000000011",
])
def test_invalid_word(word):
    assert thermometer_code(word) is None


# Ramp

def test_perfect_ramp():
    ramp = ramp_codes(ramp_words([c for c in range(16) for _ in range(12)]))
    assert (ramp.codes_in_order, ramp.invalid_words, ramp.downsteps) == (16, 0, 0)


def test_ramp_missing_one_code():
    ramp = ramp_codes(ramp_words([c for c in range(16) if c != 7 for _ in range(12)]))
    assert (ramp.codes_in_order, ramp.invalid_words, ramp.downsteps) == (15, 0, 0)


def test_ramp_bubble_is_an_invalid_word():
    words = ramp_words([c for c in range(16) for _ in range(12)])
    words[90] = (words[90][0], "000000010111111")
    ramp = ramp_codes(words)
    assert (ramp.codes_in_order, ramp.invalid_words, ramp.downsteps) == (16, 1, 0)


def test_ramp_downstep_after_all_codes():
    ramp = ramp_codes(ramp_words(list(range(16)) + [9]))
    assert (ramp.codes_in_order, ramp.downsteps) == (16, 1)


def test_code_first_seen_below_the_highest_does_not_count():
    ramp = ramp_codes(ramp_words([0, 1, 2, 3, 4, 5, 7, 6, 8, 9, 10, 11, 12, 13, 14, 15]))
    assert (ramp.codes_in_order, ramp.downsteps) == (15, 1)


def test_ramp_starting_high_misses_the_low_codes():
    ramp = ramp_codes(ramp_words(list(range(3, 16))))
    assert ramp.codes_in_order == 13


def test_ramp_walks_in_cycle_order():
    words = ramp_words([c for c in range(16) for _ in range(3)])
    shuffled = words[1::2] + words[::2]
    ramp = ramp_codes(shuffled)
    assert (ramp.codes_in_order, ramp.downsteps) == (16, 0)


def test_ramp_rejects_repeated_cycle_and_no_words():
    with pytest.raises(MeasureError, match="repeat cycle 5"):
        ramp_codes([(5, "0" * 15), (5, "0" * 14 + "1")])
    with pytest.raises(MeasureError, match="no word records"):
        ramp_codes([])


# Supply power and ladder current

def test_constant_current_power():
    time = np.array([0, 1e-9, 1.5e-9, 4e-9])
    current = np.full(4, -1e-3)
    assert supply_power_mw(time, current, 1.2, 0, 4e-9) == pytest.approx(1.2, rel=1e-12)


def test_power_sign_of_a_sinking_source():
    time = np.array([0, 1e-9, 4e-9])
    assert supply_power_mw(time, np.full(3, 1e-3), 1.2, 0, 4e-9) == pytest.approx(-1.2, rel=1e-12)


def test_triangle_mean_on_uneven_samples():
    time = np.array([0, 0.2e-9, 1e-9, 1.7e-9, 2e-9])
    current = -2e-3 * np.array([0, 0.2, 1, 0.3, 0])
    assert window_mean(time, current, 0, 2e-9) == pytest.approx(-1e-3, rel=1e-12)
    assert window_mean(time, current, 0, 1e-9) == pytest.approx(-1e-3, rel=1e-12)

    # edges fall between samples
    assert window_mean(time, current, 0.5e-9, 1.5e-9) == pytest.approx(-1.5e-3, rel=1e-12)
    assert supply_power_mw(time, current, 1.2, 0.5e-9, 1.5e-9) == pytest.approx(1.8, rel=1e-12)


def test_ladder_current():
    time = np.array([0, 3e-9, 4e-9])
    assert ladder_current_ua(time, np.full(3, -250e-6), 1e-9, 4e-9) == pytest.approx(250, rel=1e-12)


def test_window_outside_data_or_empty():
    time = np.array([0, 1e-9, 2e-9])
    current = np.full(3, -1e-3)
    with pytest.raises(MeasureError, match="outside the data"):
        window_mean(time, current, 0, 3e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        window_mean(time, current, -1e-9, 1e-9)
    with pytest.raises(MeasureError, match="is empty"):
        window_mean(time, current, 1e-9, 1e-9)


# wrdata files

def test_ngspice_files_with_and_without_header():
    supply = read_wrdata(CASES / "convert" / "supply.txt")
    assert supply.names == ["i(vdd)", "i(vclk)"]
    assert supply_power_mw(supply.time, supply.total, 1.2, 0, 4e-9) == pytest.approx(1.8, rel=1e-6)
    assert supply_power_mw(supply.time, supply.total, 1.2, 0.5e-9, 3.5e-9) == pytest.approx(2.0, rel=1e-6)

    reference = read_wrdata(CASES / "convert" / "reference.txt")
    assert len(reference.vectors) == 1
    assert ladder_current_ua(reference.time, reference.total, 0, 4e-9) == pytest.approx(250, rel=1e-6)


def test_single_scale_header(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" time i(va) i(vb)\n 0 -1e-3 -2e-3\n 1e-9 -1e-3 -2e-3\n")
    waves = read_wrdata(path)
    assert waves.names == ["i(va)", "i(vb)"]
    assert supply_power_mw(waves.time, waves.total, 1.0, 0, 1e-9) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two samples"),
    (" time i(vdd)\n", "fewer than two samples"),
    ("0 -1e-3\n", "fewer than two samples"),
    ("0 -1e-3 0 -1e-3\n1e-9 -1e-3 2e-9 -1e-3\n", "not the same time"),
    ("0 -1e-3\n1e-9 -1e-3 5\n", "3 columns, not 2"),
    ("0 -1e-3 -2e-3\n1e-9 -1e-3 -2e-3\n", "not time and value pairs"),
    ("0 -1e-3\n1e-9 abc\n", "not a number"),
    ("1e-9 -1e-3\n0 -1e-3\n", "time goes backwards"),
])
def test_bad_wrdata(tmp_path, text, message):
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


# Run log

def test_run_log_records():
    log = read_run_log(CASES / "calibrate" / "run.log")
    assert len(log.bisections) == 30
    assert len(log.trims) == 15
    assert log.done_cycle == 187
    assert log.finished_cycle == 405
    assert log.trims[0].code == 17 and log.trims[0].h == 1


# Command line

def test_calibrate_case(calibrate_dir, capsys):
    code, figures, _ = run(["calibrate", calibrate_dir], capsys)
    assert code == 0
    assert figures == pytest.approx({
        "thr_err_mv": 2.783203125,
        "pretrim_err_mv": 56.25,
        "dnl_lsb": 264 / 3072,
        "missing_codes": 0,
        "saturated_levels": 1,
    }, abs=2e-6)


def test_calibrate_refs_set_the_lsb(calibrate_dir, capsys):
    code, figures, _ = run(["calibrate", calibrate_dir, "--refs", 0.3, 1.5], capsys)
    assert code == 0
    assert figures["dnl_lsb"] == pytest.approx(0.5 + 132 / 3072, abs=2e-6)


def test_convert_case(convert_dir, capsys):
    argv = ["convert", convert_dir, "--vdd", 1.2, "--window", 0.5e-9, 3.5e-9,
            "--supply", "supply.txt", "--reference", "reference.txt"]
    code, figures, _ = run(argv, capsys)
    assert code == 0
    assert figures == pytest.approx({
        "codes_in_order": 16,
        "invalid_words": 1,
        "downsteps": 0,
        "power_mw": 2.0,
        "ladder_ua": 250.0,
    }, rel=1e-6)


def test_convert_takes_vdd_from_signoff(convert_dir, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    code, figures, _ = run(["convert", convert_dir, "--window", 0, 4e-9, "--supply", "supply.txt"], capsys)
    assert code == 0
    assert figures["power_mw"] == pytest.approx(1.32 * 1.5, rel=1e-6)
    assert "ladder_ua" not in figures


def test_module_runs_in_signoff_folder(calibrate_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(calibrate_dir))
    result = subprocess.run([sys.executable, "-m", "bhiroq.measure", "calibrate"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "thr_err_mv = 2.783203" in result.stdout.splitlines()


def test_module_fails_without_run_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "bhiroq.measure", "convert"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "run.log: no such file" in result.stderr
    assert " = " not in result.stdout


CALIBRATE_FAULTS = [
    ("bisect pre level=3 lo=17696 hi=17840", "bisect pre level=3 lo=17696", "unreadable bisection record"),
    ("bisect post level=7 lo=29720 hi=29744", "bisect post level=7 lo=29720 hi=29744 x", "unreadable bisection record"),
    ("trim level=3 code=21 h=1", "trim level=3 code=21", "unreadable trim record"),
    ("trim level=3 code=21 h=1", "trim level=3 code=40 h=1", "does not fit in 5 bits"),
    ("bisect post level=7 lo=29720 hi=29744\n", "", "post bisection: no record of level 7"),
    ("bisect pre level=2 lo=14048 hi=14192", "bisect pre level=2 lo=14048 hi=14192\nbisect pre level=2 lo=14048 hi=14192",
     "pre bisection: level 2 appears twice"),
    ("bisect pre level=2 lo=14048 hi=14192", "bisect pre level=16 lo=14048 hi=14192", "level 16 is outside 1..15"),
    ("bisect post level=7 lo=29720 hi=29744", "bisect post level=7 lo=26000 hi=26024", "not inside the post window"),
    ("bisect post level=7 lo=29720 hi=29744", "bisect post level=7 lo=29756 hi=29732", "not inside the post window"),
    ("bisect post level=7 lo=29720 hi=29744", "bisect post level=7 lo=26624 hi=32768", "whole window"),
    ("trim level=3 code=21 h=1\n", "", "trim: no record of level 3"),
]


@pytest.mark.parametrize("old, new, message", CALIBRATE_FAULTS)
def test_calibrate_fails_on_bad_log(calibrate_dir, capsys, old, new, message):
    edit_log(calibrate_dir, old, new)
    code, figures, err = run(["calibrate", calibrate_dir], capsys)
    assert code != 0
    assert message in err
    assert figures == {}


def test_calibrate_fails_without_folder(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, err = run(["calibrate"], capsys)
    assert code != 0 and "no run folder" in err and figures == {}

    code, figures, err = run(["calibrate", tmp_path / "nothing"], capsys)
    assert code != 0 and "no such folder" in err and figures == {}


CONVERT_FAULTS = [
    ("word cycle=200 d=000000000000000", "word cycle=200 d=0101", [], "word has 4 bits"),
    ("word cycle=200 d=000000000000000", "word cycle=x d=000000000000000", [], "unreadable word record"),
    ("word cycle=200 d=000000000000000", "word cycle=201 d=000000000000000", [], "repeat cycle 201"),
    (None, None, [], "no word records"),
    (None, None, ["--window", 0, 4e-9, "--vdd", 1.2, "--supply", "empty.txt"], "fewer than two samples"),
    (None, None, ["--window", 0, 4e-9, "--vdd", 1.2, "--supply", "absent.txt"], "no such file"),
    (None, None, ["--window", 0, 5e-9, "--vdd", 1.2, "--supply", "supply.txt"], "outside the data"),
    (None, None, ["--window", 0, 5e-9, "--reference", "reference.txt"], "outside the data"),
    (None, None, ["--vdd", 1.2, "--supply", "supply.txt"], "needs --window"),
    (None, None, ["--window", 0, 4e-9, "--supply", "supply.txt"], "needs --vdd"),
]


@pytest.mark.parametrize("old, new, extra, message", CONVERT_FAULTS)
def test_convert_fails_on_bad_input(convert_dir, capsys, monkeypatch, old, new, extra, message):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (convert_dir / "empty.txt").write_text("")
    if old is not None:
        edit_log(convert_dir, old, new)
    elif message == "no word records":
        text = (convert_dir / "run.log").read_text()
        (convert_dir / "run.log").write_text(re.sub(r"(?m)^word .*\n", "", text))

    code, figures, err = run(["convert", convert_dir, *extra], capsys)
    assert code != 0
    assert message in err
    assert figures == {}


# Decision to capture

def clock_wave(cycles, period=4e-9, vdd=1.2, step=10e-12):
    """A clock that rises at period * n and falls half a period later, with 50 ps edges."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    clock = np.clip(np.minimum(phase, period / 2 + 50e-12 - phase) / 50e-12, 0, 1) * vdd
    return time, clock


def latch_wave(time, edges, vdd=1.2, ramp=20e-12):
    """A latch output that toggles at each given time (mid-swing), with a short ramp."""
    level = np.zeros_like(time)
    for edge in edges:
        level = np.abs(level - np.clip((time - edge) / ramp + 0.5, 0, 1))
    return level * vdd


def test_capture_margin_known_answer():
    print("latch edge 0.3 ns after a rising edge, capture 1.7 ns later")
    time, clock = clock_wave(6)
    rise = 8e-9 + 25e-12
    latch = latch_wave(time, [rise + 0.3e-9])
    capture = measure.capture_timing(time, clock, [latch], 1.2, 0, time[-1])
    fall = 10e-9 + 25e-12
    assert capture.margin == pytest.approx(fall - rise - 0.3e-9, abs=2e-12)
    assert capture.decision_delay == pytest.approx(0.3e-9, abs=2e-12)
    assert capture.transitions == 1


@pytest.mark.parametrize("order", [(0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)])
def test_capture_margin_takes_the_latest_decision(order):
    print("two latches, the slower one sets the margin in either order")
    time, clock = clock_wave(6)
    rise = 8e-9 + 25e-12
    latches = [latch_wave(time, [rise + delay]) for delay in order]
    capture = measure.capture_timing(time, clock, latches, 1.2, 0, time[-1])
    assert capture.decision_delay == pytest.approx(0.9e-9, abs=2e-12)
    assert capture.margin == pytest.approx(2e-9 - 0.9e-9, abs=2e-12)


def test_capture_margin_ignores_edges_outside_window():
    time, clock = clock_wave(8)
    latch = latch_wave(time, [4e-9 + 25e-12 + 1.5e-9, 16e-9 + 25e-12 + 0.2e-9])
    capture = measure.capture_timing(time, clock, [latch], 1.2, 12e-9, time[-1])
    assert capture.decision_delay == pytest.approx(0.2e-9, abs=2e-12)


def test_capture_without_latch_edges_fails():
    time, clock = clock_wave(4)
    with pytest.raises(MeasureError, match="no latch output changes"):
        measure.capture_timing(time, clock, [np.zeros_like(time)], 1.2, 0, time[-1])


def figures_of(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def test_first_cycle_drops_stale_words(tmp_path, capsys):
    words = ["word cycle=10 d=111111111111111"]
    words += [f"word cycle={11 + code} d={'0' * (15 - code)}{'1' * code}" for code in range(16)]
    (tmp_path / "run.log").write_text("\n".join(words) + "\n")
    assert measure.main(["convert", str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out)["codes_in_order"] == 1
    assert measure.main(["convert", str(tmp_path), "--first-cycle", "11"]) == 0
    assert figures_of(capsys.readouterr().out)["codes_in_order"] == 16


def test_seconds_per_cycle(tmp_path, capsys):
    words = [f"word cycle={code} d={'0' * (15 - code)}{'1' * code}" for code in range(16)]
    (tmp_path / "run.log").write_text("\n".join(words + ["ngspice cpu seconds: 500.50"]) + "\n")
    assert measure.main(["convert", str(tmp_path), "--cycles", "250"]) == 0
    assert figures_of(capsys.readouterr().out)["seconds_per_cycle"] == pytest.approx(2.002)


def test_seconds_per_cycle_needs_the_time(tmp_path, capsys):
    words = [f"word cycle={code} d={'0' * (15 - code)}{'1' * code}" for code in range(16)]
    (tmp_path / "run.log").write_text("\n".join(words) + "\n")
    assert measure.main(["convert", str(tmp_path), "--cycles", "250"]) == 1
    assert "no CPU time of ngspice" in capsys.readouterr().err


# Ladder ends

def test_ladder_taps_between_ends():
    taps = measure.ladder_taps(0.31, 0.89)
    assert taps[0] == pytest.approx(0.31 + 0.58 / 16)
    assert taps[-1] == pytest.approx(0.89 - 0.58 / 16)
    assert measure.ladder_taps() == pytest.approx(TAPS)


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_error_against_shifted_taps(sign):
    print("levels on an ideal ladder, judged against taps moved by 6 mV")
    levels = TAPS.copy()
    levels[3] += sign * 0.002
    taps = TAPS + 0.006
    assert measure.worst_threshold_error_mv(levels, taps) == pytest.approx(6 if sign > 0 else 8)


def with_pins(calibrate_dir, lines):
    log = Path(calibrate_dir) / "run.log"
    log.write_text(log.read_text() + "".join(f"{line}\n" for line in lines))


def test_pin_refs_move_taps_and_lsb(calibrate_dir, capsys):
    print("ladder ends 6 mV inside the ideal ones at the pins")
    code, base, _ = run(["calibrate", calibrate_dir], capsys)
    assert code == 0
    with_pins(calibrate_dir, ["refl_pin            =  3.060000e-01 from=  2.000000e-08 to=  1.430000e-06",
                              "refh_pin = 0.894"])
    code, figures, _ = run(["calibrate", calibrate_dir, "--pin-refs"], capsys)
    assert code == 0
    assert figures["thr_err_mv"] != pytest.approx(base["thr_err_mv"])
    assert figures["dnl_lsb"] != pytest.approx(base["dnl_lsb"])
    log = measure.read_run_log(Path(calibrate_dir) / "run.log")
    assert log.ladder_ends == {"refl_pin": 0.306, "refh_pin": 0.894}


def test_pin_refs_missing_fails(calibrate_dir, capsys):
    with_pins(calibrate_dir, ["refl_pin = 0.306"])
    code, figures, err = run(["calibrate", calibrate_dir, "--pin-refs"], capsys)
    assert code == 1 and not figures
    assert "no refh_pin" in err


# CPU time of ngspice

def fake_process(proc, pid, name, parent, user, system):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 5
    (proc / str(pid)).mkdir()
    (proc / str(pid) / "stat").write_text(f"{pid} ({name}) {' '.join(fields)}\n")


def test_cpu_time_of_the_simulator_above(tmp_path):
    tick = os.sysconf("SC_CLK_TCK")
    fake_process(tmp_path, 40, "ngspice", 1, 30 * tick, 2 * tick)
    fake_process(tmp_path, 41, "sh", 40, 0, 0)
    fake_process(tmp_path, 42, "python (3) x", 41, tick, 0)
    assert cpu_time.simulator_seconds(42, tmp_path) == pytest.approx(32.0)


def test_cpu_time_counts_user_and_system_apart(tmp_path):
    tick = os.sysconf("SC_CLK_TCK")
    fake_process(tmp_path, 40, "ngspice", 1, 3 * tick, 5 * tick)
    assert cpu_time.simulator_seconds(40, tmp_path) == pytest.approx(8.0)


def test_cpu_time_without_the_simulator(tmp_path):
    fake_process(tmp_path, 41, "sh", 1, 0, 0)
    fake_process(tmp_path, 42, "python", 41, 0, 0)
    with pytest.raises(LookupError):
        cpu_time.simulator_seconds(42, tmp_path)


def test_unreadable_cpu_time_fails(tmp_path, capsys):
    words = [f"word cycle={code} d={'0' * (15 - code)}{'1' * code}" for code in range(16)]
    (tmp_path / "run.log").write_text("\n".join(words + ["ngspice cpu seconds: 5x"]) + "\n")
    assert measure.main(["convert", str(tmp_path), "--cycles", "250"]) == 1
    assert "unreadable CPU time" in capsys.readouterr().err


# Conversion against calibration

def convcal_log(tmp_path, conv_mv, cal_mv, extra=()):
    """A run log whose brackets centre the given millivolts from each ideal tap."""
    lines = []
    for phase, offsets in (("conv", conv_mv), ("cal", cal_mv)):
        for k, offset in zip(LEVELS, offsets):
            middle = tap_code(k) + round(offset / MV_PER_CODE)
            lines.append(f"bisect {phase} level={k} lo={middle - 15} hi={middle + 15}")
    (tmp_path / "run.log").write_text("\n".join(lines + list(extra)) + "\n")
    return tmp_path


def test_convcal_difference(tmp_path, capsys):
    conv = [2.0] * 15
    cal = [-1.0] * 15
    code, figures, _ = run(["convcal", convcal_log(tmp_path, conv, cal)], capsys)
    assert code == 0
    assert figures["conv_cal_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["conv_pretrim_mv"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("low, high", [(3, 9), (9, 3)])
def test_convcal_worst_level_either_order(tmp_path, capsys, low, high):
    conv = [0.0] * 15
    conv[low - 1] = -4.0
    conv[high - 1] = 6.5
    code, figures, _ = run(["convcal", convcal_log(tmp_path, conv, [0.0] * 15)], capsys)
    assert code == 0
    assert figures["conv_cal_mv"] == pytest.approx(6.5, abs=0.02)
    assert figures["conv_cal_level"] == high


def test_convcal_pin_taps_move_the_calibration_level(tmp_path, capsys):
    pins = ["refl_pin            =  3.016000e-01", "refh_pin            =  9.016000e-01"]
    code, figures, _ = run(["convcal", convcal_log(tmp_path, [1.6] * 15, [0.0] * 15, pins), "--pin-refs"], capsys)
    assert code == 0
    assert figures["conv_cal_mv"] == pytest.approx(0.0, abs=0.02)


def test_convcal_needs_every_level(tmp_path, capsys):
    folder = convcal_log(tmp_path, [0.0] * 15, [0.0] * 15)
    text = (folder / "run.log").read_text().replace("bisect cal level=7 ", "bisect cal level=17 ")
    (folder / "run.log").write_text(text)
    assert measure.main(["convcal", str(folder)]) == 1
    assert "level 17 is outside" in capsys.readouterr().err
