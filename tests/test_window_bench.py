import pytest

from tinquell import window_bench
from tinquell.model_bench import SimulationError


@pytest.mark.parametrize("needed, spans", [
    (13, [(0, 13)]),
    (14, [(0, 7), (7, 7)]),
    (46, [(0, 12), (12, 12), (24, 11), (35, 11)]),
    (52, [(0, 13), (13, 13), (26, 13), (39, 13)]),
    (53, [(0, 11), (11, 11), (22, 11), (33, 10), (43, 10)]),
])
def test_pieces_cover_every_point_once(needed, spans):
    assert window_bench.split(needed) == spans
    covered = [first + k for first, points in spans for k in range(points)]
    assert covered == list(range(needed))
    assert max(points for _, points in spans) <= window_bench.POINTS_PER_PIECE


def test_empty_window_fails():
    with pytest.raises(SimulationError):
        window_bench.split(0)


def test_counts_add_and_worst_figures_take_the_largest():
    pieces = [
        {"window_points": 12, "window_fired": 9, "window_held": 6, "window_failures": 0,
         "window_slow_quenches": 1, "window_slow_avalanches": 4, "window_held_judged": 6,
         "window_quench_ns": 2.6, "avalanche_quench_ns": 7.3, "held_charge_pc": 7.0,
         "sense_delay_held_ns": 0.9},
        {"window_points": 11, "window_fired": 11, "window_held": 0, "window_failures": 1,
         "window_slow_quenches": 0, "window_slow_avalanches": 0, "window_held_judged": 0,
         "window_quench_ns": 1.1, "avalanche_quench_ns": 1.2, "held_charge_pc": 0.4},
        {"window_points": 11, "window_fired": 0, "window_held": 0, "window_failures": 2,
         "window_slow_quenches": 0, "window_slow_avalanches": 0, "window_held_judged": 0},
    ]
    total = window_bench.combine(pieces)
    assert total == {"window_points": 34, "window_fired": 20, "window_held": 6, "window_failures": 3,
                     "window_slow_quenches": 1, "window_slow_avalanches": 4, "window_held_judged": 6,
                     "window_quench_ns": 2.6, "avalanche_quench_ns": 7.3, "held_charge_pc": 7.0,
                     "sense_delay_held_ns": 0.9}


def test_no_held_point_prints_no_sense_delay():
    pieces = [{"window_points": 5, "window_fired": 5, "window_held": 0, "window_failures": 0,
               "window_slow_quenches": 0, "window_slow_avalanches": 0, "window_held_judged": 0,
               "window_quench_ns": 1.0, "avalanche_quench_ns": 1.0, "held_charge_pc": 0.5}]
    assert "sense_delay_held_ns" not in window_bench.combine(pieces)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert window_bench.main([]) == 2
    assert "is not set" in capsys.readouterr().err


def test_piece_that_runs_short_fails(monkeypatch, tmp_path):
    def short_run(name, deck, folder, expected):
        assert ".param sweep=1 pairs=12 first_point=24 window_start=1.2500n" in deck
        return {"window_points": 11, "window_fired": 11, "window_held": 4, "window_failures": 0,
                "window_slow_quenches": 0}

    monkeypatch.setattr(window_bench, "simulate", short_run)
    with pytest.raises(SimulationError, match="ran 11 points of its 12"):
        window_bench.run_piece("header.spice", "cells.spice", tmp_path, 2, 1.25, 24, 12)
