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


def trapezoid(crossings, edge, high):
    """Pulses whose edges take 'edge' seconds and cross high/2 at the given (rise, fall) times."""
    values = np.zeros_like(TIME)
    for rise, fall in crossings:
        up = np.clip((TIME - rise) / edge + 0.5, 0, 1)
        down = np.clip((fall - TIME) / edge + 0.5, 0, 1)
        values = np.maximum(values, high * np.minimum(up, down))
    return values


# windows and their bounds

@pytest.mark.parametrize("lag, missed", [(0.8e-9, 0), (1.3e-9, 1)])
def test_firing_must_follow_its_trigger_within_the_window(lag, missed):
    result = run([40e-9], [40e-9 + lag], [41.5e-9 + lag])
    assert (result.missed, result.wrong) == (missed, 0)


@pytest.mark.parametrize("after, missed", [(15e-9, 0), (17e-9, 1)])
def test_dead_time_limit_after_a_firing(after, missed):
    assert run([10e-9, 10e-9 + after], [10.1e-9], [11e-9]).missed == missed


@pytest.mark.parametrize("after, missed", [(15e-9, 0), (17e-9, 1)])
def test_dead_time_limit_after_enable_rises(after, missed):
    enable = np.where(TIME < 20e-9, 0.0, VDD)
    assert run([20e-9 + after], [], [], enable).missed == missed


def test_both_waits_must_have_passed():
    # long after the last firing but soon after EN rose, and the other way round
    enable = np.where((TIME >= 50e-9) & (TIME < 60e-9), 0.0, VDD)
    assert run([10e-9, 70e-9], [10.1e-9], [11e-9], enable).missed == 0
    assert run([10e-9, 80e-9], [10.1e-9], [11e-9], enable).missed == 1
    assert run([10e-9, 80e-9, 85e-9], [10.1e-9, 80.1e-9], [11e-9, 81e-9], enable).missed == 0


def test_slow_trigger_edge_is_timed_at_half_supply():
    # the trigger takes 4 ns to rise, so a level other than VDD/2 moves it past the window
    trigger = trapezoid([(40e-9, 41e-9)], 4e-9, VDD)
    fired = train([40.8e-9], 1.5e-9, 1.0)
    result = pulses.tally(TIME, trigger, fired, train([42e-9], 4e-9, VDD), VDD, np.full_like(TIME, VDD))
    assert (result.triggers, result.missed, result.miscounts) == (1, 0, 0)


def test_slow_pulse_edge_is_timed_at_half_supply():
    # the second pulse starts rising before the second firing but crosses VDD/2 after it
    output = trapezoid([(12e-9, 16e-9), (30.5e-9, 35e-9)], 4e-9, VDD)
    result = pulses.tally(TIME, train([10e-9, 30e-9], 0.3e-9, VDD), train([10e-9, 30e-9], 1.5e-9, 1.0),
                          output, VDD, np.full_like(TIME, VDD))
    assert (result.pulses, result.wrong) == (2, 0)
    assert sorted(result.delays) == pytest.approx([0.5e-9, 2e-9], abs=0.06e-9)


def test_slow_firing_edge_is_timed_at_half_a_volt():
    # FIRED swings 1 V, and its edge takes 4 ns and crosses 0.5 V 0.5 ns after the pulse
    fired = trapezoid([(10.5e-9, 14e-9), (40.5e-9, 44e-9)], 4e-9, 1.0)
    result = pulses.tally(TIME, train([10e-9, 40e-9], 0.3e-9, VDD), fired, train([10e-9, 40e-9], 4e-9, VDD),
                          VDD, np.full_like(TIME, VDD))
    assert (result.firings, result.stray, result.wrong) == (2, 1, 1)


def test_pulse_at_the_next_firing_belongs_to_it():
    result = run([10e-9, 40e-9], [10.1e-9, 40.1e-9], [40.1e-9])
    assert result.wrong == 1 and result.expected == 2


def test_largest_delay_is_reported_in_either_order():
    early_first = run([10e-9, 40e-9], [10e-9, 40e-9], [11.4e-9, 42.4e-9])
    late_first = run([10e-9, 40e-9], [10e-9, 40e-9], [12.4e-9, 41.4e-9])
    for result in (early_first, late_first):
        assert max(result.delays) == pytest.approx(2.4e-9, abs=0.06e-9)
        assert min(result.delays) == pytest.approx(1.4e-9, abs=0.06e-9)


def test_delay_is_to_the_first_pulse_of_a_window():
    result = run([10e-9], [10e-9], [11e-9, 20e-9])
    assert result.delays == [pytest.approx(1e-9, abs=0.06e-9)]


def test_counts_of_each_kind():
    result = run([10e-9, 40e-9, 70e-9, 100e-9], [10.1e-9, 40.1e-9, 70.1e-9], [1e-9, 6e-9, 11e-9, 41e-9, 50e-9])
    assert (result.triggers, result.firings, result.pulses, result.expected) == (4, 3, 5, 3)
    assert (result.stray, result.wrong, result.missed) == (2, 2, 1)
    assert result.miscounts == 5


def test_expected_counts_only_enabled_firings():
    enable = np.where(TIME < 30e-9, 0.0, VDD)
    assert run([10e-9, 50e-9, 80e-9], [10.1e-9, 50.1e-9, 80.1e-9], [51e-9, 81e-9], enable).expected == 2


# command line

def write_waves(path, columns):
    names = list(columns)
    rows = [" " + " ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def write_deck(path, stop="119.95n"):
    path.write_text(f"* deck\n.tran 100p {stop}\n.control\nrun\n.endc\n.end\n")


def channel_columns(triggers, firings, outputs, enable=None):
    return {"time": TIME, "v(trig)": train(triggers, 0.3e-9, VDD), "v(fired)": train(firings, 1.5e-9, 1.0),
            "v(pulse)": train(outputs, 4e-9, VDD),
            "v(en)": np.full_like(TIME, VDD) if enable is None else enable}


def cli(tmp_path, monkeypatch, capsys, columns, argv, stop="119.95n"):
    write_waves(tmp_path / "waves.txt", columns)
    write_deck(tmp_path / "run.sp", stop)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = pulses.main(argv)
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, figures, captured


def test_cli_figures(tmp_path, monkeypatch, capsys):
    columns = channel_columns([10e-9, 40e-9, 70e-9], [10.1e-9, 40.1e-9], [11e-9, 42.6e-9, 90e-9])
    status, figures, _ = cli(tmp_path, monkeypatch, capsys, columns, ["yield"])
    assert status == 0
    assert {name: figures[name] for name in ("triggers", "firings", "pulses", "miscounts")} == {
        "triggers": "3", "firings": "2", "pulses": "3", "miscounts": "2"}
    assert float(figures["pulse_delay_ns"]) == pytest.approx(2.5, abs=0.06)


def test_cli_requires_firings(tmp_path, monkeypatch, capsys):
    columns = channel_columns([10e-9], [10.1e-9], [11e-9])
    status, figures, _ = cli(tmp_path, monkeypatch, capsys, columns, ["yield", "--firings", "3"])
    assert status == 0 and figures["miscounts"] == "2"
    status, figures, _ = cli(tmp_path, monkeypatch, capsys, columns, ["yield", "--firings", "1"])
    assert status == 0 and figures["miscounts"] == "0"


def test_cli_short_firings_do_not_hide_larger_miscounts(tmp_path, monkeypatch, capsys):
    columns = channel_columns([10e-9, 40e-9], [10.1e-9, 40.1e-9], [])
    status, figures, _ = cli(tmp_path, monkeypatch, capsys, columns, ["yield", "--firings", "3"])
    assert status == 0 and figures["miscounts"] == "2"


def test_cli_channel_never_armed(tmp_path, monkeypatch, capsys):
    # ARMED and PULSE held low in a yield waveform must give a miscount for every firing
    columns = channel_columns([40e-9, 70e-9, 100e-9], [40.1e-9, 70.1e-9, 100.1e-9], [],
                              np.where(TIME < 15e-9, 0.0, VDD))
    columns["v(xrig.xchan.xcontrol.armed)"] = np.zeros_like(TIME)
    status, figures, _ = cli(tmp_path, monkeypatch, capsys, columns, ["yield", "--firings", "3"])
    assert status == 0
    assert (figures["firings"], figures["pulses"], figures["miscounts"]) == ("3", "0", "3")


def test_cli_without_enable_fails(tmp_path, monkeypatch, capsys):
    columns = channel_columns([40e-9], [40.1e-9], [41e-9])
    del columns["v(en)"]
    status, _, captured = cli(tmp_path, monkeypatch, capsys, columns, ["yield"])
    assert status == 1 and "en" in captured.err


def test_cli_photon_at_an_enable_edge_fails(tmp_path, monkeypatch, capsys):
    columns = channel_columns([16e-9], [16.1e-9], [17e-9], np.where(TIME < 15e-9, 0.0, VDD))
    status, _, captured = cli(tmp_path, monkeypatch, capsys, columns, ["yield"])
    assert status == 1
    assert "EN edge" in captured.err and "miscounts" not in captured.out


def test_cli_missing_file_fails(tmp_path, monkeypatch):
    write_deck(tmp_path / "run.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulses.main(["yield"]) == 1


def test_cli_without_supply_fails(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "waves.txt", channel_columns([10e-9], [10.1e-9], [11e-9]))
    write_deck(tmp_path / "run.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pulses.main(["yield"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_cli_truncated_file_fails(tmp_path, monkeypatch, capsys):
    # the deck asks for 130 ns and the file stops at 119.95 ns
    columns = channel_columns([10e-9], [10.1e-9], [11e-9])
    status, _, captured = cli(tmp_path, monkeypatch, capsys, columns, ["yield"], stop="130n")
    assert status == 1
    assert "ends at 119.950 ns" in captured.err and "130.000 ns" in captured.err
    assert "miscounts" not in captured.out


def test_cli_without_deck_fails(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "waves.txt", channel_columns([10e-9], [10.1e-9], [11e-9]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulses.main(["yield"]) == 1
    assert "no such deck" in capsys.readouterr().err


def test_cli_deck_named_on_the_command_line(tmp_path, monkeypatch, capsys):
    columns = channel_columns([10e-9], [10.1e-9], [11e-9])
    write_deck(tmp_path / "long.spice", "200n")
    status, _, captured = cli(tmp_path, monkeypatch, capsys, columns,
                              ["yield", "--deck", str(tmp_path / "long.spice")])
    assert status == 1 and "200.000 ns" in captured.err


def counter_data(readings, pulse_starts, release=5e-9, lag=0.0, low=0.0, high=1.0):
    # readings are (valid time, count, bit), and each output holds its value from lag after its valid edge
    data = {"time": TIME, "pulse": train(pulse_starts, 2e-9, VDD),
            "rst_n": np.where(TIME < release, 0.0, VDD), "valid": train([r[0] for r in readings], 5e-9, 1.0)}
    for bit in range(8):
        data[f"c{bit}"] = np.full_like(TIME, low)
    data["bit"] = np.full_like(TIME, low)
    for when, count, decided in readings:
        hold = TIME >= when + lag
        for bit in range(8):
            data[f"c{bit}"][hold] = high if (count >> bit) & 1 else low
        data["bit"][hold] = high if decided else low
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


def test_counter_read_after_it_settles():
    # the outputs change 0.5 ns after valid rises and are read 1 ns after it
    data = counter_data([(50e-9, 5, 1)], [], lag=0.5e-9)
    assert [reading[1:] for reading in pulses.counter_readings(data)] == [(5, 1)]


def test_counter_levels_near_the_rails_are_known():
    data = counter_data([(50e-9, 0b10100101, 1)], [], low=0.24, high=0.76)
    assert [reading[1:] for reading in pulses.counter_readings(data)] == [(0b10100101, 1)]


@pytest.mark.parametrize("level", [0.26, 0.5, 0.74])
@pytest.mark.parametrize("name", ["c0", "c7", "bit"])
def test_unknown_counter_output_fails(level, name):
    data = counter_data([(50e-9, 0, 0)], [])
    data[name][TIME >= 50e-9] = level
    with pytest.raises(pulses.UnknownOutput, match=name):
        pulses.counter_readings(data)


def test_counter_window_starts_at_the_release():
    # one pulse before rst_n rises and one after valid, neither in the window
    starts = [10e-9, 30e-9, 40e-9, 70e-9]
    assert pulses.counter_errors(counter_data([(60e-9, 2, 1)], starts, release=20e-9), VDD)[0] == 0
    assert pulses.counter_errors(counter_data([(60e-9, 3, 1)], starts, release=20e-9), VDD)[0] == 1
    held = counter_data([(60e-9, 3, 1)], starts)
    held["rst_n"] = np.full_like(TIME, VDD)
    assert pulses.counter_errors(held, VDD)[0] == 0


def test_counter_first_window_decides_in_either_order():
    starts = [10e-9, 30e-9]
    assert pulses.counter_errors(counter_data([(60e-9, 2, 1), (90e-9, 7, 1)], starts), VDD)[0] == 0
    assert pulses.counter_errors(counter_data([(60e-9, 7, 1), (90e-9, 2, 1)], starts), VDD)[0] == 5


def test_symbols_beyond_the_pattern_are_ignored():
    data = counter_data([(20e-9, 3, 1), (40e-9, 0, 0), (60e-9, 3, 0)], [])
    assert pulses.symbol_errors(data, "10")[0] == 0
    assert pulses.symbol_errors(data, "01")[0] == 2


def counter_columns(readings, pulse_starts, unknown=None):
    data = counter_data(readings, pulse_starts)
    if unknown:
        data[unknown][TIME >= readings[0][0]] = 0.5
    columns = channel_columns([s - 1e-9 for s in pulse_starts], [s - 0.9e-9 for s in pulse_starts], pulse_starts)
    columns["v(pulse)"] = data["pulse"]
    for name in pulses.COUNTER:
        columns[f"v(xcounter.{name})" if name != "rst_n" else "v(rst_n)"] = data[name]
    return columns


def test_cli_counter_known_wrong_count(tmp_path, monkeypatch, capsys):
    starts = [20e-9, 40e-9, 60e-9]
    status, figures, captured = cli(tmp_path, monkeypatch, capsys, counter_columns([(90e-9, 2, 1)], starts),
                                    ["count", "--counter"])
    assert status == 0 and figures["miscounts"] == "1"
    assert "read 2 where 3 pulses came" in captured.out
    status, figures, _ = cli(tmp_path, monkeypatch, capsys, counter_columns([(90e-9, 3, 1)], starts),
                             ["count", "--counter"])
    assert status == 0 and figures["miscounts"] == "0"


def test_cli_counter_without_reading_fails(tmp_path, monkeypatch, capsys):
    status, _, captured = cli(tmp_path, monkeypatch, capsys, counter_columns([], [20e-9]), ["count", "--counter"])
    assert status == 1 and "no reading" in captured.err


def test_cli_counter_unknown_output_fails(tmp_path, monkeypatch, capsys):
    status, _, captured = cli(tmp_path, monkeypatch, capsys,
                              counter_columns([(90e-9, 1, 1)], [20e-9], unknown="c3"), ["count", "--counter"])
    assert status == 1 and "c3" in captured.err and "miscounts" not in captured.out


def test_cli_counter_needs_its_outputs(tmp_path, monkeypatch, capsys):
    columns = counter_columns([(90e-9, 1, 1)], [20e-9])
    del columns["v(xcounter.valid)"]
    status, _, captured = cli(tmp_path, monkeypatch, capsys, columns, ["count", "--counter"])
    assert status == 1 and "valid" in captured.err


def test_cli_pattern_known_wrong_symbol(tmp_path, monkeypatch, capsys):
    readings = [(30e-9, 3, 1), (60e-9, 0, 0), (90e-9, 2, 1)]
    columns = counter_columns(readings, [10e-9, 15e-9, 20e-9, 70e-9, 80e-9])
    status, figures, captured = cli(tmp_path, monkeypatch, capsys, columns, ["link", "--pattern", "101"])
    assert status == 0 and figures["symbol_errors"] == "0" and figures["miscounts"] == "0"
    status, figures, captured = cli(tmp_path, monkeypatch, capsys, columns, ["link", "--pattern", "111"])
    assert status == 0 and figures["symbol_errors"] == "1"
    assert "symbol 1 sent 1, decided 0" in captured.out
    status, figures, _ = cli(tmp_path, monkeypatch, capsys, columns, ["link", "--pattern", "1010"])
    assert status == 0 and figures["symbol_errors"] == "1"


@pytest.mark.parametrize("pattern", ["10x1", "", "2"])
def test_cli_pattern_not_made_of_bits_fails(tmp_path, monkeypatch, capsys, pattern):
    columns = counter_columns([(30e-9, 3, 1)], [10e-9])
    status, _, captured = cli(tmp_path, monkeypatch, capsys, columns, ["link", "--pattern", pattern])
    assert status == 1 and "not made of bits" in captured.err


def test_cli_pattern_unknown_decision_fails(tmp_path, monkeypatch, capsys):
    columns = counter_columns([(30e-9, 3, 1)], [10e-9], unknown="bit")
    status, _, captured = cli(tmp_path, monkeypatch, capsys, columns, ["link", "--pattern", "1"])
    assert status == 1 and "bit" in captured.err


# slow edges at the pins, wider than the windows, so that a level other than half the supply shows

def test_slow_enable_edge_is_timed_at_half_supply():
    # EN takes 12 ns to rise and crosses VDD/2 at 20 ns
    enable = trapezoid([(20e-9, 200e-9)], 12e-9, VDD)
    run([17.5e-9], [17.6e-9], [], enable)
    with pytest.raises(pulses.StimulusError):
        run([18.5e-9], [18.6e-9], [], enable)


def test_firing_on_a_slow_enable_edge_follows_half_supply():
    # the photon fires at 18.5 ns, where the rising EN is at 0.375 of the supply
    enable = trapezoid([(20e-9, 200e-9)], 12e-9, VDD)
    result = run([17.9e-9], [18.5e-9], [], enable)
    assert (result.expected, result.wrong) == (0, 0)


def test_counter_window_opens_at_half_supply_of_rst_n():
    # rst_n takes 12 ns to rise and crosses VDD/2 at 20 ns, so a pulse at 19 ns is before it
    data = counter_data([(60e-9, 1, 1)], [19e-9, 30e-9])
    data["rst_n"] = trapezoid([(20e-9, 200e-9)], 12e-9, VDD)
    assert pulses.counter_errors(data, VDD)[0] == 0


def test_counter_window_closes_on_pulse_rises():
    # a pulse that rises before valid and falls after it is in the window
    assert pulses.counter_errors(counter_data([(60e-9, 2, 1)], [30e-9, 59e-9]), VDD)[0] == 0


def test_slow_pulse_at_the_end_of_a_counter_window():
    # the last pulse crosses VDD/2 1 ns after valid, its edge taking 12 ns
    data = counter_data([(60e-9, 1, 1)], [30e-9])
    data["pulse"] = trapezoid([(30e-9, 33e-9), (61e-9, 80e-9)], 12e-9, VDD)
    assert pulses.counter_errors(data, VDD)[0] == 0


def test_counter_read_time_is_one_nanosecond_after_valid():
    # outputs that change 1.5 ns after valid are read before they change
    data = counter_data([(50e-9, 5, 1)], [], lag=1.5e-9)
    assert [reading[1:] for reading in pulses.counter_readings(data)] == [(0, 0)]


def test_cli_notes_missing_decisions_only_when_short(tmp_path, monkeypatch, capsys):
    columns = counter_columns([(30e-9, 3, 1), (60e-9, 0, 0)], [10e-9, 15e-9, 20e-9])
    _, figures, captured = cli(tmp_path, monkeypatch, capsys, columns, ["link", "--pattern", "100"])
    assert "2 decisions for 3 symbols" in captured.out and figures["symbol_errors"] == "1"
    _, figures, captured = cli(tmp_path, monkeypatch, capsys, columns, ["link", "--pattern", "10"])
    assert "decisions for" not in captured.out and figures["symbol_errors"] == "0"


def test_cli_notes_short_firings_only_when_short(tmp_path, monkeypatch, capsys):
    columns = channel_columns([10e-9, 40e-9], [10.1e-9, 40.1e-9], [11e-9, 41e-9])
    _, _, captured = cli(tmp_path, monkeypatch, capsys, columns, ["yield", "--firings", "2"])
    assert "firings where" not in captured.out
    _, _, captured = cli(tmp_path, monkeypatch, capsys, columns, ["yield", "--firings", "3"])
    assert "2 firings where 3 were fired" in captured.out


def test_slow_enable_fall_is_timed_at_half_supply():
    # EN takes 12 ns to fall and crosses VDD/2 at 60 ns
    enable = trapezoid([(-100e-9, 60e-9)], 12e-9, VDD)
    run([62.5e-9], [62.6e-9], [], enable)
    with pytest.raises(pulses.StimulusError):
        run([61.5e-9], [61.6e-9], [], enable)


def test_slow_valid_edge_is_timed_at_half_its_swing():
    # valid takes 4 ns to rise and crosses 0.5 V at 50 ns, and the outputs change at 50.6 ns
    data = counter_data([(50e-9, 5, 1)], [], lag=0.6e-9)
    data["valid"] = trapezoid([(50e-9, 60e-9)], 4e-9, 1.0)
    assert [reading[1:] for reading in pulses.counter_readings(data)] == [(5, 1)]
