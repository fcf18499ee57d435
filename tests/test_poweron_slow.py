import pytest

from tinquell import poweron_slow

DECK = """* Power-on
.param t_ramp=10u q_on=0.3 q_off=0
Vh vddh 0 pwl(0 0 {t_h} 0 {t_h+t_ramp} {vddh})
"""


def test_slow_deck_sets_ramp_and_state():
    text = poweron_slow.slow_deck(DECK, "clear")
    assert ".param t_ramp=100u q_on=0 q_off=0.3" in text
    assert "t_ramp=10u" not in text
    assert ".param t_ramp=100u q_on=0.3 q_off=0" in poweron_slow.slow_deck(DECK, "set")


def test_slow_deck_needs_its_line():
    with pytest.raises(poweron_slow.DeckError):
        poweron_slow.slow_deck("* Power-on\n.param t_ramp=10u\n", "set")
    with pytest.raises(poweron_slow.DeckError):
        poweron_slow.slow_deck(DECK + DECK, "set")


def test_figures_and_notes():
    log = ("poweron: order 2, GOOD at 170 us\nearly_pulses = 0\narmed_pulses = 6\n"
           "armed_photons = 6\nzero_mv = 14.5\nnot_ours = 3\nzero_mv_x = garbled\n")
    values, notes = poweron_slow.figures(log)
    assert values == {"early_pulses": 0.0, "armed_pulses": 6.0, "armed_photons": 6.0, "zero_mv": 14.5}
    assert notes == ["order 2, GOOD at 170 us"]


def test_verdicts():
    whole = {"early_pulses": 0, "early_firings": 1, "armed_pulses": 6, "armed_photons": 6,
             "zero_resets": 2, "zero_mv": 12.0, "early_charge_pc": 0.0}
    assert poweron_slow.verdicts(whole) == []
    assert poweron_slow.verdicts(dict(whole, early_pulses=1)) == ["1 pulses before arming"]
    assert poweron_slow.verdicts(dict(whole, armed_pulses=5)) == ["5 pulses for 6 photons"]
    assert poweron_slow.verdicts(dict(whole, zero_mv=31.0)) == ["zero error 31.0 mV"]
    assert poweron_slow.verdicts(dict(whole, early_firings=3)) == [
        "3 firings before arming for 2 photons"]
    missing = dict(whole)
    del missing["zero_mv"]
    assert poweron_slow.verdicts(missing) == ["zero_mv missing"]


def test_record_lists_misses():
    text = poweron_slow.record([("set", "tt", {"early_pulses": 1}, ["no GOOD"], ["1 pulses before arming"])],
                               "make poweron-slow", "2026-12-24 16:00 UTC", "abc1234")
    assert "1 pulses before arming" in text and "make poweron-slow" in text and "missing" in text
