import math
import pathlib

import pytest
from scipy import stats

from tinquell import model, model_bench

CASES = pathlib.Path(__file__).parent / "cases" / "model"


def quiet_spad(**changes):
    values = dict(dark_count_rate=0.0, afterpulse_probability=0.0)
    values.update(changes)
    return model.Parameters(**values)


# count rate

def test_non_paralysable_rate():
    timing = model.Timing(dead_time=10e-9, cycle=10e-9)
    for incident in (1e6, 50e6, 400e6):
        expected = incident / (1 + incident * 10e-9)
        assert model.count_rate(incident, timing, quiet_spad()) == pytest.approx(expected, rel=1e-9)


def test_zero_incident_gives_dark_counts():
    timing = model.Timing(dead_time=3.5e-9, cycle=7e-9)
    rate = model.count_rate(0.0, timing, quiet_spad(dark_count_rate=2e3))
    assert rate == pytest.approx(2e3, rel=1e-4)


def test_held_window_rate():
    # a photon in the held window is counted at the end of the cycle
    dead, cycle, incident = 4e-9, 10e-9, 80e6
    timing = model.Timing(dead_time=dead, cycle=cycle)
    expected = incident / (incident * cycle + math.exp(-incident * (cycle - dead)))
    assert model.count_rate(incident, timing, quiet_spad()) == pytest.approx(expected, rel=1e-9)
    assert model.count_rate(1e13, timing, quiet_spad()) == pytest.approx(1 / cycle, rel=1e-3)
    assert model.max_count_rate(timing) == pytest.approx(100e6)


def test_afterpulse_rate():
    # no held window, equal charge: one cycle is the dead time and then the first of a
    # photon or the trap, and a trap emptied in the dead time is lost
    incident, dead, lifetime, chance = 1e6, 10e-9, 20e-9, 0.5
    timing = model.Timing(dead_time=dead, cycle=dead)
    parameters = quiet_spad(afterpulse_probability=chance, trap_lifetime=lifetime)
    armed = chance * math.exp(-dead / lifetime)
    mean = dead + (1 - armed) / incident + armed / (incident + 1 / lifetime)
    count, photons = model.rates(incident, timing, parameters)
    assert count == pytest.approx(1 / mean, rel=1e-9)
    trap_first = armed * (1 / lifetime) / (incident + 1 / lifetime)
    assert photons == pytest.approx(count * (1 - trap_first), rel=1e-9)


def test_afterpulse_grows_with_charge_up_to_one():
    parameters = model.Parameters(afterpulse_probability=0.1)
    assert model.afterpulse_probabilities(model.Timing(1e-9, 2e-9, 3.0), parameters) == (
        pytest.approx(0.1), pytest.approx(0.3))
    assert model.afterpulse_probabilities(model.Timing(1e-9, 2e-9, 30.0), parameters)[1] == 1.0


def test_count_loss():
    timing = model.Timing(dead_time=10e-9, cycle=10e-9)
    # n tau / (1 + n tau) at 20 Mcps and 10 ns
    assert model.count_loss(20e6, timing, quiet_spad()) == pytest.approx(0.2 / 1.2, rel=1e-9)
    with pytest.raises(ValueError):
        model.count_loss(0.0, timing, quiet_spad())


def test_rate_curve_matches_points():
    timing = model.Timing(dead_time=3e-9, cycle=6e-9, charge_ratio=5)
    parameters = model.Parameters()
    counts, losses = model.rate_curve([1e6, 20e6], timing, parameters)
    assert counts[1] == model.count_rate(20e6, timing, parameters)
    assert losses[1] == model.count_loss(20e6, timing, parameters)
    assert counts[0] < counts[1]


def test_timing_order():
    with pytest.raises(ValueError):
        model.Timing(dead_time=5e-9, cycle=4e-9)
    with pytest.raises(ValueError):
        model.Timing(dead_time=0.0, cycle=4e-9)


# on-off keying

def test_threshold_one_misses_as_poisson():
    timing = model.Timing(dead_time=3.5e-9, cycle=7e-9, charge_ratio=10)
    parameters = quiet_spad(pdp=0.3)
    for photons in (2.0, 10.0):
        zero, one = model.symbol_errors(photons, 20, 1, timing, parameters)
        assert one == pytest.approx(math.exp(-0.3 * photons), rel=1e-9)
        assert zero == 0.0


def test_counts_in_window_non_paralysable():
    # P(N >= 2) is the chance that an exponential wait and a second one after the
    # dead time fit in the window
    dead, rate, window = 10e-9, 50e6, 100e-9
    timing = model.Timing(dead_time=dead, cycle=dead)
    at_least = model.counts_at_least(rate, window, timing, 3)
    assert at_least[1] == pytest.approx(1 - math.exp(-rate * window), rel=1e-9)
    assert at_least[2] == pytest.approx(stats.gamma.cdf(window - dead, 2, scale=1 / rate), rel=1e-9)
    # dead time only removes counts
    free = model.counts_at_least(rate, window, model.Timing(1e-15, 1e-15), 3)
    assert free[2] == pytest.approx(stats.poisson.sf(1, rate * window), rel=1e-6)
    assert at_least[3] < free[3]


def test_zero_error_from_dark_counts():
    timing = model.Timing(dead_time=3.5e-9, cycle=7e-9)
    parameters = quiet_spad(dark_count_rate=1e6)
    zero, _ = model.symbol_errors(5.0, 40, 1, timing, parameters)
    assert zero == pytest.approx(1 - math.exp(-1e6 * 200e-9), rel=1e-9)


def test_carried_afterpulse_takes_the_worse_avalanche():
    parameters = quiet_spad(afterpulse_probability=0.2)
    release = math.exp(-3e-9 / 20e-9) - math.exp(-100e-9 / 20e-9)
    for ratio, worst in ((0.5, 0.2), (2.0, 0.4)):
        timing = model.Timing(dead_time=3e-9, cycle=6e-9, charge_ratio=ratio)
        zero, _ = model.symbol_errors(5.0, 20, 1, timing, parameters)
        assert zero == pytest.approx(worst * release, rel=1e-9)


def test_symbol_error_curve():
    timing = model.Timing(dead_time=3.5e-9, cycle=7e-9, charge_ratio=10)
    zero, one, mean = model.symbol_error_curve([1.0, 30.0], 20, 3, timing, model.Parameters())
    assert one[1] < one[0]
    assert mean[0] == pytest.approx((zero[0] + one[0]) / 2)
    with pytest.raises(ValueError):
        model.symbol_errors(5.0, 0, 1, timing, model.Parameters())


# threshold spread

def test_dead_time_sigma():
    parameters = model.Parameters(threshold_sigma=10e-3, trip_point=0.5,
                                  avalanche_time_constant=0.3e-9)
    timing = model.Timing(3e-9, 6e-9)
    assert model.dead_time_sigma(timing, parameters, vex=1.0) == pytest.approx(6e-12)
    with pytest.raises(ValueError):
        model.dead_time_sigma(timing, parameters, vex=0.4)
    assert model.missed_trip_probability(parameters, vex=0.5) == pytest.approx(0.5)


# block figures

def test_timing_from_blocks():
    figures = model_bench.parse_figures((CASES / "blocks.txt").read_text())
    timing = model.Timing.from_blocks(figures)
    # 0.9 + 0.8 + 0.3 + 1.0 + 0.5, without W_RST
    assert timing.dead_time == pytest.approx(3.5e-9)
    # 0.8 + 0.3 + 2.9 + 1.2 + 1.8, without the first DET
    assert timing.cycle == pytest.approx(7.0e-9)
    assert timing.charge_ratio == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["blocks_no_wrst.txt", "blocks_garbled.txt"])
def test_missing_block_figure_fails(name):
    figures = model_bench.parse_figures((CASES / name).read_text())
    with pytest.raises(KeyError):
        model.Timing.from_blocks(figures)


def test_trigger_window():
    # mid-point of the rise to 0.6 V on the fall, 25 ps to 125 ps at 1.2 V
    assert model_bench.trigger_window_ns(1.2) == pytest.approx(0.1)
    assert model_bench.trigger_window_ns(1.08) < model_bench.trigger_window_ns(1.32)


def test_override_sets_params_and_fails_on_missing():
    deck = "* title\n.param first=95n spacing=5n\n.param stop={first+spacing+20n}\n"
    assert ".param first=95n spacing=3.5n" in model_bench.override(deck, {"spacing": "3.5n"})
    with pytest.raises(model_bench.SimulationError):
        model_bench.override(deck, {"gap": "1n"})


def fake_channel(threshold_ns):
    def simulate(name, deck, folder, expected):
        spacing = float(deck.split("spacing=")[1].split("n")[0])
        good = spacing >= threshold_ns
        return {"firings": 2 if good else 1, "pulses": 2 if good else 1,
                "end_ns": 95 + spacing + 20}
    return simulate


@pytest.mark.parametrize("jobs", [1, 2])
def test_bisection_finds_the_edge(monkeypatch, tmp_path, jobs):
    monkeypatch.setattr(model_bench, "simulate", fake_channel(3.3))
    dead, step = model_bench.bisect_dead_time("h", "n", tmp_path, 3.0, jobs, rounds=6)
    assert 3.3 <= dead <= 3.3 + step
    assert step < 0.05


@pytest.mark.parametrize("edge", [1.0, 10.0])
def test_bisection_on_a_bracket_end_fails(monkeypatch, tmp_path, edge):
    monkeypatch.setattr(model_bench, "simulate", fake_channel(edge))
    with pytest.raises(model_bench.SimulationError):
        model_bench.bisect_dead_time("h", "n", tmp_path, 3.0, 2)


def test_simulation_that_stops_early_fails(monkeypatch, tmp_path):
    def short(name, deck, folder, expected):
        return {"firings": 2, "pulses": 2, "end_ns": 100.0}
    monkeypatch.setattr(model_bench, "simulate", short)
    with pytest.raises(model_bench.SimulationError):
        model_bench.bisect_dead_time("h", "n", tmp_path, 3.0, 2)


def test_parse_figures_skips_garbled_numbers():
    figures = model_bench.parse_figures("det_ns = 0.92\ncode0_ns = e\nw_rst_ns = 1.2.3\n")
    assert figures == {"det_ns": 0.92}
