"""Mean and spread of bench figures over the mismatch samples of a run, read from each sample's log."""

import argparse
import math
import pathlib
import re
import sys

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")


class SpreadError(Exception):
    """A sample log is missing or garbled, or lacks a figure."""


def figures(path):
    """The 'name = number' lines of one run log."""
    found = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpreadError(f"{path}: {match.group(1)} is not a number") from None
    return found


def read(folder, names):
    """Each figure of names over the sample folders (NAME_sample_N/run.log) under folder."""
    logs = sorted(pathlib.Path(folder).glob("*_sample_*/run.log"))
    if not logs:
        raise SpreadError(f"{folder}: no sample logs")
    values = {name: [] for name in names}
    for log in logs:
        found = figures(log)
        for name in names:
            if name not in found:
                raise SpreadError(f"{log}: no {name}")
            values[name].append(found[name])
    return values


def spread(values):
    """(count, mean, sigma, lowest, highest), sigma with n - 1."""
    count = len(values)
    if count < 2:
        raise SpreadError("fewer than two samples")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return count, mean, sigma, min(values), max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the mean and sigma of figures over mismatch samples.")
    parser.add_argument("folder", help="a bench's folder of a signoff run, holding CORNER_sample_N/run.log")
    parser.add_argument("names", nargs="+", help="figure names")
    args = parser.parse_args(argv)
    try:
        table = read(args.folder, args.names)
        lines = []
        for name in args.names:
            count, mean, sigma, lowest, highest = spread(table[name])
            lines.append(f"{name}: {count} samples, mean {mean:.4g}, sigma {sigma:.4g}, "
                         f"lowest {lowest:.4g}, highest {highest:.4g}")
    except SpreadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
