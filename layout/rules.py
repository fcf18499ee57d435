"""Two of the kit's rules measured by our own code: LU.b and the wide-line spacing."""

import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_REACH = 20.0

# metal, wider than, run above, space
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]


def layer_numbers(path=LAYER_FILE):
    """Drawing layers by name, from the kit's layer properties."""
    text = Path(path).read_text()
    numbers = {}
    for name, layer, datatype in re.findall(
            r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)", text):
        numbers[name] = (int(layer), int(datatype))
    needed = ["Activ", "pSD", "NWell", "GatPoly"] + sorted({rule[0] for rule in WIDE_SPACING})
    missing = [name for name in needed if name not in numbers]
    if missing:
        raise ValueError("layer properties %s lack %s" % (path, ", ".join(missing)))
    return numbers


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s: expected one top cell, found %d" % (path, len(tops)))
    return layout, tops[0]


def region(layout, cell, number):
    index = layout.find_layer(number[0], number[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def substrate(layout, cell, layers):
    """N+ Activ outside every well, and the substrate ties."""
    activ = region(layout, cell, layers["Activ"])
    psd = region(layout, cell, layers["pSD"])
    nwell = region(layout, cell, layers["NWell"])
    gates = region(layout, cell, layers["GatPoly"])
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell) - gates
    return nplus, ties


def lu_b(layout, cell, layers):
    """Parts of N+ Activ outside every well that lie further than 20 um from a substrate tie."""
    nplus, ties = substrate(layout, cell, layers)
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus
    # grow the ties by a disc inside the 20 um circle, so that the reach is a true distance
    reach = TIE_REACH / layout.dbu
    disc = db.Polygon([db.Point(int(reach * math.cos(2 * math.pi * step / 64)),
                                int(reach * math.sin(2 * math.pi * step / 64))) for step in range(64)])
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(db.Region(polygon).minkowski_sum(disc))
    return nplus - covered.merged()


def wide_spacing(layout, cell, layers, metal, width, run, space):
    """Edge pairs closer than space beside a part wider than width, over a run above run."""
    shapes = region(layout, cell, layers[metal])
    if shapes.is_empty():
        return db.EdgePairs()
    dbu = layout.dbu
    half = int(round(width / dbu / 2)) + 1
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return db.EdgePairs()
    close = shapes.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                               int(round(run / dbu)) + 1, None)
    flagged = db.EdgePairs()
    for pair in close.each():
        for edge in (pair.first, pair.second):
            if not db.Edges([edge]).interacting(wide).is_empty():
                flagged.insert(pair)
                break
    return flagged


def check(path, layers=None):
    """Every violation in one GDS as (rule, where) strings."""
    layers = layers or layer_numbers()
    layout, cell = load(path)
    found = []

    # A block with nothing on a layer that a rule reads has not been checked by it.
    nplus, ties = substrate(layout, cell, layers)
    if nplus.is_empty():
        found.append(("empty", "no N+ area outside a well"))
    if ties.is_empty():
        found.append(("empty", "no substrate tie"))
    metals = sorted({rule[0] for rule in WIDE_SPACING})
    if all(region(layout, cell, layers[metal]).is_empty() for metal in metals):
        found.append(("empty", "no shape on %s" % ", ".join(metals)))

    for polygon in lu_b(layout, cell, layers).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append(("LU.b", "N+ at %s beyond %g um of a tie" % (box, TIE_REACH)))
    for metal, width, run, space in WIDE_SPACING:
        pairs = wide_spacing(layout, cell, layers, metal, width, run, space)
        for pair in pairs.each():
            box = pair.bbox().to_dtype(layout.dbu)
            found.append(("%s wide %g" % (metal, width),
                          "space under %g um at %s" % (space, box)))
    return found


def main(paths):
    if not paths:
        print("rules: no GDS given", file=sys.stderr)
        return 2
    layers = layer_numbers()
    failed = False
    for path in paths:
        if not Path(path).is_file():
            print("rules: %s is missing" % path, file=sys.stderr)
            failed = True
            continue
        found = check(path, layers)
        for rule, where in found:
            print("%s: %s: %s" % (path, rule, where))
        print("%s: %d violations of LU.b and the wide-line spacing" % (path, len(found)))
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
