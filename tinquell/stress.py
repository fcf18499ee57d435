"""Voltage stress on the hv devices of a deck, read from its waveform file."""

import argparse
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from tinquell import waves

HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("d", "g", "s", "b")
PAIRS = tuple((first, second) for index, first in enumerate(TERMINALS) for second in TERMINALS[index + 1:])

# subcircuits of the kit, which are leaves here
KIT_CELLS = frozenset("""
bondpad cap_cmim cap_rfcmim cparasitic dantenna ddnwpsub diodevdd_2kv diodevdd_4kv diodevss_2kv
diodevss_4kv dpantenna dpwdnw isolbox nmoscl_2 nmoscl_4 npn13g2 npn13g2_5t npn13g2l npn13g2l_5t
npn13g2v npn13g2v_5t ntap1 pnpmpa ptap1 rhigh rparasitic rppd rsil schottky_nbl1 sg13_hv_nmos
sg13_hv_pmos sg13_hv_svaricap sg13_lv_nmos sg13_lv_pmos
""".split())

GROUNDS = ("0", "gnd")

# a level must hold this long to count as sustained, s
SUSTAIN = 1e-9

# the level that no hv device may hold for longer than SUSTAIN, V
RATED = 3.6

# the kit's rating of the hv devices; every device past it is listed, V
KIT_RATING = 3.3

RESOLUTION = 1e-5


class StressError(Exception):
    """The deck or its waveforms can't be read, or name nothing to check."""


@dataclass
class Device:
    path: str
    model: str
    nodes: dict


@dataclass
class Subcircuit:
    ports: list
    instances: list


@dataclass
class Level:
    volts: float
    device: str
    pair: tuple
    lasting: float = 0.0


# deck reading

def project_root():
    return pathlib.Path(os.environ.get("ROOT") or os.getcwd())


def logical_lines(path, root, title=True, seen=None):
    """The deck's lines with continuations joined, comments and .control blocks dropped,
    and .include files read in place."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise StressError(f"{path}: no such deck or include file")
    if path.resolve() in seen:
        raise StressError(f"{path}: included twice")
    seen.add(path.resolve())
    raw = path.read_text(errors="replace").splitlines()
    if title:
        raw = raw[1:]
    joined = []
    for line in raw:
        line = re.sub(r"(^|\s)[$;](\s.*)?$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StressError(f"{path}: a continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    lines = []
    in_control = False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = target.replace("${ROOT}", str(root)).replace("$ROOT", str(root))
            target = pathlib.Path(target)
            if not target.is_absolute():
                beside = path.parent / target
                target = beside if beside.is_file() else root / target
            lines.extend(logical_lines(target, root, title=False, seen=seen))
        else:
            lines.append(line)
    return lines


def tokens(line):
    line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.lower().split()


def instance_of(words):
    """(name, nodes, cell) of an X line."""
    positional = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        positional.append(word)
    if len(positional) < 2:
        raise StressError(f"instance {words[0]} names no subcircuit")
    return words[0], positional[:-1], positional[-1]


def parse(lines):
    """Subcircuits by name, and the top-level instances."""
    cells = {}
    top = []
    current = None
    for line in lines:
        words = tokens(line)
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} is defined inside another")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(ports=ports, instances=[])
            cells[words[1]] = current
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            (top if current is None else current.instances).append(instance_of(words))
    if current is not None:
        raise StressError("a .subckt has no .ends")
    return cells, top


def library_cell(name, root, pattern, cells):
    if not pattern:
        return None
    path = root / pattern.format(cell=name)
    if not path.is_file():
        return None
    found, _ = parse(logical_lines(path, root, title=False))
    cells.update({key: value for key, value in found.items() if key not in cells})
    return cells.get(name)


def flatten(cells, top, root, pattern=None, global_nodes=()):
    """Every hv device under the top-level instances, with ngspice's node names."""
    devices = []

    def node_name(net, prefix, ports):
        if net in GROUNDS:
            return "0"
        if net in ports:
            return ports[net]
        if net in global_nodes:
            return net
        return prefix + net

    def walk(instances, prefix, ports, depth):
        if depth > 50:
            raise StressError("the hierarchy is deeper than 50 levels")
        for name, nets, cell in instances:
            path = prefix + name
            outer = [node_name(net, prefix, ports) for net in nets]
            if cell in HV_DEVICES:
                if len(outer) != 4:
                    raise StressError(f"{path}: {cell} has {len(outer)} terminals, not 4")
                devices.append(Device(path=path, model=cell, nodes=dict(zip(TERMINALS, outer))))
                continue
            if cell in KIT_CELLS:
                continue
            definition = cells.get(cell) or library_cell(cell, root, pattern, cells)
            if definition is None:
                raise StressError(f"{path}: subcircuit {cell} is not defined")
            if len(definition.ports) != len(outer):
                raise StressError(f"{path}: {len(outer)} nodes where {cell} has {len(definition.ports)} ports")
            walk(definition.instances, path + ".", dict(zip(definition.ports, outer)), depth + 1)

    walk(top, "", {}, 0)
    return devices


def deck_devices(deck, root, pattern=None):
    lines = logical_lines(deck, root)
    global_nodes = {word for line in lines if tokens(line)[0] == ".global" for word in tokens(line)[1:]}
    cells, top = parse(lines)
    devices = flatten(cells, top, root, pattern, global_nodes)
    if not devices:
        raise StressError(f"{deck}: no hv device")
    return devices


def vectors(devices):
    nodes = {node for device in devices for node in device.nodes.values() if node != "0"}
    return sorted(nodes)


# levels

def longest_run(time, values, level):
    """The longest time that values, read as a piecewise linear wave, stay at level or above."""
    above = values >= level
    if not np.any(above):
        return 0.0
    padded = np.concatenate(([False], above, [False]))
    starts = np.nonzero(~padded[:-1] & padded[1:])[0]
    stops = np.nonzero(padded[:-1] & ~padded[1:])[0] - 1
    begin = time[starts].astype(float)
    end = time[stops].astype(float)
    inner = starts > 0
    before = starts[inner] - 1
    begin[inner] = time[before] + (level - values[before]) * (time[starts[inner]] - time[before]) / (
        values[starts[inner]] - values[before])
    inner = stops < len(values) - 1
    after = stops[inner] + 1
    end[inner] = time[stops[inner]] + (values[stops[inner]] - level) * (time[after] - time[stops[inner]]) / (
        values[stops[inner]] - values[after])
    return float(np.max(end - begin))


def sustained(time, values, hold=SUSTAIN):
    """The largest level that values stay at or above for longer than hold."""
    low, high = min(0.0, float(np.min(values))), float(np.max(values))
    if longest_run(time, values, high) > hold:
        return high
    if longest_run(time, values, low) <= hold:
        return low
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if longest_run(time, values, middle) > hold:
            low = middle
        else:
            high = middle
    return low


def time_above(time, values, index, level=RATED):
    """How long values stay above level around the sample at index."""
    if values[index] <= level:
        return 0.0
    below = np.nonzero(values <= level)[0]
    left = below[below < index]
    right = below[below > index]
    if len(left):
        i = left[-1]
        begin = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
    else:
        begin = time[0]
    if len(right):
        i = right[0]
        end = time[i - 1] + (values[i - 1] - level) * (time[i] - time[i - 1]) / (values[i - 1] - values[i])
    else:
        end = time[-1]
    return float(end - begin)


def require_vectors(devices, data):
    """Fail unless the data holds a vector for every node of the devices."""
    missing = sorted({node for node in vectors(devices) if node not in data})
    if missing:
        raise StressError(f"no vector for {', '.join(missing)}")


def pair_voltages(devices, data):
    """(device, pair, nodes, voltage across) for every device and terminal pair, with each
    node pair's voltage computed once; nodes is the sorted node pair, the key to share."""
    time = data["time"]
    require_vectors(devices, data)
    zero = np.zeros_like(time)
    across = {}
    for device in devices:
        for first, second in PAIRS:
            nodes = tuple(sorted((device.nodes[first], device.nodes[second])))
            if nodes not in across:
                across[nodes] = np.abs(data.get(nodes[0], zero) - data.get(nodes[1], zero))
            yield device, (first, second), nodes, across[nodes]


def worst(devices, data, listed=None):
    """The worst sustained level and the worst peak, over every device and terminal pair.

    With a list in listed, each device and pair whose peak passes KIT_RATING is appended
    to it as (device, pair, sustained, peak, time above RATED).
    """
    time = data["time"]
    known = {}
    level = peak = None
    for device, pair, nodes, across in pair_voltages(devices, data):
        if nodes not in known:
            top = int(np.argmax(across))
            known[nodes] = (sustained(time, across), float(across[top]), time_above(time, across, top))
        held, highest, lasting = known[nodes]
        if listed is not None and highest > KIT_RATING:
            listed.append((device.path, pair, held, highest, lasting))
        if level is None or held > level.volts:
            level = Level(held, device.path, pair)
        if peak is None or highest > peak.volts:
            peak = Level(highest, device.path, pair, lasting)
    return level, peak


def above_rail(devices, data, rail):
    """The worst level above the rail, sustained for longer than SUSTAIN, over every device
    and terminal pair, as a Level whose volts may be negative."""
    if rail not in data:
        raise StressError(f"no vector for the rail {rail}")
    time = data["time"]
    known = {}
    level = None
    for device, pair, nodes, across in pair_voltages(devices, data):
        if nodes not in known:
            known[nodes] = sustained(time, across - data[rail])
        if level is None or known[nodes] > level.volts:
            level = Level(known[nodes], device.path, pair)
    return level


def crop(data, start=None, stop=None):
    """The samples from start to stop (s); the file must cover the whole span."""
    time = data["time"]
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise StressError(f"the waveforms end at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    if start is not None and time[0] > start:
        raise StressError(f"the waveforms start at {time[0] * 1e9:.3f} ns, after {start * 1e9:.3f} ns")
    keep = np.ones(len(time), dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise StressError("fewer than two samples between the start and the stop")
    return {name: values[keep] for name, values in data.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the worst voltage stress on the hv devices of a deck.")
    parser.add_argument("--deck", required=True, help="the deck, from the project root")
    parser.add_argument("--file", default="stress.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--cells", default="spice/{cell}.spice",
                        help="where a subcircuit that the deck does not define is found, from the project root")
    parser.add_argument("--nodes", action="store_true", help="print the vectors that the deck must write")
    parser.add_argument("--rail", help="the supply node that stress_rail_mv is taken against")
    parser.add_argument("--start", type=float, help="first time judged, s")
    parser.add_argument("--stop", type=float, help="last time judged, s")
    args = parser.parse_args(argv)
    root = project_root()
    try:
        devices = deck_devices(root / args.deck, root, args.cells)
        if args.nodes:
            print(" ".join(f"v({node})" for node in vectors(devices)))
            return 0
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        data = crop(waves.read(folder / args.file, full_names=True), args.start, args.stop)
        listed = []
        level, peak = worst(devices, data, listed)
        rail = above_rail(devices, data, args.rail.lower()) if args.rail else None
    except (StressError, waves.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"stress_v = {level.volts:.4f}")
    print(f"overshoot_v = {peak.volts:.4f}")
    print(f"overshoot_ns = {peak.lasting * 1e9:.4f}")
    if rail is not None:
        print(f"stress_rail_mv = {rail.volts * 1e3:.2f}")
    print(f"sustained {level.volts:.4f} V on {level.device} between {level.pair[0]} and {level.pair[1]}")
    print(f"peak {peak.volts:.4f} V on {peak.device} between {peak.pair[0]} and {peak.pair[1]}")
    if rail is not None:
        print(f"above {args.rail} by {rail.volts * 1e3:.2f} mV on {rail.device} "
              f"between {rail.pair[0]} and {rail.pair[1]}")
    for path, pair, held, highest, lasting in listed:
        print(f"above {KIT_RATING} V: {path} {pair[0]}-{pair[1]} sustained {held:.3f} V, "
              f"peak {highest:.3f} V, {lasting * 1e9:.3f} ns above {RATED} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
