"""Mean and spread of rows over the mismatch samples of a run, read from its values.csv."""

import argparse
import csv
import math
import pathlib
import sys


class SpreadError(Exception):
    """The values file is missing or garbled, or lacks a row."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise SpreadError(f"{path}: no row, where and value columns")
    values = {}
    for entry in table:
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise SpreadError(f"{path}: {entry['row']} at {entry['where']} is not a number") from None
        values.setdefault(entry["row"], []).append(value)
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
    parser = argparse.ArgumentParser(description="Print the mean and sigma of rows over mismatch samples.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("rows", nargs="+", help="row names")
    args = parser.parse_args(argv)
    try:
        table = read(args.values)
        lines = []
        for row in args.rows:
            if row not in table:
                raise SpreadError(f"{args.values}: no row {row}")
            count, mean, sigma, lowest, highest = spread(table[row])
            lines.append(f"{row}: {count} samples, mean {mean:.4g}, sigma {sigma:.4g}, "
                         f"lowest {lowest:.4g}, highest {highest:.4g}")
    except SpreadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
