"""Waveform files written by ngspice's wrdata, and edge times read from them."""

import pathlib
import re

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, garbled, short or lacks a signal."""


# a file that ends this much short of its deck's stop time is truncated, relative
STOP_TOLERANCE = 1e-6

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12, "mil": 25.4e-6}


def read(path, required=(), full_names=False, stop=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, with the scale under 'time'.
    A node voltage v(x.y.name) is keyed by its last name, or with full_names by the
    whole lower-case path x.y.name. With stop (s), a file whose last sample comes
    before it is truncated and fails.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    naming = full_name if full_names else short_name
    names = [naming(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: the header does not start with 'time'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector name repeats in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if stop is not None and data[-1, 0] < stop * (1 - STOP_TOLERANCE):
        raise WaveformError(f"{path}: ends at {data[-1, 0] * 1e9:.3f} ns where the deck runs "
                            f"to {stop * 1e9:.3f} ns")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in waves]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")
    return waves


def number(text):
    """A SPICE number with its scale suffix (1130n, 1.1u, 5meg, 2e-9)."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise WaveformError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def stop_time(deck):
    """The stop time of a deck's transient, s: its .tran card, or else the last tran
    command of its control section."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise WaveformError(f"{deck}: no such deck")
    lines = []
    for line in deck.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    card, commands, control = None, [], False
    for line in lines:
        words = line.split(";")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".tran" and not control:
            card = words
        elif keyword == "tran" and control:
            commands.append(words)
    chosen = card or (commands[-1] if commands else None)
    if chosen is None:
        raise WaveformError(f"{deck}: no transient analysis")
    if len(chosen) < 3:
        raise WaveformError(f"{deck}: the transient has no stop time")
    try:
        return number(chosen[2])
    except WaveformError:
        raise WaveformError(f"{deck}: the stop time {chosen[2]!r} is not a number") from None


def short_name(vector):
    match = re.fullmatch(r"v\((?:.*\.)?([^.()]+)\)", vector)
    return match.group(1) if match else vector


def full_name(vector):
    match = re.fullmatch(r"v\(([^()]+)\)", vector)
    return (match.group(1) if match else vector).lower()


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, by linear interpolation; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    """The value at a time, by linear interpolation."""
    return float(np.interp(when, time, values))


def delay(time, start, start_level, start_edge, stop, stop_level, stop_edge, after=0.0):
    """Time from the first start edge after 'after' to the first stop edge after it, or None."""
    begins = crossings(time, start, start_level, start_edge)
    begins = begins[begins >= after]
    if len(begins) == 0:
        return None
    ends = crossings(time, stop, stop_level, stop_edge)
    ends = ends[ends >= begins[0]]
    if len(ends) == 0:
        return None
    return float(ends[0] - begins[0])
