# CPU time of the calling ngspice

import os
import sys
from pathlib import Path

PROC = Path("/proc")


def read_stat(pid, proc=PROC):
    """Command name, parent and CPU seconds (user plus system) of one process."""
    text = (proc / str(pid) / "stat").read_text()

    # The command name sits in parentheses and may itself hold spaces or parentheses.
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    parent = int(fields[1])
    ticks = int(fields[11]) + int(fields[12])
    return name, parent, ticks / os.sysconf("SC_CLK_TCK")


def simulator_seconds(pid, proc=PROC, name="ngspice"):
    """CPU seconds of the nearest ancestor of pid (or pid itself) called name."""
    while pid > 1:
        command, parent, seconds = read_stat(pid, proc)
        if command == name:
            return seconds
        pid = parent
    raise LookupError(f"no {name} process above this one")


def main():
    # ngspice's shell command runs this under sh, so the simulator is an ancestor.
    try:
        seconds = simulator_seconds(os.getppid())
    except (LookupError, OSError, ValueError, IndexError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    print(f"ngspice cpu seconds: {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
