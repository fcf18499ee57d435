import pathlib

import numpy as np
import pytest

from tinquell import waves

CASES = pathlib.Path(__file__).parent / "cases"


def write(path, names, columns):
    rows = [" " + " ".join(names)]
    rows += [" ".join(f"{x:.10e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_read_names_and_values(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write(tmp_path / "w.txt", ["time", "a", "b"], [time, 2 * time, -time])
    data = waves.read(tmp_path / "w.txt", required=("a", "b"))
    assert set(data) == {"time", "a", "b"}
    assert data["a"][-1] == pytest.approx(2e-9)
    assert data["b"][5] == pytest.approx(-0.5e-9)


@pytest.mark.parametrize("name", ["empty.txt", "garbled_short_row.txt", "garbled_not_number.txt",
                                  "garbled_no_time.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(waves.WaveformError):
        waves.read(CASES / name)


def test_garbled_row_is_named_by_its_line():
    with pytest.raises(waves.WaveformError, match=r"garbled_short_row.txt:2: 3 columns where the header has 4"):
        waves.read(CASES / "garbled_short_row.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveformError, match="no such"):
        waves.read(tmp_path / "absent.txt")


def test_missing_vector_fails():
    with pytest.raises(waves.WaveformError, match="fired"):
        waves.read(CASES / "missing_fired.txt", required=("trig", "fired"))


def test_time_backwards_fails(tmp_path):
    write(tmp_path / "w.txt", ["time", "a"], [[0, 2e-9, 1e-9], [0, 1, 2]])
    with pytest.raises(waves.WaveformError, match="backwards"):
        waves.read(tmp_path / "w.txt")


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert waves.crossings(time, values, 0.25, "rise") == pytest.approx([1.25])
    assert len(waves.crossings(time, values, 0.25, "fall")) == 0


def test_bad_edge_name():
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def ramp_edge(time, start, rise, high, falling=False):
    edge = np.clip((time - start) / rise, 0, 1) * high
    return high - edge if falling else edge


def test_delay_known_value():
    # a rising edge at 1.0 ns and a falling one at 3.5 ns, both 100 ps long
    time = np.linspace(0, 10e-9, 2001)
    start = ramp_edge(time, 0.95e-9, 0.1e-9, 1.2)
    stop = ramp_edge(time, 3.45e-9, 0.1e-9, 3.3, falling=True)
    value = waves.delay(time, start, 0.6, "rise", stop, 1.65, "fall")
    assert value == pytest.approx(2.5e-9, abs=5e-12)


def test_delay_swapped_edges():
    # the stop edge comes first: the delay must not read it, and a wrong edge sense finds nothing
    time = np.linspace(0, 10e-9, 2001)
    start = ramp_edge(time, 4e-9, 0.1e-9, 1.2)
    stop = ramp_edge(time, 1e-9, 0.1e-9, 1.2)
    assert waves.delay(time, start, 0.6, "rise", stop, 0.6, "rise") is None
    assert waves.delay(time, stop, 0.6, "rise", start, 0.6, "fall") is None
    assert waves.delay(time, stop, 0.6, "rise", start, 0.6, "rise") == pytest.approx(3e-9, abs=5e-12)


def test_node_names_are_shortened(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write(tmp_path / "w.txt", ["time", "v(trig)", "v(xrig.xchan.xcontrol.armed)"], [time, time, time])
    assert set(waves.read(tmp_path / "w.txt")) == {"time", "trig", "armed"}


def test_repeated_short_names_fail(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write(tmp_path / "w.txt", ["time", "v(a.out)", "v(b.out)"], [time, time, time])
    with pytest.raises(waves.WaveformError, match="repeats"):
        waves.read(tmp_path / "w.txt")


@pytest.mark.parametrize("name, message", [("header_only.txt", "fewer than two"), ("one_sample.txt", "fewer than two"),
                                           ("nan_value.txt", "not finite"), ("inf_value.txt", "not finite")])
def test_short_and_non_finite_files_fail(name, message):
    with pytest.raises(waves.WaveformError, match=message):
        waves.read(CASES / name)


def test_two_samples_are_enough(tmp_path):
    write(tmp_path / "w.txt", ["time", "a"], [[0, 1e-9], [0.5, 0.7]])
    assert list(waves.read(tmp_path / "w.txt")["a"]) == [0.5, 0.7]


def test_repeated_time_is_allowed(tmp_path):
    # ngspice writes a breakpoint twice
    write(tmp_path / "w.txt", ["time", "a"], [[0, 1e-9, 1e-9, 2e-9], [0, 0, 1, 1]])
    assert len(waves.read(tmp_path / "w.txt")["time"]) == 4


def test_missing_vectors_are_all_named():
    with pytest.raises(waves.WaveformError, match="fired, en"):
        waves.read(CASES / "missing_fired.txt", required=("trig", "fired", "pulse", "en"))


def test_full_names_keep_the_path(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write(tmp_path / "w.txt", ["time", "v(XRIG.xchan.Det)", "i(vh)"], [time, time, time])
    assert set(waves.read(tmp_path / "w.txt", full_names=True)) == {"time", "xrig.xchan.det", "i(vh)"}
    assert set(waves.read(tmp_path / "w.txt")) == {"time", "Det", "i(vh)"}


# stop time

@pytest.mark.parametrize("stop, passes", [(2e-9, True), (2e-9 * (1 + 0.5e-6), True), (2e-9 * (1 + 1.5e-6), False),
                                          (2.01e-9, False),
                                          (2.2e-9, False), (1e-9, True)])
def test_file_ending_before_the_stop_time_fails(tmp_path, stop, passes):
    write(tmp_path / "w.txt", ["time", "a"], [[0, 1e-9, 2e-9], [0, 1, 1]])
    if passes:
        waves.read(tmp_path / "w.txt", stop=stop)
    else:
        with pytest.raises(waves.WaveformError, match="ends at 2.000 ns"):
            waves.read(tmp_path / "w.txt", stop=stop)


@pytest.mark.parametrize("deck, stop", [("deck_tran_card.spice", 1.13e-6), ("deck_tran_control.spice", 535e-9)])
def test_stop_time_of_a_deck(deck, stop):
    assert waves.stop_time(CASES / deck) == pytest.approx(stop, rel=1e-9, abs=0)


@pytest.mark.parametrize("deck, message", [("deck_tran_parameter.spice", "not a number"),
                                           ("deck_no_tran.spice", "no transient"),
                                           ("absent.spice", "no such deck")])
def test_stop_time_unreadable_fails(deck, message):
    with pytest.raises(waves.WaveformError, match=message):
        waves.stop_time(CASES / deck)


def test_stop_time_of_the_project_benches():
    benches = pathlib.Path(__file__).parent.parent / "benches"
    assert waves.stop_time(benches / "count.spice") == pytest.approx(1130e-9)
    assert waves.stop_time(benches / "link.spice") == pytest.approx(840e-9)
    assert waves.stop_time(benches / "yield.spice") == pytest.approx(200e-9)


@pytest.mark.parametrize("text, value", [("1130n", 1.13e-6), ("100p", 1e-10), ("2.5u", 2.5e-6), ("3m", 3e-3),
                                         ("5meg", 5e6), ("4k", 4e3), ("2g", 2e9), ("3t", 3e12), ("1mil", 25.4e-6), ("2e-9", 2e-9), ("535ns", 535e-9),
                                         (".5f", 0.5e-15), ("7", 7.0), ("1E3", 1e3)])
def test_spice_numbers(text, value):
    assert waves.number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "n5", "{t_stop}", "1..2n"])
def test_spice_number_garbled(text):
    with pytest.raises(waves.WaveformError):
        waves.number(text)


# edges

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.0, 2.0, 2.0, 1.0, 0.0])
    assert waves.crossings(time, values, 0.5, "rise") == pytest.approx([1.25])
    assert waves.crossings(time, values, 1.5, "fall") == pytest.approx([3.5])
    assert waves.crossings(time, values, 0.5, "fall") == pytest.approx([4.5])
    assert len(waves.crossings(time, values, 2.5, "rise")) == 0


def test_crossings_of_a_train_in_order():
    time = np.linspace(0, 10, 1001)
    values = (np.sin(2 * np.pi * time / 4) > 0).astype(float)
    rises = waves.crossings(time, values, 0.5, "rise")
    falls = waves.crossings(time, values, 0.5, "fall")
    assert rises == pytest.approx([0.005, 4.005, 8.005], abs=1e-9)
    assert falls == pytest.approx([2.005, 6.005], abs=1e-9)


def test_sample_on_the_level_is_not_above_it():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.5, 1.0])
    assert waves.crossings(time, values, 0.5, "rise") == pytest.approx([1.0])


def test_value_at_interpolates():
    assert waves.value_at([0.0, 2.0, 4.0], [1.0, 3.0, -1.0], 3.0) == pytest.approx(1.0)
    assert waves.value_at([0.0, 2.0, 4.0], [1.0, 3.0, -1.0], 0.5) == pytest.approx(1.5)


def test_delay_after_a_given_time():
    # two start edges at 2 and 6 ns, stop edges at 3 and 8.5 ns
    time = np.linspace(0, 10e-9, 2001)
    start = ramp_edge(time, 1.95e-9, 0.1e-9, 1.2) - ramp_edge(time, 3.95e-9, 0.1e-9, 1.2) \
        + ramp_edge(time, 5.95e-9, 0.1e-9, 1.2)
    stop = ramp_edge(time, 2.95e-9, 0.1e-9, 1.2) - ramp_edge(time, 4.95e-9, 0.1e-9, 1.2) \
        + ramp_edge(time, 8.45e-9, 0.1e-9, 1.2)
    assert waves.delay(time, start, 0.6, "rise", stop, 0.6, "rise") == pytest.approx(1e-9, abs=5e-12)
    assert waves.delay(time, start, 0.6, "rise", stop, 0.6, "rise", after=4e-9) == pytest.approx(2.5e-9, abs=5e-12)
    assert waves.delay(time, start, 0.6, "rise", stop, 0.6, "rise", after=7e-9) is None
    assert waves.delay(time, start, 0.6, "fall", stop, 0.6, "fall") == pytest.approx(1e-9, abs=5e-12)


def test_delay_levels_on_slow_edges():
    # 4 ns edges, wider than the delay: the levels, not the edge starts, set it
    time = np.linspace(0, 20e-9, 4001)
    start = ramp_edge(time, 2e-9, 4e-9, 1.2)
    stop = ramp_edge(time, 3e-9, 4e-9, 3.3, falling=True)
    assert waves.delay(time, start, 0.6, "rise", stop, 1.65, "fall") == pytest.approx(1e-9, abs=5e-12)
    assert waves.delay(time, start, 0.3, "rise", stop, 1.65, "fall") == pytest.approx(2e-9, abs=5e-12)


def test_crossings_default_to_rising_edges():
    assert waves.crossings([0.0, 1.0, 2.0, 3.0], [1.0, 0.0, 0.0, 1.0], 0.5) == pytest.approx([2.5])


def test_plateau_on_the_level_crosses_where_it_leaves():
    assert waves.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 0.5, 1.0], 0.5, "rise") == pytest.approx([2.0])


def test_edges_at_the_bounds_are_taken():
    # start and stop cross together at 1.5, and 'after' falls exactly on that edge
    time = np.array([0.0, 1.0, 2.0, 3.0])
    edge = np.array([0.0, 0.0, 1.0, 1.0])
    assert waves.delay(time, edge, 0.5, "rise", edge, 0.5, "rise") == 0.0
    assert waves.delay(time, edge, 0.5, "rise", edge, 0.5, "rise", after=1.5) == 0.0
