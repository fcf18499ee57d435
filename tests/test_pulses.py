import numpy as np
import pytest

from tinquell import pulses

VDD = 1.2
TIME = np.arange(0, 120e-9, 0.05e-9)


def train(starts, width, high):
    values = np.zeros_like(TIME)
    for start in starts:
        values[(TIME >= start) & (TIME < start + width)] = high
    return values


def run(triggers, firings, outputs, enable=None):
    if enable is None:
        enable = np.full_like(TIME, VDD)
    return pulses.tally(TIME, train(triggers, 0.3e-9, VDD), train(firings, 1.5e-9, 1.0),
                        train(outputs, 4e-9, VDD), VDD, enable)


def test_one_pulse_per_avalanche():
    result = run([10e-9, 40e-9, 70e-9], [10.1e-9, 40.1e-9, 70.1e-9], [11e-9, 41e-9, 71.5e-9])
    assert (result.firings, result.pulses, result.miscounts) == (3, 3, 0)
    assert max(result.delays) == pytest.approx(1.4e-9, abs=0.06e-9)


def test_channel_stuck_after_first_avalanche():
    # the reset never comes: later triggers find the SPAD below breakdown and do not fire
    result = run([10e-9, 40e-9, 70e-9], [10.1e-9], [11e-9])
    assert result.missed == 2
    assert result.miscounts == 2


def test_double_pulse():
    result = run([10e-9, 40e-9], [10.1e-9, 40.1e-9], [11e-9, 20e-9, 41e-9])
    assert result.wrong == 1 and result.miscounts == 1


def test_lost_pulse():
    result = run([10e-9, 40e-9], [10.1e-9, 40.1e-9], [41e-9])
    assert result.wrong == 1


def test_stray_pulse_before_any_avalanche():
    result = run([40e-9], [40.1e-9], [5e-9, 41e-9])
    assert result.stray == 1 and result.miscounts == 1


def test_trigger_inside_dead_time_may_miss():
    # a trigger 5 ns after a firing that finds the SPAD below breakdown is no miscount
    result = run([10e-9, 15e-9], [10.1e-9], [11e-9])
    assert result.miscounts == 0


def test_disabled_firing_gives_no_pulse():
    enable = np.where(TIME < 30e-9, 0.0, VDD)
    assert run([10e-9, 50e-9], [10.1e-9, 50.1e-9], [51e-9], enable).miscounts == 0
    assert run([10e-9, 50e-9], [10.1e-9, 50.1e-9], [11e-9, 51e-9], enable).miscounts == 1


def test_disabled_trigger_that_does_not_fire_is_no_miss():
    enable = np.where(TIME < 30e-9, 0.0, VDD)
    assert run([10e-9, 20e-9, 50e-9], [10.1e-9, 50.1e-9], [51e-9], enable).missed == 0


def test_channel_that_never_arms_fails():
    # PULSE stays low through three firings while EN is high
    enable = np.where(TIME < 10e-9, 0.0, VDD)
    result = run([40e-9, 70e-9, 100e-9], [40.1e-9, 70.1e-9, 100.1e-9], [], enable)
    assert (result.firings, result.pulses, result.wrong, result.miscounts) == (3, 0, 3, 3)


def test_photon_held_by_the_arming_reset_counts_once():
    # EN rises at 20 ns; the photon at 25 ns is counted when the 20 ns reset ends
    enable = np.where(TIME < 20e-9, 0.0, VDD)
    assert run([25e-9], [25.1e-9], [41e-9], enable).miscounts == 0
    assert run([25e-9], [25.1e-9], [], enable).wrong == 1
    assert run([25e-9], [25.1e-9], [41e-9, 60e-9], enable).wrong == 1


def test_trigger_after_enable_must_fire_once_settled():
    enable = np.where(TIME < 20e-9, 0.0, VDD)
    assert run([25e-9], [], [], enable).missed == 0
    assert run([40e-9], [], [], enable).missed == 1


@pytest.mark.parametrize("photon", [18.5e-9, 21.5e-9, 58.5e-9, 61.5e-9])
def test_photon_near_an_enable_edge_is_an_error(photon):
    enable = np.where((TIME < 20e-9) | (TIME >= 60e-9), 0.0, VDD)
    with pytest.raises(pulses.StimulusError, match="EN edge"):
        run([photon], [photon + 0.1e-9], [], enable)
    # 3 ns away is allowed
    shift = 1.5e-9 if photon in (21.5e-9, 61.5e-9) else -1.5e-9
    run([photon + shift], [photon + shift + 0.1e-9], [], enable)


def test_order_of_unequal_windows():
    # one wrong window first, then a right one, and the other way round
    first = run([10e-9, 40e-9], [10.1e-9, 40.1e-9], [11e-9, 16e-9, 22e-9, 41e-9])
    second = run([10e-9, 40e-9], [10.1e-9, 40.1e-9], [11e-9, 41e-9, 46e-9, 52e-9])
    assert first.wrong == 2 and second.wrong == 2


def write_waves(path, columns):
    names = list(columns)
    rows = [" " + " ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def test_cli_requires_firings(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "waves.txt", {"time": TIME, "v(trig)": train([10e-9], 0.3e-9, VDD),
                                         "v(fired)": train([10.1e-9], 1.5e-9, 1.0),
                                         "v(pulse)": train([11e-9], 4e-9, VDD),
                                         "v(en)": np.full_like(TIME, VDD)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulses.main(["yield", "--firings", "3"]) == 0
    assert "miscounts = 2" in capsys.readouterr().out


def test_cli_channel_never_armed(tmp_path, monkeypatch, capsys):
    # ARMED and PULSE held low in a yield waveform must give a miscount for every firing
    firings = [40.1e-9, 70.1e-9, 100.1e-9]
    write_waves(tmp_path / "waves.txt", {"time": TIME, "v(trig)": train([40e-9, 70e-9, 100e-9], 0.3e-9, VDD),
                                         "v(fired)": train(firings, 1.5e-9, 1.0),
                                         "v(pulse)": np.zeros_like(TIME),
                                         "v(xrig.xchan.xcontrol.armed)": np.zeros_like(TIME),
                                         "v(en)": np.where(TIME < 15e-9, 0.0, VDD)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulses.main(["yield", "--firings", "3"]) == 0
    out = capsys.readouterr().out
    assert "firings = 3" in out and "pulses = 0" in out and "miscounts = 3" in out


def test_cli_without_enable_fails(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "waves.txt", {"time": TIME, "v(trig)": train([40e-9], 0.3e-9, VDD),
                                         "v(fired)": train([40.1e-9], 1.5e-9, 1.0),
                                         "v(pulse)": train([41e-9], 4e-9, VDD)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulses.main(["yield"]) == 1
    assert "en" in capsys.readouterr().err


def test_cli_photon_at_an_enable_edge_fails(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "waves.txt", {"time": TIME, "v(trig)": train([16e-9], 0.3e-9, VDD),
                                         "v(fired)": train([16.1e-9], 1.5e-9, 1.0),
                                         "v(pulse)": train([17e-9], 4e-9, VDD),
                                         "v(en)": np.where(TIME < 15e-9, 0.0, VDD)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulses.main(["yield"]) == 1
    captured = capsys.readouterr()
    assert "EN edge" in captured.err and "miscounts" not in captured.out


def test_cli_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulses.main(["yield"]) == 1


def counter_data(readings, pulse_starts, release=5e-9):
    # readings: (valid time, count, bit); each output holds its value from its valid edge on
    data = {"time": TIME, "pulse": train(pulse_starts, 2e-9, VDD),
            "rst_n": np.where(TIME < release, 0.0, VDD), "valid": train([r[0] for r in readings], 5e-9, 1.0)}
    for bit in range(8):
        data[f"c{bit}"] = np.zeros_like(TIME)
    data["bit"] = np.zeros_like(TIME)
    for when, count, decided in readings:
        hold = TIME >= when
        for bit in range(8):
            data[f"c{bit}"][hold] = (count >> bit) & 1
        data["bit"][hold] = decided
    return data


def test_counter_reading_known_value():
    data = counter_data([(50e-9, 5, 1), (100e-9, 130, 0)], [])
    assert pulses.counter_readings(data) == [(pytest.approx(50e-9, abs=1e-10), 5, 1),
                                             (pytest.approx(100e-9, abs=1e-10), 130, 0)]


def test_counter_against_pulses():
    starts = [10e-9, 20e-9, 30e-9]
    assert pulses.counter_errors(counter_data([(60e-9, 3, 1)], starts), VDD)[0] == 0
    assert pulses.counter_errors(counter_data([(60e-9, 6, 1)], starts), VDD)[0] == 3
    assert pulses.counter_errors(counter_data([(60e-9, 1, 1)], starts), VDD)[0] == 2
    assert pulses.counter_errors(counter_data([], starts), VDD)[0] is None


def test_symbols_in_order():
    readings = [(20e-9, 3, 1), (40e-9, 0, 0), (60e-9, 3, 1), (80e-9, 3, 1)]
    data = counter_data(readings, [])
    assert pulses.symbol_errors(data, "1011")[0] == 0
    assert pulses.symbol_errors(data, "1101")[0] == 2
    assert pulses.symbol_errors(data, "101101")[0] == 2
