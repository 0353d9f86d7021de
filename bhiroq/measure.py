# Converter bench measurements

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LEVELS = range(1, 16)
CODES = range(16)
WORD_BITS = 15
LSB = 0.0375

# bisection DAC codes
CODE_BASE = 0.2
CODE_STEP = 0.8 / 65536
TAP_BASE_CODE = 8192
TAP_STEP_CODES = 3072
WINDOW_CODES = {"pre": 4608, "post": 3072, "conv": 3840, "cal": 3840}

FIGURE_DECIMALS = 6


class MeasureError(Exception):
    pass


def say(text=""):
    print(text, flush=True)


def code_volts(code):
    return CODE_BASE + code * CODE_STEP


def tap_code(level):
    return TAP_BASE_CODE + TAP_STEP_CODES * level


def tap_volts(level):
    return 0.3 + level * LSB


TAPS = np.array([tap_volts(k) for k in LEVELS])


# Records of run.log

@dataclass(frozen=True)
class Bisection:
    phase: str
    level: int
    lo: int
    hi: int

    @property
    def window(self):
        half = WINDOW_CODES[self.phase]
        return tap_code(self.level) - half, tap_code(self.level) + half

    @property
    def saturated(self):
        low, high = self.window
        return self.lo == low or self.hi == high

    @property
    def threshold(self):
        low, high = self.window
        if self.lo == low:
            return code_volts(low)
        if self.hi == high:
            return code_volts(high)
        return code_volts((self.lo + self.hi) / 2)


@dataclass(frozen=True)
class Trim:
    level: int
    code: int
    h: int


CPU_TIME = re.compile(r"ngspice cpu seconds: (\S+)")
LADDER_END = re.compile(r"(refl_pin|refh_pin)\s*=\s*(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+)?")


def read_number(text, where, what):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{where}: unreadable {what} {text!r}") from None


@dataclass
class RunLog:
    path: Path
    bisections: list = field(default_factory=list)
    trims: list = field(default_factory=list)
    words: list = field(default_factory=list)
    done_cycle: int | None = None
    finished_cycle: int | None = None
    cpu_seconds: float | None = None
    ladder_ends: dict = field(default_factory=dict)


BISECT = re.compile(r"bisect (pre|post|conv|cal) level=(\d+) lo=(\d+) hi=(\d+)")
BISECT_FINISHED = re.compile(r"bisect finished cycle=(\d+)")
TRIM = re.compile(r"trim level=(\d+) code=(\d+) h=([01])")
WORD = re.compile(r"word cycle=(\d+) d=([01xzXZ]+)")
DONE = re.compile(r"done cycle=(\d+)")


def check_level(level, where):
    if level not in LEVELS:
        raise MeasureError(f"{where}: level {level} is outside 1..15")


def read_bisection(match, where):
    record = Bisection(match[1], int(match[2]), int(match[3]), int(match[4]))
    check_level(record.level, where)
    low, high = record.window

    if not low <= record.lo < record.hi <= high:
        raise MeasureError(
            f"{where}: bracket {record.lo}..{record.hi} is not inside the "
            f"{record.phase} window {low}..{high} of level {record.level}")
    if record.lo == low and record.hi == high:
        raise MeasureError(f"{where}: bracket of level {record.level} is the whole window")
    return record


def read_trim(match, where):
    record = Trim(int(match[1]), int(match[2]), int(match[3]))
    check_level(record.level, where)
    if record.code > 31:
        raise MeasureError(f"{where}: trim code {record.code} does not fit in 5 bits")
    return record


def read_word(match, where):
    if len(match[2]) != WORD_BITS:
        raise MeasureError(f"{where}: word has {len(match[2])} bits, not {WORD_BITS}")
    return int(match[1]), match[2].lower()


def read_run_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    log = RunLog(path)

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        where = f"{path.name} line {number}"

        if text.startswith("bisect "):
            if match := BISECT_FINISHED.fullmatch(text):
                log.finished_cycle = int(match[1])
            elif match := BISECT.fullmatch(text):
                log.bisections.append(read_bisection(match, where))
            else:
                raise MeasureError(f"{where}: unreadable bisection record: {text}")
        elif text.startswith("trim "):
            if not (match := TRIM.fullmatch(text)):
                raise MeasureError(f"{where}: unreadable trim record: {text}")
            log.trims.append(read_trim(match, where))
        elif text.startswith("word "):
            if not (match := WORD.fullmatch(text)):
                raise MeasureError(f"{where}: unreadable word record: {text}")
            log.words.append(read_word(match, where))
        elif (match := DONE.fullmatch(text)) and log.done_cycle is None:
            log.done_cycle = int(match[1])
        elif match := CPU_TIME.fullmatch(text):
            log.cpu_seconds = read_number(match[1], where, "CPU time")
        elif match := LADDER_END.fullmatch(text):
            log.ladder_ends[match[1]] = read_number(match[2], where, "ladder end voltage")
    return log


def one_per_level(records, what):
    by_level = {}
    for record in records:
        if record.level in by_level:
            raise MeasureError(f"{what}: level {record.level} appears twice")
        by_level[record.level] = record

    missing = [str(k) for k in LEVELS if k not in by_level]
    if missing:
        raise MeasureError(f"{what}: no record of level {', '.join(missing)}")
    return [by_level[k] for k in LEVELS]


# Static linearity

def phase_bisections(bisections, phase):
    return one_per_level([b for b in bisections if b.phase == phase], f"{phase} bisection")


def transition_levels(bisections, phase):
    return np.array([record.threshold for record in phase_bisections(bisections, phase)])


def ladder_taps(refl=0.3, refh=0.9):
    """Tap k of an ideal ladder between the given ends."""
    return refl + (refh - refl) * np.array(LEVELS) / 16


def threshold_errors(levels, taps=TAPS):
    return levels - taps


def worst_threshold_error_mv(levels, taps=TAPS):
    return 1e3 * np.max(np.abs(threshold_errors(levels, taps)))


def dnl(levels, lsb=LSB):
    # DNL of codes 1..14
    return np.diff(levels) / lsb - 1


def worst_dnl_lsb(levels, lsb=LSB):
    return np.max(np.abs(dnl(levels, lsb)))


def missing_codes(levels):
    return int(np.count_nonzero(np.diff(levels) <= 0))


def saturated_bisections(bisections):
    return [record for record in bisections if record.saturated]


# Ramp of thermometer words

def thermometer_code(word):
    if len(word) != WORD_BITS or set(word) - {"0", "1"}:
        return None
    value = int(word, 2)
    for n in range(WORD_BITS + 1):
        if value == 2**n - 1:
            return n
    return None


@dataclass
class Ramp:
    codes_in_order: int
    invalid_words: int
    downsteps: int
    reached: dict
    counts: dict


def ramp_codes(words):
    """Walk the words in cycle order.

    A valid code above every valid code before it is reached and counts. A valid code below
    the highest so far is a downstep and never counts, even on its first appearance.
    """
    if not words:
        raise MeasureError("no word records")
    ordered = sorted(words)
    cycles = [cycle for cycle, _ in ordered]
    repeated = sorted({earlier for earlier, later in zip(cycles, cycles[1:]) if earlier == later})
    if repeated:
        raise MeasureError(f"word records repeat cycle {', '.join(map(str, repeated))}")

    highest = -1
    reached = {}
    counts = dict.fromkeys(CODES, 0)
    invalid_words = 0
    downsteps = 0
    for cycle, word in ordered:
        code = thermometer_code(word)
        if code is None:
            invalid_words += 1
            continue
        counts[code] += 1
        if code > highest:
            reached[code] = cycle
            highest = code
        elif code < highest:
            downsteps += 1
    return Ramp(len(reached), invalid_words, downsteps, reached, counts)


# Supply currents

@dataclass
class Waveforms:
    names: list
    time: np.ndarray
    vectors: list

    @property
    def total(self):
        return np.sum(self.vectors, axis=0)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]

    # take the optional wr_vecnames header
    header = None
    if lines and not is_number(lines[0][1][0]):
        header = lines.pop(0)[1]
    if len(lines) < 2:
        raise MeasureError(f"{path.name}: fewer than two samples")

    width = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path.name} line {number}: {len(tokens)} columns, not {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number row") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: holds a value that is not finite")
    if header is not None and len(header) != width:
        raise MeasureError(f"{path.name}: header names {len(header)} columns, data has {width}")

    # find the time columns
    if width < 2:
        raise MeasureError(f"{path.name}: no value column")
    if header is not None and header.count(header[0]) == 1:
        scales, values = [0], list(range(1, width))
    elif width % 2 == 0:
        scales, values = list(range(0, width, 2)), list(range(1, width, 2))
    else:
        raise MeasureError(f"{path.name}: {width} columns are not time and value pairs")
    for column in scales[1:]:
        if not np.array_equal(data[:, column], data[:, 0]):
            raise MeasureError(f"{path.name}: column {column + 1} is not the same time as column 1")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path.name}: time goes backwards")
    names = [header[c] if header else f"column {c + 1}" for c in values]
    return Waveforms(names, time, [data[:, c] for c in values])


def window_mean(time, values, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"window {t0:g}..{t1:g} s is empty")

    # Allow a rounding error at the ends, because wrdata prints nine digits of time.
    slack = 1e-6 * (time[-1] - time[0])
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasureError(f"window {t0:g}..{t1:g} s is outside the data {time[0]:g}..{time[-1]:g} s")
    t0, t1 = max(t0, time[0]), min(t1, time[-1])

    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, values)], values[inside], [np.interp(t1, time, values)]))
    area = np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2)
    return area / (t1 - t0)


def delivered_current(time, current, t0, t1):
    # ngspice counts a source's current negative when the source delivers
    return -window_mean(time, current, t0, t1)


def supply_power_mw(time, current, vdd, t0, t1):
    return vdd * delivered_current(time, current, t0, t1) * 1e3


def ladder_current_ua(time, current, t0, t1):
    return delivered_current(time, current, t0, t1) * 1e6


# Decision to capture

def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1]) if rising is None else \
        np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    t0, t1, v0, v1 = time[edges], time[edges + 1], values[edges], values[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class Capture:
    margin: float
    decision_delay: float
    transitions: int


def capture_timing(time, clock, latches, vdd, t0, t1):
    """Worst time from a latch decision to the next falling clock edge, which captures it.

    The decision delay is the longest time from a rising clock edge to a latch output that
    changes after it.
    """
    level = vdd / 2
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    margins, delays = [], []
    for latch in latches:
        for edge in crossings(time, latch, level, None):
            if not t0 <= edge <= t1:
                continue
            earlier = rises[rises <= edge]
            later = falls[falls > edge]
            if not len(earlier) or not len(later):
                raise MeasureError(f"latch edge at {edge:g} s has no clock edge around it")
            delays.append(edge - earlier[-1])
            margins.append(later[0] - edge)
    if not margins:
        raise MeasureError(f"no latch output changes in the window {t0:g}..{t1:g} s")
    return Capture(min(margins), max(delays), len(margins))


# Command line

def run_folder(given):
    text = given or os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasureError("no run folder: give RUNDIR or set SIGNOFF_DIR")
    folder = Path(text)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    return folder


def load_log(folder):
    say(f"reading {folder / 'run.log'}")
    log = read_run_log(folder / "run.log")
    say(f"  {len(log.bisections)} bisections, {len(log.trims)} trim codes, {len(log.words)} words")
    if log.done_cycle is not None:
        say(f"  calibration done at cycle {log.done_cycle}")
    if log.finished_cycle is not None:
        say(f"  bisection finished at cycle {log.finished_cycle}")
    return log


def marked(volts, record):
    return f"{volts * 1e3:8.3f}{'*' if record.saturated else ' '}"


def seconds_per_cycle(log, cycles):
    if log.cpu_seconds is None:
        raise MeasureError("the run log gives no CPU time of ngspice")
    return log.cpu_seconds / cycles


def ladder_ends(args, log):
    """REFL and REFH: given, else as the run measured them at the pins, else ideal."""
    refl, refh = 0.3, 0.9
    if args.refs:
        refl, refh = args.refs
    elif args.pin_refs:
        missing = [name for name in ("refl_pin", "refh_pin") if name not in log.ladder_ends]
        if missing:
            raise MeasureError(f"the run log gives no {' or '.join(missing)}")
        refl, refh = log.ladder_ends["refl_pin"], log.ladder_ends["refh_pin"]
    if not refh > refl:
        raise MeasureError(f"ladder ends {refl:g} {refh:g}: REFH must be above REFL")
    say(f"  taps of a ladder from {refl * 1e3:.3f} to {refh * 1e3:.3f} mV, LSB {(refh - refl) / 16 * 1e3:.4f} mV")
    return refl, refh


def calibrate(args):
    folder = run_folder(args.run_dir)
    log = load_log(folder)
    refl, refh = ladder_ends(args, log)
    lsb = (refh - refl) / 16
    taps = ladder_taps(refl, refh)

    # levels of both phases
    pre_records = phase_bisections(log.bisections, "pre")
    post_records = phase_bisections(log.bisections, "post")
    trims = one_per_level(log.trims, "trim")
    pre = transition_levels(log.bisections, "pre")
    post = transition_levels(log.bisections, "post")
    saturated = saturated_bisections(log.bisections)

    # table per level
    pre_errors = threshold_errors(pre, taps)
    post_errors = threshold_errors(post, taps)
    widths = list(dnl(post, lsb)) + [None]
    say()
    say("level   tap mV    pre mV   pre err    cal mV   cal err   dnl LSB  trim  h")
    for index, k in enumerate(LEVELS):
        width = "" if widths[index] is None else f"{widths[index]:+.4f}"
        say(f"{k:5d}  {taps[index] * 1e3:7.2f} "
            f"{marked(pre[index], pre_records[index])} {pre_errors[index] * 1e3:+8.3f} "
            f"{marked(post[index], post_records[index])} {post_errors[index] * 1e3:+8.3f} "
            f"{width:>9}  {trims[index].code:4d}  {trims[index].h}")
    if saturated:
        say("(*) the bisection ended at its window edge, so the level lies at or beyond it")
        for record in saturated:
            say(f"  {record.phase} level {record.level} saturated at {record.threshold * 1e3:.3f} mV")
    say()

    figures = {
        "thr_err_mv": worst_threshold_error_mv(post, taps),
        "pretrim_err_mv": worst_threshold_error_mv(pre, taps),
        "dnl_lsb": worst_dnl_lsb(post, lsb),
        "missing_codes": missing_codes(post),
        "saturated_levels": len(saturated),
    }
    if args.cycles:
        figures["seconds_per_cycle"] = seconds_per_cycle(log, args.cycles)
    return figures


def conversion_against_calibration(args):
    folder = run_folder(args.run_dir)
    log = load_log(folder)
    taps = ladder_taps(*ladder_ends(args, log))

    # The calibration input is the loaded tap plus the bench's offset, which the
    # record gives as a code about the ideal tap.
    conv_records = phase_bisections(log.bisections, "conv")
    cal_records = phase_bisections(log.bisections, "cal")
    conv = np.array([record.threshold for record in conv_records])
    cal = np.array([record.threshold - tap_volts(record.level) for record in cal_records]) + taps
    difference = conv - cal
    saturated = [record for record in saturated_bisections(log.bisections) if record.phase in ("conv", "cal")]

    say()
    say("level   tap mV   conv mV    cal mV   conv - cal mV")
    for index, k in enumerate(LEVELS):
        say(f"{k:5d}  {taps[index] * 1e3:7.2f} {marked(conv[index], conv_records[index])} "
            f"{marked(cal[index], cal_records[index])}  {difference[index] * 1e3:+8.3f}")
    if saturated:
        say("(*) the bisection ended at its window edge, so the level lies at or beyond it")
    say()

    worst = int(np.argmax(np.abs(difference)))
    return {
        "conv_cal_mv": abs(difference[worst]) * 1e3,
        "conv_cal_level": LEVELS[worst],
        "conv_pretrim_mv": float(np.max(np.abs(conv - taps))) * 1e3,
        "saturated_levels": len(saturated),
    }


def data_file(folder, name):
    path = Path(name)
    return path if path.is_absolute() else folder / path


def read_current(folder, name, args, what):
    if args.window is None:
        raise MeasureError(f"--{what} needs --window T0 T1")
    waves = read_wrdata(data_file(folder, name))
    say(f"{what} current from {', '.join(waves.names)} in {name}, "
        f"{len(waves.time)} samples, {waves.time[0]:g}..{waves.time[-1]:g} s")
    return waves


def supply_voltage(args):
    if args.vdd is not None:
        return args.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("--supply needs --vdd V (or SIGNOFF_VDD)")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {text!r} is not a number") from None


def convert(args):
    folder = run_folder(args.run_dir)
    log = load_log(folder)
    words = [(cycle, word) for cycle, word in log.words if cycle >= args.first_cycle]
    say(f"  {len(words)} words from cycle {args.first_cycle}")
    ramp = ramp_codes(words)
    figures = {
        "codes_in_order": ramp.codes_in_order,
        "invalid_words": ramp.invalid_words,
        "downsteps": ramp.downsteps,
    }

    # power over the window
    if args.supply:
        waves = read_current(folder, args.supply, args, "supply")
        vdd = supply_voltage(args)
        figures["power_mw"] = supply_power_mw(waves.time, waves.total, vdd, *args.window)
    if args.reference:
        waves = read_current(folder, args.reference, args, "reference")
        figures["ladder_ua"] = ladder_current_ua(waves.time, waves.total, *args.window)
    if args.latches:
        waves = read_current(folder, args.latches, args, "latches")
        if len(waves.vectors) < 2:
            raise MeasureError(f"{args.latches}: needs the clock and at least one latch output")
        capture = capture_timing(waves.time, waves.vectors[0], waves.vectors[1:], supply_voltage(args), *args.window)
        say(f"  {capture.transitions} latch decisions, latest {capture.decision_delay * 1e9:.3f} ns after the rising edge")
        figures["capture_margin_ns"] = capture.margin * 1e9
        figures["decision_delay_ns"] = capture.decision_delay * 1e9
    if args.cycles:
        figures["seconds_per_cycle"] = seconds_per_cycle(log, args.cycles)

    # table per code
    say()
    say("code  reached at cycle  words")
    for code in CODES:
        cycle = ramp.reached.get(code)
        say(f"{code:4d}  {'-' if cycle is None else cycle:>16}  {ramp.counts[code]:5d}")
    say(f"{ramp.invalid_words} invalid words, {ramp.downsteps} downsteps")
    say()
    return figures


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(round(float(value), FIGURE_DECIMALS) + 0.0)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m bhiroq.measure",
        description="Figures of the calibrate and convert benches, from a run folder.")
    benches = parser.add_subparsers(dest="bench", required=True)

    calibrate_parser = benches.add_parser("calibrate", help="threshold errors, DNL and missing codes")
    convcal_parser = benches.add_parser("convcal", help="threshold in conversion against calibration")
    for level_parser in (calibrate_parser, convcal_parser):
        level_parser.add_argument("run_dir", nargs="?", metavar="RUNDIR",
                                  help="folder holding run.log (default $SIGNOFF_DIR)")
        level_parser.add_argument("--refs", nargs=2, type=float, metavar=("REFL", "REFH"),
                                  help="ladder ends in volts: taps and LSB of an ideal ladder between them")
        level_parser.add_argument("--pin-refs", action="store_true",
                                  help="take the ladder ends from the refl_pin and refh_pin lines of the run log")
    calibrate_parser.add_argument("--cycles", type=int, metavar="N",
                                  help="clock cycles simulated, for seconds_per_cycle")

    convert_parser = benches.add_parser("convert", help="ramp codes, supply power and ladder current")
    convert_parser.add_argument("run_dir", nargs="?", metavar="RUNDIR",
                                help="folder holding run.log (default $SIGNOFF_DIR)")
    convert_parser.add_argument("--vdd", type=float, metavar="V",
                                help="supply voltage (default $SIGNOFF_VDD)")
    convert_parser.add_argument("--window", nargs=2, type=float, metavar=("T0", "T1"),
                                help="averaging window in seconds")
    convert_parser.add_argument("--supply", metavar="FILE",
                                help="wrdata file of supply currents, which are added (relative to RUNDIR)")
    convert_parser.add_argument("--reference", metavar="FILE",
                                help="wrdata file of the upper reference source current (relative to RUNDIR)")
    convert_parser.add_argument("--first-cycle", type=int, default=0, metavar="N",
                                help="ignore words before this cycle, where the ramp starts")
    convert_parser.add_argument("--latches", metavar="FILE",
                                help="wrdata file of the clock followed by latch outputs (relative to RUNDIR)")
    convert_parser.add_argument("--cycles", type=int, metavar="N",
                                help="clock cycles simulated, for seconds_per_cycle")
    return parser


BENCHES = {"calibrate": calibrate, "convert": convert, "convcal": conversion_against_calibration}


def main(argv=None):
    args = build_parser().parse_args(argv)
    say(f"measure {args.bench}")
    try:
        figures = BENCHES[args.bench](args)
    except (MeasureError, OSError) as error:
        print(f"measure {args.bench}: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures.items():
        say(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
