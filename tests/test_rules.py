import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

LAYERS = rules.layer_numbers()


def write(tmp_path, name, shapes):
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        number = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number[0], datatype=number[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / ("%s.gds" % name)
    library.write_gds(str(path))
    return path


def tie(x, y):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def found(path, rule):
    return [item for item in rules.check(path, LAYERS) if item[0] == rule]


# LU.b

def test_lu_b_far_end_fails(tmp_path):
    # a 30 um N+ strip whose far end is 24 um from the tie
    path = write(tmp_path, "far", tie(0, 0) + [("Activ", (3, 0, 25, 0.5))])
    assert len(found(path, "LU.b")) == 1


def test_lu_b_near_passes(tmp_path):
    path = write(tmp_path, "near", tie(0, 0) + [("Activ", (3, 0, 19, 0.5))])
    assert found(path, "LU.b") == []


def test_lu_b_distance_is_round(tmp_path):
    # 15 um across and 15 um up is 21.2 um away, though each step is under 20 um
    path = write(tmp_path, "corner", tie(0, 0) + [("Activ", (16, 16, 16.5, 16.5))])
    assert len(found(path, "LU.b")) == 1


def test_lu_b_ignores_wells_and_counts_no_pmos_as_tie(tmp_path):
    # N+ in a well needs no tie, and P+ inside a well is no substrate tie
    shapes = [("NWell", (-1, -1, 40, 3)), ("Activ", (30, 0, 31, 1)),
              ("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1)),
              ("Activ", (3, 10, 4, 11))]
    path = write(tmp_path, "wells", shapes)
    assert len(found(path, "LU.b")) == 1


def test_lu_b_with_no_tie_fails(tmp_path):
    path = write(tmp_path, "untied", [("Activ", (0, 0, 1, 1))])
    assert len(found(path, "LU.b")) == 1


# wide-line spacing

def pair(layer, width, gap, run, narrow=0.2):
    # a wide line, and a narrow one beside it over the given run
    return [(layer, (0, 0, max(20, run + 5), width)), (layer, (0, width + gap, run, width + gap + narrow))]


@pytest.mark.parametrize("layer,width,gap,rule", [
    ("Metal1", 0.4, 0.2, "Metal1 wide 0.3"),
    ("Metal2", 0.5, 0.22, "Metal2 wide 0.39"),
    ("Metal5", 0.5, 0.22, "Metal5 wide 0.39"),
])
def test_wide_space_fails(tmp_path, layer, width, gap, rule):
    path = write(tmp_path, "wide", pair(layer, width, gap, 2.0))
    assert len(found(path, rule)) == 1


@pytest.mark.parametrize("layer,width,gap,rule", [
    ("Metal1", 0.4, 0.23, "Metal1 wide 0.3"),
    ("Metal3", 0.5, 0.25, "Metal3 wide 0.39"),
])
def test_wide_space_passes(tmp_path, layer, width, gap, rule):
    path = write(tmp_path, "wide", pair(layer, width, gap, 2.0))
    assert found(path, rule) == []


def test_narrow_lines_keep_the_plain_space(tmp_path):
    # both lines 0.3 um, so 0.2 um is legal on Metal1
    path = write(tmp_path, "narrow", pair("Metal1", 0.3, 0.2, 2.0, narrow=0.3))
    assert found(path, "Metal1 wide 0.3") == []


def test_short_run_keeps_the_plain_space(tmp_path):
    path = write(tmp_path, "short", pair("Metal2", 0.5, 0.22, 0.8))
    assert found(path, "Metal2 wide 0.39") == []


def test_ten_micron_rule(tmp_path):
    failing = write(tmp_path, "ten", pair("Metal4", 11.0, 0.5, 12.0))
    passing = write(tmp_path, "ten_ok", pair("Metal4", 11.0, 0.65, 12.0))
    assert len(found(failing, "Metal4 wide 10")) == 1
    assert found(passing, "Metal4 wide 10") == []
    assert found(passing, "Metal4 wide 0.39") == []


def test_top_metal2(tmp_path):
    failing = write(tmp_path, "top", pair("TopMetal2", 6.0, 4.0, 60.0, narrow=2.0))
    passing = write(tmp_path, "top_ok", pair("TopMetal2", 6.0, 5.2, 60.0, narrow=2.0))
    short = write(tmp_path, "top_short", pair("TopMetal2", 6.0, 4.0, 40.0, narrow=2.0))
    assert len(found(failing, "TopMetal2 wide 5")) == 1
    assert found(passing, "TopMetal2 wide 5") == []
    assert found(short, "TopMetal2 wide 5") == []


# inputs

def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) != 0


def test_no_gds_given_fails():
    assert rules.main([]) != 0


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        rules.check(path, LAYERS)


def test_layer_file_without_metal_fails(tmp_path):
    path = tmp_path / "layers.lyp"
    path.write_text("<name>Activ.drawing</name>\n<source>1/0</source>\n")
    with pytest.raises(ValueError):
        rules.layer_numbers(path)


def test_violations_fail_the_command(tmp_path):
    path = write(tmp_path, "untied", [("Activ", (0, 0, 1, 1)), ("Metal1", (0, 0, 1, 1))])
    assert rules.main([str(path)]) == 1
    clean = write(tmp_path, "clean", tie(0, 0) + [("Activ", (3, 0, 5, 0.5)), ("Metal1", (3, 0, 5, 0.5))])
    assert rules.main([str(clean)]) == 0


# a block that gives a rule nothing to read

def test_empty_gds_fails(tmp_path):
    path = write(tmp_path, "empty", [])
    kinds = [where for rule, where in rules.check(path, LAYERS) if rule == "empty"]
    assert len(kinds) == 3
    assert rules.main([str(path)]) == 1


@pytest.mark.parametrize("left_out,message", [
    ("nplus", "no N+ area outside a well"),
    ("tie", "no substrate tie"),
    ("metal", "no shape on"),
])
def test_block_without_a_layer_fails(tmp_path, left_out, message):
    shapes = {"nplus": [("Activ", (3, 0, 5, 0.5))], "tie": tie(0, 0),
              "metal": [("Metal2", (3, 0, 5, 0.5))]}
    kept = [shape for name, group in shapes.items() if name != left_out for shape in group]
    path = write(tmp_path, "partial", kept)
    empty = [where for rule, where in rules.check(path, LAYERS) if rule == "empty"]
    assert len(empty) == 1 and empty[0].startswith(message)
    assert rules.main([str(path)]) == 1


def test_n_plus_inside_a_well_is_no_n_plus_area(tmp_path):
    shapes = tie(0, 0) + [("NWell", (2, -1, 8, 2)), ("Activ", (3, 0, 5, 0.5)),
                          ("Metal1", (3, 0, 5, 0.5))]
    path = write(tmp_path, "well_only", shapes)
    assert [where for rule, where in rules.check(path, LAYERS) if rule == "empty"] == \
        ["no N+ area outside a well"]
