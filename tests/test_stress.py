import pathlib

import numpy as np
import pytest

from tinquell import stress

CASES = pathlib.Path(__file__).parent / "cases"


def run(capsys, monkeypatch, deck, waves=None, extra=()):
    monkeypatch.setenv("ROOT", str(CASES))
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    argv = ["--deck", deck, "--cells", ""] + list(extra)
    if waves:
        argv += ["--file", waves]
    status = stress.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, captured


# hierarchy and names

def test_devices_and_node_names():
    devices = stress.deck_devices(CASES / "stress_deck.spice", CASES)
    found = {device.path: device.nodes for device in devices}
    assert found == {
        "xtop.xmup": {"d": "hi", "g": "mid", "s": "xtop.inner", "b": "0"},
        "xtop.xlow.xmlow": {"d": "xtop.inner", "g": "mid", "s": "0", "b": "0"},
        "xlone": {"d": "hi", "g": "hi", "s": "0", "b": "0"},
    }


def test_nodes_lists_what_the_deck_must_write(capsys, monkeypatch):
    status, _, captured = run(capsys, monkeypatch, "stress_deck.spice", extra=["--nodes"])
    assert status == 0
    assert captured.out.split() == ["v(hi)", "v(mid)", "v(xtop.inner)"]


def test_cells_from_the_library_pattern():
    devices = stress.deck_devices(CASES / "stress_library.spice", CASES, "library_{cell}.spice")
    assert [(device.path, device.nodes) for device in devices] == [
        ("x1.xmlow", {"d": "a", "g": "b", "s": "0", "b": "0"})]
    with pytest.raises(stress.StressError, match="half"):
        stress.deck_devices(CASES / "stress_library.spice", CASES, None)


# levels on hand-made waves

def test_plateau_of_two_ns_is_sustained():
    time = np.array([0, 1, 1.1, 3.1, 3.2, 10]) * 1e-9
    values = np.array([0, 0, 3.7, 3.7, 0, 0])
    assert stress.sustained(time, values) == pytest.approx(3.7, abs=1e-4)


def test_spike_of_half_a_ns_is_not_sustained():
    time = np.array([0, 5, 5, 5.5, 5.5, 10]) * 1e-9
    values = np.array([1, 1, 5, 5, 1, 1])
    assert stress.sustained(time, values) == pytest.approx(1.0, abs=1e-4)


def test_sustained_level_on_a_ramp_interpolates():
    # 0 to 4 V and back over 8 ns: 1 ns above 3.5 V
    time = np.array([0, 4, 8]) * 1e-9
    values = np.array([0.0, 4.0, 0.0])
    assert stress.sustained(time, values) == pytest.approx(3.5, abs=1e-3)


def test_time_above_the_rated_level():
    time = np.array([0, 1, 2, 3]) * 1e-9
    values = np.array([0.0, 4.6, 4.6, 0.0])
    # 3.6 V is crossed 0.217 ns before and after the flat top
    assert stress.time_above(time, values, 1) == pytest.approx((1 + 2 * 1.0 / 4.6) * 1e-9, rel=1e-6)
    assert stress.time_above(time, np.minimum(values, 3.5), 1) == 0.0


# worst device, in both orders

def make_device(path, drain, gate):
    return stress.Device(path=path, model="sg13_hv_nmos", nodes={"d": drain, "g": gate, "s": "0", "b": "0"})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_both_orders(order):
    time = np.array([0, 1, 3, 4, 6, 6.2, 6.4, 10]) * 1e-9
    data = {
        "time": time,
        "a": np.array([0.5, 3.0, 3.0, 0.5, 0.5, 0.5, 0.5, 0.5]),
        "b": np.array([0.5, 3.3, 3.3, 0.5, 0.5, 0.5, 0.5, 0.5]),
        "c": np.array([0.2, 0.2, 0.2, 0.2, 0.2, 4.0, 0.2, 0.2]),
        "e": np.array([0.2, 0.2, 0.2, 0.2, 0.2, 4.2, 0.2, 0.2]),
    }
    devices = [make_device("xone", "a", "c"), make_device("xtwo", "b", "e")][::order]
    level, peak = stress.worst(devices, data)
    assert (level.volts, level.device) == (pytest.approx(3.3, abs=1e-4), "xtwo")
    assert level.pair == ("d", "s")
    assert (peak.volts, peak.device) == (pytest.approx(4.2), "xtwo")
    assert peak.pair == ("g", "s")


# whole runs on the test decks

def test_known_answers(capsys, monkeypatch):
    status, figures, captured = run(capsys, monkeypatch, "stress_deck.spice", "stress_plateau.txt")
    assert status == 0
    assert figures["stress_v"] == pytest.approx(3.7, abs=1e-3)
    assert figures["overshoot_v"] == pytest.approx(4.4, abs=1e-3)
    # above 3.6 V from 4.7045 ns to 5.0455 ns
    assert figures["overshoot_ns"] == pytest.approx(0.3409, abs=1e-3)
    assert "sustained 3.7000 V on " in captured.out
    listed = [line for line in captured.out.splitlines() if line.startswith("above 3.3 V: ")]
    assert "above 3.3 V: xtop.xlow.xmlow g-s sustained 0.000 V, peak 4.400 V, 0.341 ns above 3.6 V" in listed
    assert "above 3.3 V: xlone d-s sustained 3.700 V, peak 3.700 V, 2.005 ns above 3.6 V" in listed
    assert not any("xtop.xmup d-s" in line for line in listed)


def test_short_spike_is_a_peak_only(capsys, monkeypatch):
    status, figures, _ = run(capsys, monkeypatch, "stress_deck.spice", "stress_spike.txt")
    assert status == 0
    assert figures["stress_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["overshoot_v"] == pytest.approx(4.4, abs=1e-3)
    assert figures["overshoot_ns"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("deck, waves", [("stress_deck.spice", "stress_negative.txt"),
                                         ("stress_swapped.spice", "stress_plateau.txt"),
                                         ("stress_swapped.spice", "stress_negative.txt")])
def test_swapped_terminals_and_sign(capsys, monkeypatch, deck, waves):
    status, figures, _ = run(capsys, monkeypatch, deck, waves)
    assert status == 0
    assert figures["stress_v"] == pytest.approx(3.7, abs=1e-3)
    assert figures["overshoot_v"] == pytest.approx(4.4, abs=1e-3)
    assert figures["overshoot_ns"] == pytest.approx(0.3409, abs=1e-3)


# inputs that must fail

@pytest.mark.parametrize("deck, waves, message", [
    ("stress_deck.spice", "stress_missing_inner.txt", "xtop.inner"),
    ("stress_deck.spice", "garbled_short_row.txt", "columns"),
    ("stress_deck.spice", "garbled_not_number.txt", "not a number"),
    ("stress_deck.spice", "empty.txt", "samples"),
    ("stress_deck.spice", "absent.txt", "no such"),
    ("stress_lv_only.spice", "stress_plateau.txt", "no hv device"),
    ("stress_undefined.spice", "stress_plateau.txt", "nosuchcell"),
    ("absent.spice", "stress_plateau.txt", "no such deck"),
])
def test_bad_inputs_fail(capsys, monkeypatch, deck, waves, message):
    status, figures, captured = run(capsys, monkeypatch, deck, waves)
    assert status == 1
    assert figures == {}
    assert message in captured.err


# level above the rail

@pytest.mark.parametrize("waves, expected", [("stress_rail.txt", 100.0), ("stress_rail_step.txt", 50.0)])
def test_level_above_the_rail(capsys, monkeypatch, waves, expected):
    status, figures, captured = run(capsys, monkeypatch, "stress_deck.spice", waves, extra=["--rail", "top"])
    assert status == 0
    assert figures["stress_rail_mv"] == pytest.approx(expected, abs=0.1)
    assert figures["stress_v"] == pytest.approx(3.7, abs=1e-3)
    assert f"above top by {expected:.2f} mV on xtop.xmup between d and " in captured.out


def test_level_under_the_rail_is_negative():
    time = np.array([0, 2, 4]) * 1e-9
    data = {"time": time, "a": np.array([3.0, 3.0, 3.0]), "top": np.array([3.3, 3.3, 3.3])}
    level = stress.above_rail([make_device("xone", "a", "a")], data, "top")
    assert level.volts == pytest.approx(-0.3, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_above_the_rail_in_both_orders(order):
    time = np.array([0, 1, 3, 4, 10]) * 1e-9
    data = {
        "time": time,
        "a": np.array([3.3, 3.32, 3.32, 3.3, 3.3]),
        "b": np.array([3.3, 3.38, 3.38, 3.3, 3.3]),
        "top": np.full(5, 3.3),
    }
    devices = [make_device("xone", "a", "0"), make_device("xtwo", "b", "0")][::order]
    level = stress.above_rail(devices, data, "top")
    assert (level.volts, level.device) == (pytest.approx(0.08, abs=1e-4), "xtwo")


def test_missing_rail_fails(capsys, monkeypatch):
    status, figures, captured = run(capsys, monkeypatch, "stress_deck.spice", "stress_plateau.txt",
                                    extra=["--rail", "top"])
    assert status == 1
    assert figures == {}
    assert "rail top" in captured.err


# a span of the run

def test_span_leaves_out_the_plateau(capsys, monkeypatch):
    # the 3.7 V plateau lies from 1.1 to 3.1 ns, the 4.4 V spike from 4.75 to 5 ns
    status, figures, _ = run(capsys, monkeypatch, "stress_deck.spice", "stress_plateau.txt",
                             extra=["--start", "4e-9", "--stop", "10e-9"])
    assert status == 0
    assert figures["stress_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["overshoot_v"] == pytest.approx(4.4, abs=1e-3)


def test_span_keeps_the_plateau(capsys, monkeypatch):
    status, figures, _ = run(capsys, monkeypatch, "stress_deck.spice", "stress_plateau.txt",
                             extra=["--start", "0", "--stop", "4e-9"])
    assert status == 0
    assert figures["stress_v"] == pytest.approx(3.7, abs=1e-3)
    assert figures["overshoot_v"] == pytest.approx(3.7, abs=1e-3)


@pytest.mark.parametrize("span, message", [(["--stop", "12e-9"], "before 12.000 ns"),
                                           (["--start", "6e-9", "--stop", "6.1e-9"], "fewer than two")])
def test_span_outside_the_run_fails(capsys, monkeypatch, span, message):
    status, figures, captured = run(capsys, monkeypatch, "stress_deck.spice", "stress_plateau.txt",
                                    extra=span)
    assert status == 1
    assert figures == {}
    assert message in captured.err
