"""Quench, sense and reset of the Tinquell front end, drawn with gdstk."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# kit layer map (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

PCELL_NAMES = {"nmos": "nmos", "pmos": "pmos", "nmoshv": "nmosHV", "pmoshv": "pmosHV"}

# row geometry
GATE_Y = -0.45          # gate contact centre, below every active
TRACK_TOP = -4.0        # first routing track
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
RING_WIDTH = 0.5
RING_CLEARANCE = 1.2    # device outline to ring


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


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
    def pitch(self):
        return self.length + 0.38

    @property
    def span(self):
        return self.fingers * self.pitch + 0.3

    def exits(self, x):
        """(x, y of the via, net) for each strip and the gate."""
        strips = []
        for index in range(self.fingers + 1):
            net = self.source if index % 2 == 0 else self.drain
            strips.append((x + 0.15 + index * self.pitch, 0.145, net))
        return [(x - 0.45, GATE_Y, self.gate)] + strips

    def draw(self, cell, library, x):
        cell.add(gdstk.Reference(library[self.cell_name], (x, 0)))

        # gate bar and contact
        last_gate = x + 0.34 + (self.fingers - 1) * self.pitch + self.length
        box(cell, GATPOLY, x - 0.6, -0.6, last_gate, -0.18)
        square(cell, CONT, x - 0.45, GATE_Y, 0.08)
        box(cell, METAL1, x - 0.6, GATE_Y - 0.16, x - 0.3, GATE_Y + 0.15)

        # strip landings
        for index in range(self.fingers + 1):
            centre = x + 0.15 + index * self.pitch
            box(cell, METAL1, centre - 0.105, -0.16, centre + 0.105, 0.29)


class Tap:
    """An ntap1 that ties a PMOS well."""

    def __init__(self, net, height=1.0):
        self.net = net
        self.height = height
        self.hv = False

    @property
    def cell_name(self):
        return "ntap1_h%g" % self.height

    @property
    def pcell(self):
        return {"name": self.cell_name, "pcell": "ntap1",
                "params": {"w": "1u", "l": "%gu" % self.height}}

    span = 1.0

    def exits(self, x):
        return [(x + 0.5, 0.145, self.net)]

    def draw(self, cell, library, x):
        cell.add(gdstk.Reference(library[self.cell_name], (x, 0)))
        box(cell, METAL1, x + 0.3, 0.0, x + 0.7, 0.29)


def via12(cell, x, y):
    square(cell, VIA1, x, y, 0.095)


def via23(cell, x, y):
    square(cell, VIA2, x, y, 0.095)


def via34(cell, x, y):
    square(cell, VIA3, x, y, 0.095)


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


class Capacitor:
    """A cap_cmim below the tracks, top plate first as in the schematic."""

    def __init__(self, name, side, top, bottom, x, y):
        self.name = name
        self.side = side
        self.top = top
        self.bottom = bottom
        self.x = x
        self.y = y

    @property
    def cell_name(self):
        return "cmim_%g" % self.side

    @property
    def pcell(self):
        return {"name": self.cell_name, "pcell": "cmim",
                "params": {"w": "%gu" % self.side, "l": "%gu" % self.side}}

    def draw(self, cell, library, track_y):
        x, y, side = self.x, self.y, self.side
        cell.add(gdstk.Reference(library[self.cell_name], (x, y)))

        # bottom plate up to its track on Metal4
        bottom_x = x - 0.4
        square(cell, VIA4, bottom_x, y + side / 2, 0.095)
        box(cell, METAL4, bottom_x - 0.1, y + side / 2 - 0.145, bottom_x + 0.1, track_y[self.bottom] + 0.145)
        via34(cell, bottom_x, track_y[self.bottom])

        # top plate out past the Metal5 plate, then up
        top_x = x + side / 2
        pad_y = y - 2.0
        box(cell, TOPMETAL1, top_x - 0.9, pad_y - 0.65, top_x + 0.9, y + 0.5)
        square(cell, TOPVIA1, top_x, pad_y, 0.21)
        square(cell, METAL5, top_x, pad_y, 0.4)
        square(cell, VIA4, top_x, pad_y, 0.095)
        box(cell, METAL4, top_x - 0.1, pad_y - 0.145, top_x + 0.1, track_y[self.top] + 0.145)
        via34(cell, top_x, track_y[self.top])
        return [bottom_x, top_x], [self.bottom, self.top]


class Block:
    def __init__(self, name, ports, row, tracks, capacitors=(), bars=()):
        self.name = name
        self.ports = ports.split()
        self.row = row              # (gap before, device or tap)
        self.tracks = tracks.split()
        self.capacitors = capacitors
        self.bars = bars            # indices in the row before which a tie bar stands

    def pcells(self):
        items = [entry for _, entry in self.row] + list(self.capacitors)
        return [item.pcell for item in items]

    def draw(self, library):
        cell = gdstk.Cell(self.name)
        track_y = {net: TRACK_TOP - index * TRACK_PITCH for index, net in enumerate(self.tracks)}
        landings = {net: [] for net in self.tracks}

        # devices
        cursor = 0.0
        placed = []
        bar_x = []
        for index, (gap, entry) in enumerate(self.row):
            if index in self.bars:
                bar_x.append(cursor + gap / 2 - RING_WIDTH / 2)
            cursor += gap
            entry.draw(cell, library, cursor)
            placed.append((cursor, entry))
            cursor += entry.span

        # wells and thick oxide over each contiguous group
        for group_layer in (NWELL, THICKGATEOX):
            self.merge_layer(cell, group_layer)

        # exits down to the tracks
        for x, entry in placed:
            for exit_x, via_y, net in entry.exits(x):
                via12(cell, exit_x, via_y)
                box(cell, METAL2, exit_x - 0.1, via_y + 0.145, exit_x + 0.1, track_y[net] - 0.145)
                via23(cell, exit_x, track_y[net])
                landings[net].append(exit_x)

        # substrate ring and bars
        top = max(entry_top(library, entry) for _, entry in placed) + RING_CLEARANCE
        bottom = -0.62 - RING_CLEARANCE
        left = -0.9 - RING_CLEARANCE
        right = cursor + 0.62 + RING_CLEARANCE
        tie_ring(cell, left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
        for x in bar_x:
            tie_bar(cell, x, bottom - 0.25, x + RING_WIDTH, top + 0.25)
        for x in [left - RING_WIDTH / 2, right + RING_WIDTH / 2] + [x + RING_WIDTH / 2 for x in bar_x]:
            via12(cell, x, bottom - RING_WIDTH / 2)
            box(cell, METAL2, x - 0.1, bottom - RING_WIDTH / 2 + 0.145, x + 0.1, track_y["VSS"] - 0.145)
            via23(cell, x, track_y["VSS"])
            landings["VSS"].append(x)

        # capacitors below the tracks
        for capacitor in self.capacitors:
            xs, nets = capacitor.draw(cell, library, track_y)
            for x, net in zip(xs, nets):
                landings[net].append(x)

        # tracks and port labels
        for net, y in track_y.items():
            if not landings[net]:
                raise SystemExit("%s: net %s has a track and no landing" % (self.name, net))
            x0 = min(landings[net]) - 0.2
            x1 = max(max(landings[net]) + 0.2, x0 + 1.2)
            box(cell, METAL3, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
            if net in self.ports:
                box(cell, METAL3_PIN, x0, y - TRACK_WIDTH / 2, x0 + 0.6, y + TRACK_WIDTH / 2)
                cell.add(gdstk.Label(net, (snap(x0 + 0.3), y), layer=METAL3_TEXT[0],
                                     texttype=METAL3_TEXT[1]))
        missing = [port for port in self.ports if port not in track_y]
        if missing:
            raise SystemExit("%s: ports without a track: %s" % (self.name, " ".join(missing)))
        return cell

    def merge_layer(self, cell, layer):
        shapes = []
        for reference in cell.references:
            for polygon in reference.get_polygons(layer=layer[0], datatype=layer[1]):
                shapes.append(polygon)
        if not shapes:
            return
        groups = gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1])
        # close the gaps between neighbours of one group
        grown = gdstk.offset(groups, 0.9, join="miter", layer=layer[0], datatype=layer[1])
        for polygon in gdstk.offset(grown, -0.9, join="miter", layer=layer[0], datatype=layer[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if layer == THICKGATEOX:
                x0 -= 0.5   # gate contacts left of the first device
            box(cell, layer, x0, y0, x1, y1)


def entry_top(library, entry):
    (_, _), (_, y1) = library[entry.cell_name].bounding_box()
    return y1


# Quench

QUENCH = Block(
    "quench", "CATH DETB_H RST_H VBL VDDH VSS",
    [
        (0.0, Device("XMQ", "nmoshv", 6, 0.6, 2, "CATH QON QSTOP")),
        (1.5, Device("XMQD", "nmoshv", 12, 0.6, 2, "QSTOP QSTOP VSS")),
        (1.5, Device("XMNORN1", "nmoshv", 0.6, 0.6, 1, "QON DETB_H VSS")),
        (1.0, Device("XMNORN2", "nmoshv", 1.2, 0.6, 1, "QON RST_H VSS")),
        (2.6, Tap("VDDH", 2.0)),
        (1.0, Device("XMNORP1", "pmoshv", 3, 0.5, 1, "NORMID RST_H VDDH")),
        (1.0, Device("XMNORP2", "pmoshv", 3, 0.5, 1, "QON DETB_H NORMID")),
        (1.0, Device("XMLOAD", "pmoshv", 0.3, 4, 1, "CATH VBL VDDH")),
    ],
    "CATH QSTOP VSS VDDH QON NORMID DETB_H RST_H VBL",
)


# Reset

RESET = Block(
    "reset", "RST RST_H RSTB_H CATH VDDH VDDL VSS",
    [
        # lv PMOS in the VDDL well
        (0.0, Tap("VDDL", 3.0)),
        (1.0, Device("XMI1P", "pmos", 1.2, 0.13, 1, "RSTN1 RST VDDL")),
        (1.0, Device("XMI2P", "pmos", 0.3, 0.6, 1, "RSTN2 RSTN1 VDDL")),
        (1.0, Device("XMI3P", "pmos", 0.3, 0.6, 1, "RSTN3 RSTN2 VDDL")),
        (1.0, Device("XMI4P", "pmos", 0.3, 0.6, 1, "RSTN4 RSTN3 VDDL")),
        (1.0, Device("XMSPA", "pmos", 3, 0.13, 1, "SETMID RSTN1 VDDL")),
        (1.0, Device("XMSPB", "pmos", 3, 0.13, 1, "SETP RSTN4 SETMID")),
        (1.0, Device("XMRPA", "pmos", 3, 0.13, 1, "RESMID RST VDDL")),
        (1.0, Device("XMRPB", "pmos", 3, 0.13, 1, "RESP RSTN3 RESMID")),

        # lv NMOS
        (2.5, Device("XMI1N", "nmos", 0.6, 0.13, 1, "RSTN1 RST VSS")),
        (1.0, Device("XMI2N", "nmos", 0.3, 0.6, 1, "RSTN2 RSTN1 VSS")),
        (1.0, Device("XMI3N", "nmos", 0.3, 0.6, 1, "RSTN3 RSTN2 VSS")),
        (1.0, Device("XMI4N", "nmos", 0.3, 0.6, 1, "RSTN4 RSTN3 VSS")),
        (1.0, Device("XMSNA", "nmos", 0.5, 0.13, 1, "SETP RSTN1 VSS")),
        (1.0, Device("XMSNB", "nmos", 0.5, 0.13, 1, "SETP RSTN4 VSS")),
        (1.0, Device("XMRNA", "nmos", 0.5, 0.13, 1, "RESP RST VSS")),
        (1.0, Device("XMRNB", "nmos", 0.5, 0.13, 1, "RESP RSTN3 VSS")),

        # hv NMOS behind the tie bar
        (5.0, Device("XMSET", "nmoshv", 4, 0.6, 2, "SETB SETP VSS")),
        (1.5, Device("XMRES", "nmoshv", 4, 0.6, 2, "RESB RESP VSS")),
        (1.5, Device("XMLCA", "nmoshv", 2, 0.6, 1, "RESB RSTN1 LCMID")),
        (1.0, Device("XMLCB", "nmoshv", 1, 0.6, 1, "LCMID Q VSS")),
        (1.0, Device("XMQN1", "nmoshv", 0.6, 0.6, 1, "QMID SETB VSS")),
        (1.0, Device("XMQN2", "nmoshv", 0.6, 0.6, 1, "Q QB QMID")),
        (1.0, Device("XMQBN1", "nmoshv", 0.6, 0.6, 1, "QBMID RESB VSS")),
        (1.0, Device("XMQBN2", "nmoshv", 0.6, 0.6, 1, "QB Q QBMID")),
        (1.0, Device("XMOBN", "nmoshv", 1, 0.6, 1, "RSTB_H Q VSS")),
        (1.0, Device("XMON", "nmoshv", 3, 0.6, 1, "RST_H RSTB_H VSS")),
        (1.0, Device("XMD1N", "nmoshv", 0.5, 0.6, 1, "PD1 RST_H VSS")),
        (1.0, Device("XMD2N", "nmoshv", 1.5, 0.6, 1, "PD2 PD1 VSS")),
        (1.0, Device("XMD3N", "nmoshv", 5, 0.6, 2, "PGATE PD2 VSS")),
        (1.5, Device("XMH1N", "nmoshv", 0.3, 1, 1, "HD1 PD2 VSS")),
        (1.0, Device("XMH2N", "nmoshv", 0.3, 1, 1, "HD2 HD1 VSS")),
        (1.0, Device("XMH3N", "nmoshv", 0.6, 0.6, 1, "PHOLD HD2 VSS")),

        # hv PMOS in the VDDH well
        (2.6, Tap("VDDH", 3.0)),
        (1.0, Device("XMPS", "pmoshv", 0.3, 1.5, 1, "SETB VSS VDDH")),
        (1.0, Device("XMPR", "pmoshv", 0.3, 1.5, 1, "RESB VSS VDDH")),
        (1.0, Device("XMQP1", "pmoshv", 1, 0.5, 1, "Q SETB VDDH")),
        (1.0, Device("XMQP2", "pmoshv", 0.6, 0.5, 1, "Q QB VDDH")),
        (1.0, Device("XMQBP1", "pmoshv", 1, 0.5, 1, "QB RESB VDDH")),
        (1.0, Device("XMQBP2", "pmoshv", 0.6, 0.5, 1, "QB Q VDDH")),
        (1.0, Device("XMOBP", "pmoshv", 2, 0.5, 1, "RSTB_H Q VDDH")),
        (1.0, Device("XMOP", "pmoshv", 6, 0.5, 1, "RST_H RSTB_H VDDH")),
        (1.0, Device("XMD1P", "pmoshv", 1, 0.5, 1, "PD1 RST_H VDDH")),
        (1.0, Device("XMD2P", "pmoshv", 3, 0.5, 1, "PD2 PD1 VDDH")),
        (1.0, Device("XMD3P", "pmoshv", 10, 0.5, 2, "PGATE PD2 VDDH")),
        (1.0, Device("XMH1P", "pmoshv", 0.3, 1, 1, "HD1 PD2 VDDH")),
        (1.0, Device("XMH2P", "pmoshv", 0.3, 1, 1, "HD2 HD1 VDDH")),
        (1.0, Device("XMH3P", "pmoshv", 0.3, 1.5, 1, "PHOLD HD2 VDDH")),
        (1.0, Tap("VDDH", 3.0)),
        (1.0, Device("XMRST", "pmoshv", 40, 0.5, 8, "CATH PGATE VDDH")),
        (1.0, Device("XMHOLD", "pmoshv", 3, 0.5, 1, "CATH PHOLD VDDH")),
    ],
    "CATH VSS VDDL VDDH RST RSTN1 RSTN2 RSTN3 RSTN4 SETMID RESMID SETP RESP "
    "SETB RESB LCMID Q QB QMID QBMID RSTB_H RST_H PD1 PD2 PGATE HD1 HD2 PHOLD",
    capacitors=[Capacitor("XCH1", 2.6, "HD1", "VSS", 60.0, -26.0),
                Capacitor("XCH2", 2.6, "HD2", "VSS", 66.0, -26.0)],
    bars=[17],
)

BLOCKS = {"quench": QUENCH, "reset": RESET}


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
