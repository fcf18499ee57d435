"""Avalanches against output pulses: the counting figures of the whole-channel benches."""

import argparse
import os
import pathlib
import sys
from dataclasses import dataclass, field

import numpy as np

from tinquell import waves

# a trigger fires the SPAD within this time or not at all, s
FIRE_WINDOW = 1e-9

# the specification's dead time limit: a trigger this long after the last firing must fire, s
DEAD_TIME_LIMIT = 16e-9


# no photon may come this close to an EN edge, since its expected count is then undefined, s
EDGE_GUARD = 2e-9


# the counter's outputs swing from 0 to this (out_high of its dac_bridge), V
COUNTER_HIGH = 1.0

# an output read between these fractions of COUNTER_HIGH is unknown
UNKNOWN_BAND = (0.25, 0.75)


class StimulusError(Exception):
    """The stimulus places a photon where its expected count is undefined."""


class UnknownOutput(Exception):
    """A counter output is neither high nor low when it is read."""


@dataclass
class Tally:
    triggers: int = 0
    firings: int = 0
    expected: int = 0
    pulses: int = 0
    missed: int = 0
    wrong: int = 0
    stray: int = 0
    delays: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def miscounts(self):
        return self.missed + self.wrong + self.stray


def tally(time, trigger, fired, pulse, vdd, enable):
    """Match every SPAD firing with the PULSE edges up to the next firing.

    What each firing must give comes from the EN stimulus, never from the channel: a
    firing while EN is high gives exactly one pulse (a photon held by the arming reset
    is counted when the reset ends), and a firing while EN is low gives none. A trigger
    while EN is high must fire the SPAD once the dead-time limit has passed since the
    last firing and since EN rose, or it counts as missed. A pulse before the first
    firing is stray. A trigger within EDGE_GUARD of an EN edge raises StimulusError.
    """
    time = np.asarray(time, dtype=float)
    triggers = waves.crossings(time, trigger, vdd / 2, "rise")
    firings = waves.crossings(time, fired, 0.5, "rise")
    pulses = waves.crossings(time, pulse, vdd / 2, "rise")
    rises = waves.crossings(time, enable, vdd / 2, "rise")
    edges = np.sort(np.concatenate((rises, waves.crossings(time, enable, vdd / 2, "fall"))))
    for when in triggers:
        near = edges[np.abs(edges - when) < EDGE_GUARD]
        if len(near):
            raise StimulusError(f"the photon at {when * 1e9:.2f} ns is within "
                                f"{EDGE_GUARD * 1e9:.0f} ns of the EN edge at {near[0] * 1e9:.2f} ns")
    result = Tally(triggers=len(triggers), firings=len(firings), pulses=len(pulses))

    def enabled(when):
        return waves.value_at(time, enable, when) > vdd / 2

    for when in triggers:
        fired_now = np.any((firings >= when) & (firings <= when + FIRE_WINDOW))
        settled = [firings[firings < when], rises[rises < when]]
        long_after = all(len(past) == 0 or when - past[-1] >= DEAD_TIME_LIMIT for past in settled)
        if not fired_now and long_after and enabled(when):
            result.missed += 1
            result.notes.append(f"trigger at {when * 1e9:.2f} ns did not fire the SPAD")

    ends = np.append(firings[1:], np.inf)
    for start, end in zip(firings, ends):
        expected = 1 if enabled(start) else 0
        inside = pulses[(pulses >= start) & (pulses < end)]
        got = len(inside)
        result.expected += expected
        if got:
            result.delays.append(float(inside[0] - start))
        if got != expected:
            result.wrong += abs(got - expected)
            result.notes.append(f"firing at {start * 1e9:.2f} ns gave {got} pulses, {expected} expected")

    first = firings[0] if len(firings) else np.inf
    result.stray = int(np.count_nonzero(pulses < first))
    if result.stray:
        result.notes.append(f"{result.stray} pulses before the first firing")
    return result


def counter_readings(data, settle=1e-9):
    """(time, count, bit) at every rising edge of the counter's valid, read settle later.

    An output inside UNKNOWN_BAND at the read time raises UnknownOutput.
    """
    time = data["time"]
    low, high = (fraction * COUNTER_HIGH for fraction in UNKNOWN_BAND)
    middle = COUNTER_HIGH / 2

    def level(name, at):
        value = waves.value_at(time, data[name], at)
        if low < value < high:
            raise UnknownOutput(f"{name} is {value:.3f} V at {at * 1e9:.2f} ns, neither high nor low")
        return int(value > middle)

    readings = []
    for when in waves.crossings(time, data["valid"], middle, "rise"):
        at = when + settle
        count = sum(level(f"c{bit}", at) << bit for bit in range(8))
        readings.append((float(when), count, level("bit", at)))
    return readings


def counter_errors(data, vdd):
    """Pulses counted by the first full window against the PULSE edges inside it."""
    readings = counter_readings(data)
    if not readings:
        return None, ["the counter gave no valid"]
    released = waves.crossings(data["time"], data["rst_n"], vdd / 2, "rise")
    start = released[0] if len(released) else 0.0
    edges = waves.crossings(data["time"], data["pulse"], vdd / 2, "rise")
    when, count, _ = readings[0]
    seen = int(np.count_nonzero((edges > start) & (edges < when)))
    notes = [] if count == seen else [f"the counter read {count} where {seen} pulses came"]
    return abs(count - seen), notes


def symbol_errors(data, pattern):
    """On-off keyed symbols decided wrongly; a symbol with no decision is wrong."""
    bits = [bit for _, _, bit in counter_readings(data)][:len(pattern)]
    notes = []
    if len(bits) < len(pattern):
        notes.append(f"{len(bits)} decisions for {len(pattern)} symbols")
    errors = len(pattern) - len(bits)
    for index, (sent, decided) in enumerate(zip(pattern, bits)):
        if int(sent) != decided:
            errors += 1
            notes.append(f"symbol {index} sent {sent}, decided {decided}")
    return errors, notes


COUNTER = tuple(f"c{bit}" for bit in range(8)) + ("bit", "valid", "rst_n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the counting figures of a channel run.")
    parser.add_argument("bench", help="the bench name, which prefixes nothing but the log")
    parser.add_argument("--file", default="waves.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--deck", default=None,
                        help="the deck that wrote the file, for its stop time (default run.sp in $SIGNOFF_DIR)")
    parser.add_argument("--firings", type=int, default=None,
                        help="the number of firings the bench must see")
    parser.add_argument("--counter", action="store_true",
                        help="also hold the counter's first window to the pulses")
    parser.add_argument("--pattern", default=None,
                        help="on-off keyed bits sent, first first; prints symbol_errors")
    args = parser.parse_args(argv)
    if args.pattern is not None and (not args.pattern or set(args.pattern) - {"0", "1"}):
        print(f"error: the pattern {args.pattern!r} is not made of bits", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDD does not give the supply", file=sys.stderr)
        return 1
    required = ("trig", "fired", "pulse", "en") + (COUNTER if args.counter or args.pattern is not None else ())
    deck = pathlib.Path(args.deck) if args.deck else folder / "run.sp"
    try:
        data = waves.read(folder / args.file, required=required, stop=waves.stop_time(deck))
    except waves.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        result = tally(data["time"], data["trig"], data["fired"], data["pulse"], vdd, data["en"])
        counted = counter_errors(data, vdd) if args.counter else None
        decided = symbol_errors(data, args.pattern) if args.pattern is not None else None
    except (StimulusError, UnknownOutput) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in result.notes:
        print(f"{args.bench}: {note}")
    miscounts = result.miscounts
    if args.counter:
        errors, notes = counted
        for note in notes:
            print(f"{args.bench}: {note}")
        if errors is None:
            print("error: the counter gave no reading", file=sys.stderr)
            return 1
        miscounts += errors
    if args.pattern is not None:
        errors, notes = decided
        for note in notes:
            print(f"{args.bench}: {note}")
        print(f"symbol_errors = {errors}")
    if args.firings is not None and result.firings < args.firings:
        short = args.firings - result.firings
        print(f"{args.bench}: {result.firings} firings where {args.firings} were fired")
        miscounts = max(miscounts, short)
    print(f"triggers = {result.triggers}")
    print(f"firings = {result.firings}")
    print(f"pulses = {result.pulses}")
    print(f"miscounts = {miscounts}")
    if result.delays:
        print(f"pulse_delay_ns = {max(result.delays) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
