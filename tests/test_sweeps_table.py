import importlib.util
import pathlib

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "sweeps" / "table.py"

spec = importlib.util.spec_from_file_location("crossing_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def test_values_by_corner(tmp_path):
    out = tmp_path / "crossings.md"
    status = table.main([str(out), str(CASES / "crossing_spec"), "--corners", "ss_cold_high,ff_hot_high"])
    text = out.read_text()
    assert status == 0
    assert "| holdoff_code15 | 128.64 ns | 131.6 ns |" in text
    assert "| hold-off at code 1 | at least 1200, at most 2000 | met on the schematic |" in text
    assert "signoff marks the runs' netlists as schematic." in text


def test_corner_with_no_figure_fails_and_is_written(tmp_path):
    out = tmp_path / "crossings.md"
    status = table.main([str(out), str(CASES / "crossing_spec"), "--corners", "ff_hot_high,sf_hv"])
    text = out.read_text()
    assert status == 1
    assert "No figure came back from: sf_hv." in text
    assert "| holdoff_code1 | 1927.4 ns | no figure |" in text


def test_missing_values_file_fails(tmp_path):
    assert table.main([str(tmp_path / "out.md"), str(tmp_path), "--corners", "tt"]) == 1
