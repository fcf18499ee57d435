"""Reset-window sweep of the window bench, in pieces that run side by side."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

from tinquell.cpu_stamp import write_command_stamp
from tinquell.kit import ROOT
from tinquell.model_bench import SimulationError, assemble, simulate

DECK = ROOT / "benches" / "window.spice"

# A point costs 8 to 12 s of CPU and the run up to the first pair 13 to 20 s, so a piece
# of 13 points takes at most about 2.7 CPU-minutes (ss_cold_hv), and the 44 to 52 points
# of a window take four pieces, one round at window_jobs = 4.
POINTS_PER_PIECE = 13

# summed over the pieces, or the worst of them
COUNTS = ("window_points", "window_fired", "window_held", "window_failures", "window_slow_quenches",
          "window_slow_avalanches", "window_held_judged")
WORST = ("window_quench_ns", "avalanche_quench_ns", "held_charge_pc", "sense_delay_held_ns")


def split(needed, size=POINTS_PER_PIECE):
    """(first point, points) of each piece, as even as the size allows."""
    if needed < 1:
        raise SimulationError("the window holds no point")
    pieces = math.ceil(needed / size)
    base, extra = divmod(needed, pieces)
    spans = []
    start = 0
    for index in range(pieces):
        points = base + (1 if index < extra else 0)
        spans.append((start, points))
        start += points
    return spans


def locate(header, netlist, folder):
    """Window start in ns and the points that the window needs, from the first photon alone."""
    figures = simulate("window reference", assemble(DECK, header, netlist),
                       pathlib.Path(folder) / "reference",
                       ("window_start_ns", "window_needed", "rst_h_fall_ns"))
    needed = int(round(figures["window_needed"]))
    return figures["window_start_ns"], needed, figures["rst_h_fall_ns"]


def run_piece(header, netlist, folder, index, start_ns, first, points):
    params = {"sweep": "1", "pairs": str(points), "first_point": str(first),
              "window_start": "%.4fn" % start_ns}
    deck = assemble(DECK, header, netlist, params)
    name = "window piece %d" % index
    figures = simulate(name, deck, pathlib.Path(folder) / ("piece_%d" % index), COUNTS)
    if int(round(figures["window_points"])) != points:
        raise SimulationError("%s ran %d points of its %d"
                              % (name, int(round(figures["window_points"])), points))
    return figures


def combine(pieces):
    """Counts summed over the pieces, and the worst of each figure that a piece printed."""
    total = {name: sum(int(round(piece[name])) for piece in pieces) for name in COUNTS}
    for name in WORST:
        values = [piece[name] for piece in pieces if name in piece]
        if values:
            total[name] = max(values)
    return total


def sweep(header, netlist, folder, jobs):
    try:
        start_ns, needed, rsth_ns = locate(header, netlist, folder)
        spans = split(needed)
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_piece, header, netlist, folder, index, start_ns, first, points)
                       for index, (first, points) in enumerate(spans)]
            pieces = [future.result() for future in futures]
    except SimulationError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1

    stop_ns = start_ns + (needed - 1) * 0.25
    print("window from %.2f ns to %.2f ns after the first photon, RST_H falls at %.3f ns"
          % (start_ns, stop_ns, rsth_ns))
    for index, ((first, points), piece) in enumerate(zip(spans, pieces)):
        print("piece %d: points %d to %d, %d fired, %d held, %d failures" % (
            index, first, first + points - 1, piece["window_fired"], piece["window_held"],
            piece["window_failures"]))
    total = combine(pieces)
    for name in COUNTS + WORST:
        if name in total:
            print("%s = %.6g" % (name, total[name]))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print("error: %s is not set" % missing, file=sys.stderr)
        return 2

    try:
        return sweep(header, netlist, folder, args.jobs)
    finally:
        write_command_stamp(folder)


if __name__ == "__main__":
    sys.exit(main())
