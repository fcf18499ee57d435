"""Power-on with 100 us ramps in both supply orders and both latch states, recorded in doc/."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

from tinquell.kit import ROOT

DECK = ROOT / "benches" / "poweron.spice"
PARAMS = re.compile(r"^\.param t_ramp=\S+ q_on=\S+ q_off=\S+$", re.MULTILINE)

# latch state forced at power-up: (q, qb) of the control's RST latch and the reset's hv latch
STATES = {"set": ("0.3", "0"), "clear": ("0", "0.3")}

FIGURES = ("early_pulses", "early_firings", "armed_pulses", "armed_photons", "zero_resets",
           "zero_mv", "early_charge_pc")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class DeckError(Exception):
    """The power-on deck does not have the line that sets its ramp and latch state."""


def slow_deck(text, state, ramp="100u"):
    """The power-on deck with a longer ramp and the given latch state."""
    if len(PARAMS.findall(text)) != 1:
        raise DeckError("the deck must have exactly one '.param t_ramp=... q_on=... q_off=...' line")
    q_on, q_off = STATES[state]
    return PARAMS.sub(f".param t_ramp={ramp} q_on={q_on} q_off={q_off}", text)


def figures(log_text):
    """The bench's figures and its own notes from an ngspice log."""
    values = {}
    notes = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
        elif line.startswith("poweron:"):
            notes.append(line[len("poweron:"):].strip())
    return values, notes


def verdicts(values):
    """What missed its expectation; a missing figure is a miss."""
    missed = [f"{name} missing" for name in FIGURES if name not in values]
    if values.get("early_pulses", 0) != 0:
        missed.append(f"{values['early_pulses']:g} pulses before arming")
    if values.get("early_firings", 0) > 2:
        missed.append(f"{values['early_firings']:g} firings before arming for 2 photons")
    if "armed_pulses" in values and values["armed_pulses"] != values.get("armed_photons"):
        missed.append(f"{values['armed_pulses']:g} pulses for {values.get('armed_photons', 0):g} photons")
    if values.get("zero_mv", 0) > 30:
        missed.append(f"zero error {values['zero_mv']:.1f} mV")
    return missed


def record(results, command, date, commit):
    """The doc/ record of a run: results is [(state, corner, values, notes, missed)]."""
    lines = ["Power-on with 100 us ramps", "==========================", "",
             "The power-on bench (benches/poweron.spice) with both supplies ramped over 100 us,",
             "once in each order, with EN tied high and the control's RST latch and the reset",
             "block's hv latch forced set or forced clear at power-up. Quench, sense and reset",
             "are simulated from their extracted layouts, the other blocks from their schematics.",
             f"It was run on {date} at commit {commit} by ``{command}``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Latches", "     - Corner", "     - Pulses before arming", "     - Pulses, photons after",
             "     - Zero error", "     - Held charge", "     - Misses"]
    for state, corner, values, _, missed in results:
        def shown(name, form):
            return form.format(values[name]) if name in values else "missing"
        lines += [f"   * - {state}", f"     - {corner}", f"     - {shown('early_pulses', '{:g}')}",
                  f"     - {shown('armed_pulses', '{:g}')}, {shown('armed_photons', '{:g}')}",
                  f"     - {shown('zero_mv', '{:.1f} mV')}", f"     - {shown('early_charge_pc', '{:.3g} pC')}",
                  "     - " + ("; ".join(missed) if missed else "none")]
    lines += ["", "The held charge is that through R_S from 1 ns before the photon while only VDDH",
              "is up to 1 us after it. The sense holds the cathode under breakdown there, so the",
              "photon must not fire.", ""]
    for state, corner, _, notes, _ in results:
        if notes:
            lines.append(f"{state}, {corner}:")
            lines.append("")
            lines += [f"- {note}" for note in notes]
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--out", default="build/poweron-slow")
    parser.add_argument("--record", default="doc/poweron_slow.rst")
    parser.add_argument("-j", "--jobs", default="2")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        text = DECK.read_text()
        config = ['include = "signoff/tinquell.toml"', ""]
        for state in STATES:
            deck = out / f"poweron_{state}.spice"
            deck.write_text(slow_deck(text, state))
            config += ["[[bench]]", f'name = "poweron_{state}"',
                       f'deck = "{deck.relative_to(ROOT)}"', ""]
    except (OSError, DeckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    config_path = out / "poweron.toml"
    config_path.write_text("\n".join(config))
    benches = [f"poweron_{state}" for state in STATES]
    command = ["signoff", "sim", str(config_path.relative_to(ROOT)), *benches,
               "--corner", args.corners, "-j", args.jobs, "--out", str((out / "runs").relative_to(ROOT))]
    subprocess.run(command, cwd=ROOT)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    results = []
    for state in STATES:
        for corner in args.corners.split(","):
            log = out / "runs" / "spec" / f"poweron_{state}" / corner / "run.log"
            try:
                values, notes = figures(log.read_text())
            except OSError:
                values, notes = {}, [f"no log at {log.relative_to(ROOT)}"]
            results.append((state, corner, values, notes, verdicts(values)))
    (ROOT / args.record).write_text(record(results, "make poweron-slow", date, commit))
    return 1 if any(missed for *_, missed in results) else 0


if __name__ == "__main__":
    sys.exit(main())
