"""The datasheet's results table, built from the spec/values.csv files of signoff runs."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/tinquell.limits.toml", "signoff/tinquell.toml", "signoff/crossings.toml")
CORNER_ORDER = ("tt", "slow", "fast")

# figures of the README's Results table, by row of the configuration
README_ROWS = {
    "Quench time, avalanche to 0.1 V below breakdown": "quench_time",
    "Reset time, RST to within 10% of the excess bias": "reset_time",
    "Dead time at code 0": "dead_time",
    "Quench margin at code 0": "quench_margin",
    "Reset-window sweep, failing points": "reset_window",
    "Reset-window sweep, points run": "window_points",
    "Trip point, cathode fall at 77 mV/ns, first pull after EN": "trip_point",
    "Trip point after 20 us armed": "trip_point_armed",
    "Release point, VDDH minus the cathode": "release_point",
    "Zero error at the end of every reset": "zero_error",
    "Sustained hv stress, longer than 1 ns": "hv_stress",
    "Pulses from a 165 mV VDDH step in 1 ns": "supply_step",
    "Hold-off at code 1": "holdoff_code1",
    "Hold-off at code 2": "holdoff_code2",
    "Hold-off at code 15": "holdoff_code15",
    "Counting from supply ramps, miscounts": "counting",
    "Average power, code 0, 10 Mcps": "power",
    "Link, eight OOK symbols, errors": "link",
}
README_COLUMNS = ("Schematic", "Schematic", "Schematic", "Extracted", "Extracted", "Extracted")


class ResultsError(Exception):
    """A run folder or the README can't be read."""


def rows_of_configuration(root=ROOT):
    """(name, about, limit text, unit) of every row, in the order of the configurations.
    A name that a later configuration repeats keeps its first limits."""
    rows, seen = [], set()
    for relative in CONFIGS:
        with open(root / relative, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            if spec["name"] in seen:
                continue
            seen.add(spec["name"])
            bounds = []
            if "min" in spec:
                bounds.append(f"at least {spec['min']:g}")
            if "max" in spec:
                bounds.append(f"at most {spec['max']:g}")
            rows.append((spec["name"], spec.get("about", ""), ", ".join(bounds), spec.get("unit", "")))
    return rows


def read_values(folder):
    """{(row, corner): value} from a run's spec/values.csv, given the run folder or its spec folder."""
    folder = pathlib.Path(folder)
    path = folder / "values.csv" if (folder / "values.csv").is_file() else folder / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{folder}: no values.csv")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table")
        for line in reader:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: the value of {line['row']} is not a number") from None
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


def read_readme(path):
    """{(column, row, corner): text} from the README's Results table."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("| Figure | Limit | Schematic tt"))
    except StopIteration:
        raise ResultsError(f"{path}: no Results table") from None
    found = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        row = README_ROWS.get(cells[0])
        if row is None:
            continue
        for index, text in enumerate(cells[2:8]):
            if text and re.fullmatch(r"[-+0-9.]+", text):
                found[(README_COLUMNS[index], row, CORNER_ORDER[index % 3])] = text
    return found


def number(value):
    return f"{value:.4g}"


SAMPLE = re.compile(r"(.+) sample \d+")


def bounds_of_configuration(root=ROOT):
    """{row: (min, max)} of every row, None where a bound is not set; the first configuration wins."""
    bounds = {}
    for relative in CONFIGS:
        with open(root / relative, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            bounds.setdefault(spec["name"], (spec.get("min"), spec.get("max")))
    return bounds


def fold_samples(values, bounds):
    """Mismatch samples ("slow sample 7") folded into their corner as the worst sample.
    The worst is the largest under a max and the smallest under a lone min.
    Returns {(row, corner): value} and {(row, corner): number of samples}."""
    folded, spread = {}, {}
    for (row, where), value in values.items():
        match = SAMPLE.fullmatch(where)
        if match:
            spread.setdefault((row, match.group(1)), []).append(value)
        else:
            folded[(row, where)] = value
    counts = {}
    for key, samples in spread.items():
        low, high = bounds.get(key[0], (None, None))
        worst = min(samples) if high is None and low is not None else max(samples)
        folded[key] = worst
        counts[key] = len(samples)
    return folded, counts


CORNER_TITLES = {"tt": "Typical (tt)", "slow": "Slow (slow)", "fast": "Fast (fast)"}


def build(runs, readme=None, root=ROOT, shown=()):
    """RST of one table for each corner or crossing.

    runs is a list of (column, folder, source text), and shown names columns that appear
    even where no run fills them.
    """
    columns, corners, cells, sources = list(shown), [], {}, []
    bounds = bounds_of_configuration(root)
    for column, folder, source in runs:
        values, counts = fold_samples(read_values(folder), bounds)
        sources.append(f"{column}: {source}")
        for (row, corner), value in values.items():
            text = number(value)
            if (row, corner) in counts:
                text += f" (worst of {counts[(row, corner)]} samples)"
            cells.setdefault((column, row, corner), text)
            columns.append(column)
            corners.append(corner)
    marked = False
    if readme:
        for (column, row, corner), text in read_readme(readme).items():
            if (column, row, corner) not in cells:
                cells[(column, row, corner)] = f"{text} [R]"
                marked = True
                columns.append(column)
                corners.append(corner)
    preferred = ("Schematic", "Extracted", "Model")
    columns = sorted(dict.fromkeys(columns), key=lambda column: (
        preferred.index(column) if column in preferred else len(preferred), columns.index(column)))
    corners = sorted(dict.fromkeys(corners), key=lambda corner: (
        CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner))
    configured = rows_of_configuration(root)

    out = []
    for corner in corners:
        rows = [row for row in configured if any((column, row[0], corner) in cells for column in columns)]
        if not rows:
            continue
        title = CORNER_TITLES.get(corner, f"Crossing {corner}")
        out += [f".. list-table:: {title}", "   :header-rows: 1",
                f"   :widths: {' '.join(['24', '16', '7'] + ['10'] * len(columns))}", ""]
        out.append("   * - Row")
        out += [f"     - {text}" for text in ["Limit", "Unit"] + columns]
        for name, _, limit, unit in rows:
            out.append(f"   * - {name}")
            out.append(f"     - {limit}")
            out.append(f"     - {unit}")
            out += [f"     - {cells.get((column, name, corner), '')}" for column in columns]
        out.append("")
    if not out:
        raise ResultsError("no row of the configuration has a figure")
    out.append("Columns and the runs that made them:")
    out.append("")
    out += [f"- {source}" for source in sources]
    given = {source.split(":", 1)[0] for source in sources}
    out += [f"- {column}: no run yet" for column in shown if column not in given]
    if marked:
        out.append("- [R]: not rerun here, but copied from the Results table of the README "
                   "(last whole CI run for the extracted column, schematic runs for the schematic column)")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from signoff runs.")
    parser.add_argument("--run", action="append", default=[], metavar="COLUMN=FOLDER[=SOURCE]",
                        help="a run folder (or its spec folder) and the column its figures go in")
    parser.add_argument("--readme", default=None, help="fill cells that no run gives from this README")
    parser.add_argument("--columns", default="", help="columns shown even when empty, with commas between them")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    runs = []
    for text in args.run:
        parts = text.split("=", 2)
        if len(parts) < 2 or not parts[0] or not parts[1]:
            print(f"error: {text!r} is not COLUMN=FOLDER", file=sys.stderr)
            return 1
        runs.append((parts[0], parts[1], parts[2] if len(parts) == 3 else parts[1]))
    try:
        text = build(runs, args.readme, shown=[column for column in args.columns.split(",") if column])
    except (ResultsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(f".. generated by python3 -m tinquell.results, so rerun it rather than edit\n\n{text}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
