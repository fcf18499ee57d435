"""Quench, sense and reset of the Tinquell front end, drawn with gdstk."""

import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# kit layer map (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

PCELL_NAMES = {"nmos": "nmos", "pmos": "pmos", "nmos_hv": "nmosHV", "pmos_hv": "pmosHV"}

# row geometry
TRACK_TOP = -1.3        # first routing track, under the PMOS row
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
RING_WIDTH = 0.5
RING_CLEARANCE = 1.5    # device outline to ring
RAIL_GAP = 1.0          # widest PMOS finger to its well tie


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, name, x0, y0, x1, y1):
    pin, text = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL3: (METAL3_PIN, METAL3_TEXT)}[layer]
    box(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=text[0], texttype=text[1]))


class Device:
    def __init__(self, name, kind, width, length, fingers, nets):
        self.name = name
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.drain, self.gate, self.source = nets.split()

    @property
    def cell_name(self):
        return "%s_w%g_l%g_ng%d" % (self.kind, self.width, self.length, self.fingers)

    @property
    def pcell(self):
        return {"name": self.cell_name, "pcell": PCELL_NAMES[self.kind],
                "params": {"w": "%gu" % self.width, "l": "%gu" % self.length, "ng": self.fingers}}

    @property
    def hv(self):
        return self.kind.endswith("hv")

    @property
    def finger(self):
        return self.width / self.fingers

    @property
    def pitch(self):
        return self.length + 0.38

    @property
    def span(self):
        return self.fingers * self.pitch + 0.3

    def strips(self):
        """(offset, net) of each source and drain strip."""
        return [(0.15 + index * self.pitch, self.source if index % 2 == 0 else self.drain)
                for index in range(self.fingers + 1)]

    def draw(self, cell, library, x, base, sign):
        """sign +1 for the PMOS row (actives up), -1 for the NMOS row (mirrored)."""
        cell.add(gdstk.Reference(library[self.cell_name], (x, base), x_reflection=sign < 0))

        # gate bar and contact, on the channel side
        last_gate = x + 0.34 + (self.fingers - 1) * self.pitch + self.length
        box(cell, GATPOLY, x - 0.6, base - sign * 0.6, last_gate, base - sign * 0.18)
        square(cell, CONT, x - 0.45, base - sign * 0.45, 0.08)
        box(cell, METAL1, x - 0.6, base - sign * 0.61, x - 0.3, base - sign * 0.3)

        # strip landings
        for offset, _ in self.strips():
            centre = x + offset
            box(cell, METAL1, centre - 0.105, base - sign * 0.16, centre + 0.105, base + sign * 0.29)


def via12(cell, x, y):
    square(cell, VIA1, x, y, 0.095)


def via23(cell, x, y):
    square(cell, VIA2, x, y, 0.095)


def via34(cell, x, y):
    square(cell, VIA3, x, y, 0.095)


def stack(cell, x, y):
    """Metal1 up to Metal4 at one point."""
    via12(cell, x, y)
    box(cell, METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    via23(cell, x, y)
    box(cell, METAL3, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    via34(cell, x, y)


def tie_ring(cell, x0, y0, x1, y1):
    """A p+ substrate ring on Metal1, outer edge at the given box."""
    inner = RING_WIDTH
    for (a, b, c, d) in [(x0, y0, x1, y0 + inner), (x0, y1 - inner, x1, y1),
                         (x0, y0, x0 + inner, y1), (x1 - inner, y0, x1, y1)]:
        box(cell, ACTIV, a, b, c, d)
        box(cell, PSD, a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        box(cell, METAL1, a + 0.05, b + 0.05, c - 0.05, d - 0.05)
    tie_contacts(cell, x0, y0, x1, y0 + inner)
    tie_contacts(cell, x0, y1 - inner, x1, y1)
    tie_contacts(cell, x0, y0 + inner + 0.2, x0 + inner, y1 - inner - 0.2)
    tie_contacts(cell, x1 - inner, y0 + inner + 0.2, x1, y1 - inner - 0.2)


def tie_bar(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(cell, METAL1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    tie_contacts(cell, x0, y0 + 0.2, x1, y1 - 0.2)


def tie_contacts(cell, x0, y0, x1, y1):
    # contacts every 0.5 um along the long side
    horizontal = (x1 - x0) > (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.4) / 0.5) + 1
    start = (length - (count - 1) * 0.5) / 2
    for index in range(count):
        if horizontal:
            square(cell, CONT, x0 + start + index * 0.5, (y0 + y1) / 2, 0.08)
        else:
            square(cell, CONT, (x0 + x1) / 2, y0 + start + index * 0.5, 0.08)


class Rail:
    """An ntap1 strip over a PMOS group: its well tie and supply."""

    def __init__(self, net, x0, x1):
        self.net = net
        self.x0 = x0
        self.x1 = x1

    @property
    def cell_name(self):
        return "ntap1_l%g" % (self.x1 - self.x0)

    @property
    def pcell(self):
        return {"name": self.cell_name, "pcell": "ntap1",
                "params": {"w": "1u", "l": "%gu" % (self.x1 - self.x0)}}

    def draw(self, cell, library, rail_y):
        # turned a quarter, so the 1 um side is the height
        cell.add(gdstk.Reference(library[self.cell_name], (self.x1, rail_y), rotation=math.pi / 2))
        label(cell, METAL1, self.net, self.x0 + 0.2, rail_y + 0.2, self.x0 + 0.8, rail_y + 0.8)


class Capacitor:
    """A cap_cmim in the NMOS row, top plate first as in the schematic."""

    def __init__(self, name, side, top, bottom, x, bottom_right=False, gate_join=None,
                 shielded=False):
        self.name = name
        self.side = side
        self.top = top
        self.bottom = bottom
        self.x = x
        self.bottom_right = bottom_right
        self.gate_join = gate_join    # x of an NMOS gate on the top plate, joined below the tracks
        self.shielded = shielded      # bottom plate up on Metal5 over a VSS strip on Metal4

    @property
    def cell_name(self):
        return "cmim_%g" % self.side

    @property
    def pcell(self):
        return {"name": self.cell_name, "pcell": "cmim",
                "params": {"w": "%gu" % self.side, "l": "%gu" % self.side}}

    def draw(self, cell, library, base, track_y):
        x, side = self.x, self.side
        y = base - side
        cell.add(gdstk.Reference(library[self.cell_name], (x, y)))

        # bottom plate up to its track on Metal4
        bottom_x = x + side + 0.4 if self.bottom_right else x - 0.4
        landings = [(bottom_x, self.bottom)]
        if self.shielded:
            # The plate's own Metal5 rises over the tracks, and a VSS strip on Metal4
            # lies between it and every track that it crosses.
            line_y = track_y[self.bottom]
            box(cell, METAL5, bottom_x - 0.15, base - 0.545, bottom_x + 0.15, line_y + 0.3)
            square(cell, VIA4, bottom_x, line_y, 0.095)
            box(cell, METAL4, bottom_x - 0.15, line_y - 0.25, bottom_x + 0.15, line_y + 0.25)
            via34(cell, bottom_x, line_y)
            lowest = min(track_y.values())
            highest = max(y for net, y in track_y.items() if y < 0)
            box(cell, METAL4, bottom_x - 0.45, lowest - 0.4, bottom_x + 0.45, highest + 0.4)
            via34(cell, bottom_x, track_y["VSS"])
            landings.append((bottom_x, "VSS"))
        else:
            square(cell, VIA4, bottom_x, base - 0.4, 0.095)
            box(cell, METAL4, bottom_x - 0.1, base - 0.545, bottom_x + 0.1, track_y[self.bottom] + 0.145)
            via34(cell, bottom_x, track_y[self.bottom])

        # top plate out past the Metal5 plate, then up
        top_x = x + side / 2
        pad_y = base + 1.4
        box(cell, TOPMETAL1, top_x - 0.9, base - 0.5, top_x + 0.9, pad_y + 0.65)
        square(cell, TOPVIA1, top_x, pad_y, 0.21)
        square(cell, METAL5, top_x, pad_y, 0.4)
        square(cell, VIA4, top_x, pad_y, 0.095)
        low, high = sorted((pad_y, track_y[self.top]))
        box(cell, METAL4, top_x - 0.15, low - 0.145, top_x + 0.15, max(high + 0.145, low + 0.4))
        via34(cell, top_x, track_y[self.top])

        # a neighbouring gate on the same plate, on Metal3 under the tracks
        if self.gate_join is not None:
            join_y = base + 0.45
            box(cell, METAL4, top_x - 0.1, join_y - 0.145, top_x + 0.1, pad_y)
            via34(cell, top_x, join_y)
            box(cell, METAL3, self.gate_join, join_y - 0.1, top_x + 0.15, join_y + 0.1)
        return landings + [(top_x, self.top)]


class Block:
    def __init__(self, name, ports, top, bottom, rails, tracks, capacitors=(), bars=(),
                 jumpers=(), straps=(), upper=None, wide=None):
        self.name = name
        self.ports = ports.split()
        self.top = top                # (x, PMOS)
        self.bottom = bottom          # (x, NMOS)
        self.rails = rails
        self.tracks = [group.split("|") for group in tracks.split()]
        self.capacitors = capacitors
        self.bars = bars              # x of tie bars between lv and hv
        self.jumpers = jumpers        # (net, x0, x1, row, depth, keep): strips joined on Metal1
        self.straps = straps          # (net, x0, x1, keep): NMOS strips joined on Metal2
        self.upper = upper or {}      # net: height of its Metal3 line over the PMOS row
        self.wide = wide or {}        # net: width of its line over the PMOS row, vias doubled

    def jumped(self, net, x, row):
        """True for a strip that reaches its net through a jumper or strap, not a track."""
        joins = list(self.jumpers) + [(net_, x0, x1, "bottom", None, keep)
                                      for net_, x0, x1, keep in self.straps]
        for joined, x0, x1, where, _, keep in joins:
            if (net == joined and where == row and x0 - 0.01 <= x <= x1 + 0.01
                    and (keep is None or abs(x - keep) > 0.01)):
                return True
        return False

    def joined_strips(self, row, net, x0, x1):
        devices = self.top if row == "top" else self.bottom
        return [x + offset for x, device in devices for offset, strip in device.strips()
                if strip == net and x0 - 0.01 <= x + offset <= x1 + 0.01]

    def pcells(self):
        items = ([device for _, device in self.top + self.bottom] + list(self.rails)
                 + list(self.capacitors))
        return [item.pcell for item in items]

    def draw(self, library):
        cell = gdstk.Cell(self.name)
        track_y = {}
        for index, group in enumerate(self.tracks):
            for net in group:
                track_y[net] = TRACK_TOP - index * TRACK_PITCH
        track_y.update(self.upper)
        landings = {net: [] for net in track_y}
        base = TRACK_TOP - (len(self.tracks) - 1) * TRACK_PITCH - 1.25
        rail_y = max(device.finger for _, device in self.top) + RAIL_GAP
        ring_bottom = base - max([device.finger for _, device in self.bottom]
                                 + [capacitor.side for capacitor in self.capacitors]) \
            - RING_CLEARANCE - RING_WIDTH
        ring_top = rail_y + 1.0 + RING_CLEARANCE + RING_WIDTH

        def exit_to(net, x):
            if net not in track_y:
                raise SystemExit("%s: net %s has no track" % (self.name, net))
            landings[net].append(x)
            return track_y[net]

        # PMOS row, sources on the rail above
        for x, device in self.top:
            device.draw(cell, library, x, 0.0, 1)
            rail = self.rail_over(x)
            gate_y = exit_to(device.gate, x - 0.45)
            via12(cell, x - 0.45, -0.45)
            if device.gate in self.upper:
                box(cell, METAL2, x - 0.55, -0.6, x - 0.35, gate_y + 0.145)
            else:
                box(cell, METAL2, x - 0.55, -0.2, x - 0.35, gate_y - 0.145)
            via23(cell, x - 0.45, gate_y)
            for offset, net in device.strips():
                strip_x = x + offset
                if rail is not None and net == rail.net:
                    box(cell, METAL1, strip_x - 0.1, 0.1, strip_x + 0.1, rail_y + 0.5)
                    continue
                if self.jumped(net, strip_x, "top"):
                    continue
                if net in self.wide:
                    y = exit_to(net, strip_x)
                    box(cell, METAL1, strip_x - 0.105, -0.16, strip_x + 0.105, 0.7)
                    via12(cell, strip_x, 0.145)
                    via12(cell, strip_x, 0.555)
                    box(cell, METAL2, strip_x - 0.2, -0.16, strip_x + 0.2, y - 0.2)
                    box(cell, METAL2, strip_x - 0.36, y - 0.2, strip_x + 0.36, y + 0.2)
                    via23(cell, strip_x - 0.205, y)
                    via23(cell, strip_x + 0.205, y)
                    continue
                if net in self.upper:
                    y = exit_to(net, strip_x)
                    via12(cell, strip_x, 0.145)
                    box(cell, METAL2, strip_x - 0.1, -0.16, strip_x + 0.1, y + 0.145)
                    via23(cell, strip_x, y)
                    continue
                y = exit_to(net, strip_x)
                via12(cell, strip_x, 0.145)
                box(cell, METAL2, strip_x - 0.1, 0.29, strip_x + 0.1, y - 0.145)
                via23(cell, strip_x, y)

        # NMOS row, mirrored, sources down to the ring
        for x, device in self.bottom:
            device.draw(cell, library, x, base, -1)
            for exit_x, exit_y, net in ([(x - 0.45, base + 0.45, device.gate)]
                                        + [(x + offset, base - 0.145, net)
                                           for offset, net in device.strips()]):
                if net == "VSS" and exit_y < base:
                    box(cell, METAL1, exit_x - 0.1, ring_bottom + 0.25, exit_x + 0.1, base - 0.1)
                    continue
                if self.jumped(net, exit_x, "bottom"):
                    continue
                if any(capacitor.gate_join == exit_x and capacitor.top == net
                       for capacitor in self.capacitors):
                    via12(cell, exit_x, exit_y)
                    box(cell, METAL2, exit_x - 0.15, exit_y - 0.25, exit_x + 0.15, exit_y + 0.25)
                    via23(cell, exit_x, exit_y)
                    box(cell, METAL3, exit_x - 0.15, exit_y - 0.25, exit_x + 0.15, exit_y + 0.25)
                    continue
                y = exit_to(net, exit_x)
                stack(cell, exit_x, exit_y)
                box(cell, METAL4, exit_x - 0.1, exit_y - 0.145, exit_x + 0.1, y + 0.145)
                via34(cell, exit_x, y)

        # strip to strip on Metal1
        for net, x0, x1, row, depth, _ in self.jumpers:
            y = depth if row == "top" else base - depth
            box(cell, METAL1, x0 - 0.08, y - 0.1, x1 + 0.08, y + 0.1)
            for x in self.joined_strips(row, net, x0, x1):
                box(cell, METAL1, x - 0.08, y, x + 0.08, 0.1 if row == "top" else base - 0.1)
        for net, x0, x1, _ in self.straps:
            y = base - 0.145
            box(cell, METAL2, x0, y - 0.1, x1, y + 0.1)
            for x in self.joined_strips("bottom", net, x0, x1):
                via12(cell, x, y)
                box(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

        # well ties and wells
        for rail in self.rails:
            rail.draw(cell, library, rail_y)
        self.wells(cell, rail_y)

        # capacitors beside the NMOS row
        for capacitor in self.capacitors:
            for x, net in capacitor.draw(cell, library, base, track_y):
                landings[net].append(x)

        # substrate ring and bars
        xs = [x - 0.6 for x, _ in self.top + self.bottom] + [rail.x0 for rail in self.rails]
        ends = ([x + device.span for x, device in self.top + self.bottom]
                + [rail.x1 for rail in self.rails]
                + [capacitor.x + capacitor.side + 0.6 for capacitor in self.capacitors])
        ring_left = min(xs) - RING_CLEARANCE - RING_WIDTH
        ring_right = max(ends) + RING_CLEARANCE + RING_WIDTH
        tie_ring(cell, ring_left, ring_bottom, ring_right, ring_top)
        for x in self.bars:
            tie_bar(cell, x, ring_bottom + 0.25, x + RING_WIDTH, ring_top - 0.25)
        label(cell, METAL1, "VSS", ring_left + 1.0, ring_bottom + 0.1, ring_left + 1.6, ring_bottom + 0.4)

        # supply tracks reach down from their rail or the ring
        for net in list(track_y):
            if net == "VSS":
                ties = ([x + RING_WIDTH / 2 for x in self.bars]
                        + [ring_left + RING_WIDTH / 2, ring_right - RING_WIDTH / 2])
                centre = sum(landings[net]) / len(landings[net])
                x = min(ties, key=lambda tie: abs(tie - centre))
                via12(cell, x, track_y[net])
                box(cell, METAL2, x - 0.15, track_y[net] - 0.25, x + 0.15, track_y[net] + 0.25)
                via23(cell, x, track_y[net])
                landings[net].append(x)
            for rail in self.rails:
                if rail.net == net:
                    # The drop crosses every track on Metal2, so the rail must start a
                    # micrometre left of the first gate, or the two share a via.
                    x = rail.x0 + 0.5
                    via12(cell, x, rail_y + 0.5)
                    box(cell, METAL2, x - 0.1, rail_y + 0.645, x + 0.1, track_y[net] - 0.145)
                    via23(cell, x, track_y[net])
                    landings[net].append(x)

        # tracks, lines over the PMOS row, and port labels
        for group in self.tracks + [[net] for net in self.upper]:
            spans = []
            for net in group:
                if not landings[net] and net in self.ports:
                    landings[net] = [ring_left + RING_WIDTH + 1.0]
                if not landings[net]:
                    raise SystemExit("%s: net %s has a track and no landing" % (self.name, net))
                x0 = min(landings[net]) - 0.2
                x1 = max(max(landings[net]) + 0.2, x0 + 1.2)
                for other, (a, b) in spans:
                    if x0 < b + 0.6 and a < x1 + 0.6:
                        raise SystemExit("%s: %s and %s overlap on one track" % (self.name, net, other))
                spans.append((net, (x0, x1)))
                y = track_y[net]
                half = self.wide.get(net, TRACK_WIDTH) / 2
                box(cell, METAL3, x0 - half + TRACK_WIDTH / 2, y - half, x1 + half - TRACK_WIDTH / 2, y + half)
                if net in self.ports and net not in [rail.net for rail in self.rails] + ["VSS"]:
                    label(cell, METAL3, net, x0, y - TRACK_WIDTH / 2, x0 + 0.6, y + TRACK_WIDTH / 2)
        unlabelled = [port for port in self.ports
                      if port not in track_y and port not in [rail.net for rail in self.rails] + ["VSS"]]
        if unlabelled:
            raise SystemExit("%s: ports without a track: %s" % (self.name, " ".join(unlabelled)))
        return cell

    def rail_over(self, x):
        for rail in self.rails:
            if rail.x0 <= x <= rail.x1:
                return rail
        return None

    def wells(self, cell, rail_y):
        # one NWell from each PMOS group to its rail
        for rail in self.rails:
            outlines = [reference.bounding_box() for reference in cell.references
                        if reference.cell.name.startswith("pmos")
                        and rail.x0 <= reference.origin[0] <= rail.x1]
            x0 = min([rail.x0 - 0.62] + [outline[0][0] for outline in outlines])
            x1 = max([rail.x1 + 0.62] + [outline[1][0] for outline in outlines])
            y0 = min(outline[0][1] for outline in outlines)
            box(cell, NWELL, x0, y0, x1, rail_y + 1.62)

        # one thick-oxide region over every hv device and its rail
        hv = [reference.bounding_box() for reference in cell.references
              if "hv_" in reference.cell.name]
        if hv:
            x0 = min(outline[0][0] for outline in hv) - 0.5
            x1 = max(outline[1][0] for outline in hv)
            y0 = min(outline[0][1] for outline in hv)
            tied = [rail for rail in self.rails
                    if any(device.hv and rail.x0 <= x <= rail.x1 for x, device in self.top)]
            x0 = min([x0] + [rail.x0 - 0.7 for rail in tied])
            x1 = max([x1] + [rail.x1 + 0.7 for rail in tied])
            box(cell, THICKGATEOX, x0, y0, x1, rail_y + 1.7 if tied else
                max(outline[1][1] for outline in hv))


# Quench

QUENCH = Block(
    "quench", "CATH DETB_H RST_H VBL VDDH VSS",
    top=[
        (0.0, Device("XMNORP1", "pmos_hv", 3, 0.5, 1, "NORMID DETB_H VDDH")),
        (2.5, Device("XMNORP2", "pmos_hv", 3, 0.5, 1, "QON RST_H NORMID")),
        (5.0, Device("XMLOAD", "pmos_hv", 0.3, 4, 1, "CATH VBL VDDH")),
    ],
    bottom=[
        (0.0, Device("XMNORN3", "nmos_hv", 0.6, 0.6, 1, "NORMID DETB_H VSS")),
        (2.5, Device("XMNORN1", "nmos_hv", 0.6, 0.6, 1, "QON DETB_H VSS")),
        (5.0, Device("XMNORN2", "nmos_hv", 1.2, 0.6, 1, "QON RST_H VSS")),
        (7.5, Device("XMQ", "nmos_hv", 6, 0.6, 2, "CATH QON QSTOP")),
        (11.0, Device("XMQD", "nmos_hv", 12, 0.6, 2, "QSTOP QSTOP VSS")),
    ],
    rails=[Rail("VDDH", -0.9, 10.4)],
    tracks="CATH QON NORMID|QSTOP DETB_H RST_H VBL",
)


# Reset

RESET = Block(
    "reset", "RST RST_H RSTB_H CATH DETB_H VDDH VDDL VSS",
    top=[
        # lv, VDDL well
        (-16.9, Device("XMLQP1", "pmos", 0.3, 0.5, 1, "LQMID RSTN1 VDDL")),
        (-14.4, Device("XMLQP2", "pmos", 0.3, 0.5, 1, "LSQ RSTN3 LQMID")),
        (-11.9, Device("XMI1P", "pmos", 2.4, 0.13, 1, "RSTN1 RST VDDL")),
        (-9.4, Device("XMI2P", "pmos", 0.3, 0.6, 1, "RSTN2 RSTN1 VDDL")),
        (-6.9, Device("XMI3P", "pmos", 0.3, 0.6, 1, "RSTN3 RSTN2 VDDL")),
        (-4.4, Device("XMI4P", "pmos", 0.3, 0.6, 1, "RSTN4 RSTN3 VDDL")),
        (-1.9, Device("XMSPA", "pmos", 3, 0.13, 1, "SETMID RSTN1 VDDL")),
        (0.6, Device("XMSPB", "pmos", 3, 0.13, 1, "SETP RSTN4 SETMID")),
        (3.1, Device("XMRPA", "pmos", 3, 0.13, 1, "RESMID RST VDDL")),
        (5.6, Device("XMRPB", "pmos", 3, 0.13, 1, "RESP RSTN3 RESMID")),

        # hv, VDDH well: set keeper, latch, reset keeper, supply clear, drivers
        (24.0, Device("XMPS", "pmos_hv", 0.3, 1.5, 1, "SETB VSS VDDH")),
        (27.55, Device("XMKS", "pmos_hv", 0.6, 1, 1, "SETB SETK VDDH")),
        (30.6, Device("XMKSP", "pmos_hv", 0.6, 0.5, 1, "SETK SETB VDDH")),
        (33.15, Device("XMQP1", "pmos_hv", 2, 0.5, 1, "Q SETB VDDH")),
        (35.7, Device("XMQP2", "pmos_hv", 0.6, 0.5, 1, "Q QB VDDH")),
        (38.25, Device("XMOBP", "pmos_hv", 4, 0.5, 1, "RSTB_H Q VDDH")),
        (40.8, Device("XMQBP2", "pmos_hv", 0.6, 0.5, 1, "QB Q VDDH")),
        (43.35, Device("XMQBP1", "pmos_hv", 2, 0.5, 1, "QB RESB VDDH")),
        (45.9, Device("XMKRP", "pmos_hv", 0.6, 0.5, 1, "RESK RESB VDDH")),
        (48.45, Device("XMKR", "pmos_hv", 0.6, 1, 1, "RESB RESK VDDH")),
        (51.5, Device("XMPR", "pmos_hv", 0.3, 1.5, 1, "RESB VSS VDDH")),
        (55.05, Device("XMVP", "pmos_hv", 0.3, 4, 1, "VLOW VDDL VDDH")),
        (61.1, Device("XMOP", "pmos_hv", 6, 0.5, 1, "RST_H RSTB_H VDDH")),
        (63.65, Device("XMD1P", "pmos_hv", 1, 0.5, 1, "PD1 RST_H VDDH")),
        (66.2, Device("XMD2P", "pmos_hv", 3, 0.5, 1, "PD2 PD1 VDDH")),
        (68.75, Device("XMD3P", "pmos_hv", 10, 0.5, 2, "PGATE PD2 VDDH")),
        (72.2, Device("XMH1P", "pmos_hv", 0.3, 1, 1, "HD1 PD2 VDDH")),
        (75.25, Device("XMH2P", "pmos_hv", 0.3, 1, 1, "HD2 HD1 VDDH")),
        (78.3, Device("XMH3P", "pmos_hv", 0.3, 1.5, 1, "PHOLD HD2 VDDH")),
        (81.85, Device("XMH4P", "pmos_hv", 0.6, 0.5, 1, "PHOLD DETB_H VDDH")),
        (84.4, Device("XMRST", "pmos_hv", 40, 0.5, 8, "CATH PGATE VDDH")),
        (93.1, Device("XMHOLD", "pmos_hv", 0.6, 0.5, 1, "CATH PHOLD VDDH")),

        # kick dummy and its inverter
        (96.0, Device("XMKIP", "pmos_hv", 1, 0.5, 1, "DUMG PGATE VDDH")),
        (98.5, Device("XMDUM", "pmos_hv", 9, 0.5, 2, "CATH DUMG CATH")),
    ],
    bottom=[
        # lv, under their PMOS
        (-16.9, Device("XMLQN1", "nmos", 0.3, 0.13, 1, "LSQ RSTN1 VSS")),
        (-14.4, Device("XMLQN2", "nmos", 0.3, 0.13, 1, "LSQ RSTN3 VSS")),
        (-11.9, Device("XMI1N", "nmos", 1.2, 0.13, 1, "RSTN1 RST VSS")),
        (-9.4, Device("XMI2N", "nmos", 0.3, 0.6, 1, "RSTN2 RSTN1 VSS")),
        (-6.9, Device("XMI3N", "nmos", 0.3, 0.6, 1, "RSTN3 RSTN2 VSS")),
        (-4.4, Device("XMI4N", "nmos", 0.3, 0.6, 1, "RSTN4 RSTN3 VSS")),
        (-1.9, Device("XMSNA", "nmos", 0.5, 0.13, 1, "SETP RSTN1 VSS")),
        (0.6, Device("XMSNB", "nmos", 0.5, 0.13, 1, "SETP RSTN4 VSS")),
        (3.1, Device("XMRNA", "nmos", 0.5, 0.13, 1, "RESP RST VSS")),
        (5.6, Device("XMRNB", "nmos", 0.5, 0.13, 1, "RESP RSTN3 VSS")),

        # hv, level set beside the set pull-down
        (12.1, Device("XMLQV", "nmos_hv", 0.3, 0.6, 1, "LSQ VLOW VSS")),
        (14.75, Device("XMLQQ", "nmos_hv", 0.3, 0.6, 1, "LSQ Q VSS")),
        (17.4, Device("XMLS", "nmos_hv", 15, 0.6, 5, "SETB LSQ VSS")),
        (24.0, Device("XMSET", "nmos_hv", 8, 0.6, 4, "SETB SETP VSS")),
        (29.6, Device("XMKSN", "nmos_hv", 0.6, 0.6, 1, "SETK SETB VSS")),
        (32.25, Device("XMQN1", "nmos_hv", 1.2, 0.6, 1, "QMID SETB VSS")),
        (34.9, Device("XMQN2", "nmos_hv", 1.2, 0.6, 1, "Q QB QMID")),
        (37.55, Device("XMOBN", "nmos_hv", 2, 0.6, 1, "RSTB_H Q VSS")),
        (40.2, Device("XMQBN2", "nmos_hv", 0.6, 0.6, 1, "QB Q QBMID")),
        (42.85, Device("XMQBN1", "nmos_hv", 0.6, 0.6, 1, "QBMID RESB VSS")),
        (45.5, Device("XMLCB", "nmos_hv", 1, 0.6, 1, "LCMID Q VSS")),
        (48.15, Device("XMLCA", "nmos_hv", 4, 0.6, 2, "RESB RSTN1 LCMID")),
        (51.8, Device("XMKRN", "nmos_hv", 0.6, 0.6, 1, "RESK RESB VSS")),
        (54.45, Device("XMRES", "nmos_hv", 8, 0.6, 4, "RESB RESP VSS")),
        (60.05, Device("XMVC", "nmos_hv", 1, 0.6, 1, "RESB VLOW VSS")),
        (62.7, Device("XMVN", "nmos_hv", 1, 0.6, 1, "VLOW VDDL VSS")),
        (65.35, Device("XMON", "nmos_hv", 3, 0.6, 1, "RST_H RSTB_H VSS")),
        (68.0, Device("XMD1N", "nmos_hv", 0.5, 0.6, 1, "PD1 RST_H VSS")),
        (70.65, Device("XMD2N", "nmos_hv", 1.5, 0.6, 1, "PD2 PD1 VSS")),
        (73.3, Device("XMD3N", "nmos_hv", 5, 0.6, 2, "PGATE PD2 VSS")),
        (76.95, Device("XMH1N", "nmos_hv", 0.3, 1, 1, "HD1 PD2 VSS")),
        (80.0, Device("XMH2N", "nmos_hv", 0.3, 1, 1, "HD2 HD1 VSS")),
        (83.05, Device("XMH3N", "nmos_hv", 0.6, 0.6, 1, "HMID HD2 VSS")),
        (85.7, Device("XMH4N", "nmos_hv", 0.6, 0.6, 1, "PHOLD DETB_H HMID")),
        (97.5, Device("XMKIN", "nmos_hv", 1, 0.6, 1, "DUMG PGATE VSS")),
    ],
    rails=[Rail("VDDL", -18.8, 7.0), Rail("VDDH", 23.1, 101.5)],
    # SETB and RESB run between the VSS and VDDL tracks, which shield them from Q and
    # the other latch nets.
    tracks="RSTN2|SETMID|Q|RESK|RST_H|HD2 RSTN3|VSS SETB|RESB|PD1|HD1 VDDL|PGATE "
           "RST|RESMID|QB|LCMID|PHOLD RSTN4|QMID|RSTB_H|DETB_H RSTN1 RESP VLOW|PD2|HMID|DUMG "
           "LSQ|QBMID LQMID|SETP|SETK",
    upper={"CATH": 1.4},
    wide={"CATH": 0.6},
    capacitors=[Capacitor("XCH1", 2.6, "HD1", "VSS", 88.5),
                Capacitor("XCH2", 2.6, "HD2", "VSS", 93.0)],
    bars=[8.6],
    # the dummy's three strips are all CATH, too close for three wide exits
    jumpers=[("CATH", 98.65, 100.41, "top", 2.0, 99.53)],
)

# Sense

def unit(name, nets):
    return Device(name, "pmos_hv", 1.5, 0.5, 1, nets)


SENSE = Block(
    "sense", "CATH RST RST_H RSTB_H IREP DET_H DETB_H DET VDDH VDDL VSS",
    top=[
        # zero and clear gating
        (0.0, Device("XMZP1", "pmos_hv", 0.6, 0.5, 1, "AZB RST_H VDDH")),
        (2.5, Device("XMZP2", "pmos_hv", 0.6, 0.5, 1, "AZB CATHOK VDDH")),
        (5.0, Device("XMCLP", "pmos_hv", 0.6, 0.5, 1, "CLR AZB VDDH")),
        (7.5, Device("XMOKP", "pmos_hv", 0.6, 0.5, 1, "CATHOK CATHB VDDH")),

        # The sense units, replicas and switches sit between the two halves of the
        # zero replica, which LVS merges, with a dummy at each end. The three sense
        # units are placed together, and the replicas symmetric about them.
        (10.0, unit("XMDUM1", "VDDH VDDH VDDH")),
        (12.5, Device("XMZERO", "pmos_hv", 24, 0.5, 16, "ZERO ZERO VDDH")),
        (28.0, Device("XMCP", "pmos_hv", 1, 0.5, 1, "CATHB CATH VDDH")),
        (30.5, unit("XMREP1", "IREP IREP VDDH")),
        (33.0, Device("XMAZ", "pmos_hv", 1.5, 0.5, 1, "SG AZB ZERO")),
        (35.5, Device("XMAZD", "pmos_hv", 1.05, 0.5, 1, "SG CLR SG")),
        (38.0, Device("XMPR", "pmos_hv", 0.3, 1, 1, "SG IREP IREP")),
        (40.5, unit("XMS1", "SX SG VDDH")),
        (43.0, Device("XMKS1", "pmos_hv", 0.3, 0.5, 1, "KEEPMID SG VDDH")),
        (45.5, Device("XMKS2", "pmos_hv", 0.3, 0.5, 1, "KEEP SG KEEPMID")),
        (48.0, unit("XMS2", "SX SG VDDH")),
        (50.5, Device("XMKON", "pmos_hv", 0.3, 0.5, 1, "SX DETB_H KEEP")),
        (53.0, Device("XMI1P", "pmos_hv", 0.6, 0.5, 1, "DETB_H SX VDDH")),
        (55.5, unit("XMREP2", "IREP IREP VDDH")),
        (58.0, unit("XMBIAS", "VBN IREP VDDH")),
        (61.0, Device("XMZERO", "pmos_hv", 24, 0.5, 16, "ZERO ZERO VDDH")),
        (76.5, unit("XMDUM2", "VDDH VDDH VDDH")),

        # output inverter
        (80.0, Device("XMI2P", "pmos_hv", 1.2, 0.5, 1, "DET_H DETB_H VDDH")),

        # lv shifter, VDDL well
        (88.0, Device("XMLP1", "pmos", 0.3, 0.13, 1, "LVB LVT VDDL")),
        (90.5, Device("XMLP2", "pmos", 0.3, 0.13, 1, "LVT LVB VDDL")),
        (93.0, Device("XMDP", "pmos", 1, 0.13, 1, "DET LVB VDDL")),
    ],
    bottom=[
        (0.0, Device("XMZN1", "nmos_hv", 0.6, 0.6, 1, "AZMID RST_H VSS")),
        (2.5, Device("XMZN2", "nmos_hv", 0.6, 0.6, 1, "AZB CATHOK AZMID")),
        (5.0, Device("XMCLN", "nmos_hv", 0.3, 0.6, 1, "CLR AZB VSS")),
        (7.5, Device("XMOKN", "nmos_hv", 0.3, 0.6, 1, "CATHOK CATHB VSS")),
        (12.5, Device("XMZT", "nmos_hv", 0.3, 1.2, 1, "ZERO VBN VSS")),
        (23.5, Device("XMCN", "nmos_hv", 0.3, 1, 1, "CATHB CATH VSS")),
        (36.0, Device("XMI1N", "nmos_hv", 4.8, 0.6, 1, "DETB_H SX VSS")),
        (38.5, Device("XMCLR", "nmos_hv", 0.6, 0.6, 1, "SX CLR VSS")),
        (41.0, Device("XMNC", "nmos_hv", 2, 0.6, 1, "SXC VDDL SX")),
        (43.5, Device("XMN", "nmos_hv", 3.9, 0.6, 1, "VSS VBN SXC")),
        (46.0, Device("XMBN", "nmos_hv", 0.3, 0.6, 1, "VBN VBN VSS")),
        (48.5, Device("XMZS", "nmos_hv", 4.8, 0.6, 16, "ZERO VBN ZSRC")),
        (65.5, Device("XMZCLR", "nmos_hv", 4, 0.6, 1, "VSS CLR ZSRC")),
        (68.5, Device("XMI2N", "nmos_hv", 0.6, 0.6, 1, "DET_H DETB_H VSS")),
        (71.0, Device("XMLN1", "nmos_hv", 0.6, 0.6, 1, "LVB DET_H VSS")),
        (73.5, Device("XMLN2", "nmos_hv", 0.6, 0.6, 1, "LVT DETB_H VSS")),

        # lv, beyond the bar
        (88.0, Device("XMDN", "nmos", 0.5, 0.13, 1, "DET LVB VSS")),
        (90.5, Device("XMZRST", "nmos", 4, 0.13, 1, "ZSRC RST VSS")),
    ],
    rails=[Rail("VDDH", -1.9, 81.9), Rail("VDDL", 86.1, 94.5)],
    tracks="RSTB_H|ZERO|DET RST_H|LVB|KEEPMID AZMID|CATHB|SX|ZSRC CATHOK|CATH|DET_H "
           "VSS|KEEP|LVT AZB|RST DETB_H CLR VDDL VDDH VBN",
    upper={"SG": 0.5, "IREP": 2.2},
    capacitors=[Capacitor("XCBN", 4.5, "VBN", "VSS", 17.5),
                Capacitor("XCC", 9.0, "CATH", "SG", 25.3, bottom_right=True, gate_join=23.05,
                          shielded=True)],
    bars=[83.5],
    jumpers=[("SXC", 42.13, 43.65, "bottom", 1.5, None),
             ("ZSRC", 48.65, 65.65, "bottom", 0.75, 65.65)],
    straps=[("ZERO", 49.63, 63.35, 49.63)],
)


BLOCKS = {"quench": QUENCH, "sense": SENSE, "reset": RESET}


def build_pcells(blocks):
    variants = {}
    for block in blocks:
        for pcell in block.pcells():
            variants[pcell["name"]] = pcell
    listing = OUT / "pcells.json"
    target = OUT / "pcells.gds"
    listing.write_text(json.dumps(list(variants.values()), indent=1))
    environment = dict(os.environ, PCELL_LIST=str(listing), PCELL_GDS=str(target))
    environment["KLAYOUT_PATH"] = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                               "ihp-sg13g2", "libs.tech", "klayout")
    # The kit's PCell library writes each module's preprocessed copy under one fixed
    # name in the temporary folder and deletes it after loading, so two KLayout runs
    # at once can lose each other's copy. Each run gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="tinquell-pcells-") as private:
        environment["TMPDIR"] = private
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py")],
                       env=environment, check=True)
    return gdstk.read_gds(str(target))


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    blocks = [BLOCKS[name] for name in names or BLOCKS]
    devices = build_pcells(blocks)
    library = {cell.name: cell for cell in devices.cells}
    for block in blocks:
        top = block.draw(library)
        gds = gdstk.Library(unit=1e-6, precision=1e-9)
        gds.add(top, *top.dependencies(True))
        gds.write_gds(str(OUT / ("%s.gds" % block.name)))
        print("wrote", OUT / ("%s.gds" % block.name))


if __name__ == "__main__":
    main(sys.argv[1:])
