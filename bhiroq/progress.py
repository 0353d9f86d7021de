# Progress of a long bench

import argparse
import os
import re
import sys
import time
from pathlib import Path

CYCLE = re.compile(r"cycle=(\d+)")


def last_cycle(path):
    """Highest cycle number that the run log reports so far, or None."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return None
    cycles = [int(match[1]) for match in CYCLE.finditer(text)]
    return max(cycles) if cycles else None


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bhiroq.progress",
                                     description="Print the cycle that a bench has reached while it runs.")
    parser.add_argument("--log", required=True, help="the run log that the bench writes")
    parser.add_argument("--cycles", type=int, required=True, help="cycles the bench simulates")
    parser.add_argument("--pid", type=int, required=True, help="the process to wait for")
    parser.add_argument("--every", type=float, default=30.0, help="seconds between reports")
    args = parser.parse_args(argv)

    start = time.monotonic()
    reported = None
    while alive(args.pid):
        time.sleep(args.every)
        cycle = last_cycle(args.log)
        minutes = (time.monotonic() - start) / 60
        if cycle is not None and cycle != reported:
            print(f"  cycle {cycle} of {args.cycles}, {minutes:.0f} min", flush=True)
            reported = cycle
        elif cycle is None:
            print(f"  starting, {minutes:.0f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
