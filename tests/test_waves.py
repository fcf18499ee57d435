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
