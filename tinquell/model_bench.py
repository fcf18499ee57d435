"""Block runs for the model of errors and noise, and the channel's dead time beside them."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

from tinquell import model
from tinquell.cpu_stamp import write_command_stamp
from tinquell.kit import ROOT, spiceinit_text

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# what each block deck must print
BLOCK_FIGURES = {
    "model_frontend": ("det_ns", "quench_ns", "rsth_rise_ns", "recharge_ns", "rsth_fall_ns",
                       "held_det_ns", "charge_quenched_pc", "charge_held_pc"),
    "model_holdoff": ("code0_ns",),
    "model_control": ("done_to_rst_ns", "w_rst_ns"),
}

# The bench's photon is a trigger of 50 ps edges and 50 ps top on VDDL, and the SPAD
# model fires while it is above 0.6 V (benches/spad.spice).
TRIGGER_EDGE_NS = 0.05
TRIGGER_TOP_NS = 0.05
TRIGGER_FIRE_V = 0.6

# bracket of the channel's bisection around the block sum, and its rounds
BRACKET = (0.8, 1.25)
ROUNDS = 4


class SimulationError(Exception):
    """A simulation failed, or did not print what it must."""


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def override(deck, params):
    """Set .param values of a deck by name; every name must be found."""
    found = set()
    lines = []
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, value in params.items():
                pattern = re.compile(r"(\b%s\s*=\s*)(\{[^}]*\}|\S+)" % re.escape(name))
                if pattern.search(line):
                    line = pattern.sub(lambda m: m.group(1) + value, line)
                    found.add(name)
        lines.append(line)
    missing = set(params) - found
    if missing:
        raise SimulationError("no .param %s in the deck" % ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n"


def assemble(deck_path, header, netlist, params=None):
    """The deck with the corner's header and the cells' netlist after its title line."""
    text = pathlib.Path(deck_path).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    if params:
        body = override(body, params)
    return "%s\n.include %s\n.include %s\n%s" % (title, header, netlist, body)


def simulate(name, deck, folder, expected):
    """Run one deck in its own folder; return its figures or raise SimulationError."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError("%s: %s (see %s)" % (
            name, errors[0].strip() if errors else "ngspice exit %d" % result.returncode,
            folder / "run.log"))
    figures = parse_figures(log)
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise SimulationError("%s printed no %s (see %s)" % (
            name, ", ".join(missing), folder / "run.log"))
    return figures


def run_blocks(header, netlist, folder, jobs):
    """The three block decks, side by side; their figures in one dict."""
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {
            name: pool.submit(simulate, name,
                              assemble(ROOT / "benches" / ("%s.spice" % name), header, netlist),
                              pathlib.Path(folder) / name, expected)
            for name, expected in BLOCK_FIGURES.items()
        }
        for name, future in runs.items():
            printed = future.result()
            figures.update({figure: printed[figure] for figure in BLOCK_FIGURES[name]})
    return figures


def trigger_window_ns(vdd):
    """Trigger mid-point to the last moment it can fire the SPAD, from the stimulus."""
    mid = TRIGGER_EDGE_NS / 2
    last = TRIGGER_EDGE_NS + TRIGGER_TOP_NS + TRIGGER_EDGE_NS * (1 - TRIGGER_FIRE_V / vdd)
    return last - mid


def bisect_dead_time(header, netlist, folder, guess_ns, jobs, rounds=ROUNDS, bracket=BRACKET):
    """Shortest spacing of two photons that both give a pulse, searched around a guess.

    Each round runs `jobs` spacings that split the bracket evenly. A spacing is good
    when both photons fire and give a pulse. The result is the shortest good spacing,
    and it stands only if the search also saw a spacing that is not good, so a search
    that ends on either end of its bracket fails.
    """
    low, high = guess_ns * bracket[0], guess_ns * bracket[1]
    good_seen = bad_seen = False
    trials = []
    deck_path = ROOT / "benches" / "model_channel.spice"
    for round_index in range(rounds):
        step = (high - low) / (jobs + 1)
        spacings = [low + step * (k + 1) for k in range(jobs)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = []
            for k, spacing in enumerate(spacings):
                deck = assemble(deck_path, header, netlist, {"spacing": "%.4fn" % spacing})
                run_folder = pathlib.Path(folder) / ("channel_%d_%d" % (round_index, k))
                futures.append(pool.submit(simulate, "channel at %.4f ns" % spacing, deck,
                                           run_folder, ("firings", "pulses", "end_ns")))
            results = [future.result() for future in futures]
        verdicts = []
        for spacing, figures in zip(spacings, results):
            stop = 95 + spacing + 20
            if abs(figures["end_ns"] - stop) > 0.5:
                raise SimulationError("channel at %.4f ns stopped at %.3f ns, not %.3f ns"
                                      % (spacing, figures["end_ns"], stop))
            good = figures["firings"] == 2 and figures["pulses"] == 2
            verdicts.append(good)
            trials.append((spacing, figures["firings"], figures["pulses"]))
        for spacing, good in zip(spacings, verdicts):
            if good:
                good_seen = True
                high = spacing
                break
            bad_seen = True
            low = spacing
    for spacing, firings, pulses in trials:
        print("bisection at %.4f ns: %d firings, %d pulses" % (spacing, firings, pulses))
    if not (good_seen and bad_seen):
        raise SimulationError("the bisection ended on an end of its bracket %.3f to %.3f ns"
                              % (guess_ns * bracket[0], guess_ns * bracket[1]))
    return high, high - low


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", action="store_true",
                        help="also bisect the channel's dead time and compare")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vex = float(os.environ["SIGNOFF_VEX"])
    except KeyError as missing:
        print("error: %s is not set" % missing, file=sys.stderr)
        return 2

    try:
        return run(args, header, netlist, folder, vdd, vex)
    finally:
        write_command_stamp(folder)


def run(args, header, netlist, folder, vdd, vex):
    try:
        blocks = run_blocks(header, netlist, folder, args.jobs)
    except SimulationError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    for name in sorted(blocks):
        print("%s = %.6g" % (name, blocks[name]))

    timing = model.Timing.from_blocks(blocks)
    parameters = model.Parameters()
    print("block_sum_ns = %.6g" % (timing.dead_time * 1e9))
    print("cycle_ns = %.6g" % (timing.cycle * 1e9))
    print("charge_ratio = %.6g" % timing.charge_ratio)
    print("max_rate_mcps = %.6g" % (model.max_count_rate(timing) / 1e6))
    loss = model.count_loss(20e6, timing, parameters)
    print("loss_20mcps_pct = %.6g" % (loss * 100))
    print("threshold_sigma_mv = %.6g" % (parameters.threshold_sigma * 1e3))
    print("dead_time_sigma_ps = %.6g" % (model.dead_time_sigma(timing, parameters, vex) * 1e12))

    if args.channel:
        window = trigger_window_ns(vdd)
        guess = timing.dead_time * 1e9 - window
        try:
            dead, resolution = bisect_dead_time(header, netlist, folder, guess, args.jobs)
        except SimulationError as error:
            print("error: %s" % error, file=sys.stderr)
            return 1
        print("trigger_window_ns = %.6g" % window)
        print("model_dead_time_ns = %.6g" % guess)
        print("channel_dead_time_ns = %.6g" % dead)
        print("bisection_step_ns = %.6g" % resolution)
        print("dead_time_error_pct = %.6g" % (abs(guess - dead) / dead * 100))
    return 0


if __name__ == "__main__":
    sys.exit(main())
