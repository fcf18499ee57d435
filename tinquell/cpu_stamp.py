"""CPU time of the ngspice run that calls this, written to cpu.txt in its folder."""

import os
import pathlib
import resource
import sys

FILE = "cpu.txt"


def process_stat(pid):
    """(name, parent, CPU seconds) of a process, from /proc/PID/stat."""
    text = pathlib.Path("/proc/%d/stat" % pid).read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    parent = int(fields[1])
    ticks = int(fields[11]) + int(fields[12])
    return name, parent, ticks / os.sysconf("SC_CLK_TCK")


# ngspice prints no CPU time of its own, so a deck ends with
# "shell python3 $ROOT/tinquell/cpu_stamp.py" and we read its process from /proc (Linux).
def ngspice_seconds(pid=None):
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        name, parent, seconds = process_stat(pid)
        if name.startswith("ngspice"):
            return seconds
        pid = parent
    raise LookupError("no ngspice process above this one")


def write_command_stamp(folder):
    """A command bench's own CPU and that of every process it waited for, into its folder."""
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    (pathlib.Path(folder) / FILE).write_text("command_cpu_s %.2f\n" % seconds)
    return seconds


def main():
    try:
        seconds = ngspice_seconds()
    except (LookupError, OSError, ValueError) as error:
        print("cpu_stamp: %s" % error, file=sys.stderr)
        return 1
    pathlib.Path(FILE).write_text("ngspice_cpu_s %.2f\n" % seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
