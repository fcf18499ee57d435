import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import antenna  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "antenna"


def test_clean_report_has_no_violation():
    assert antenna.violations(CASES / "clean.lyrdb") == []


def test_items_are_counted_by_rule():
    assert antenna.violations(CASES / "three.lyrdb") == [("Ant.a", 1), ("Ant.b_Metal1", 2)]


def test_report_without_rules_fails():
    with pytest.raises(ValueError):
        antenna.violations(CASES / "no_rules.lyrdb")


def test_garbled_report_fails():
    with pytest.raises(Exception):
        antenna.violations(CASES / "garbled.lyrdb")


def test_missing_report_fails():
    with pytest.raises(Exception):
        antenna.violations(CASES / "absent.lyrdb")


def test_no_block_given_fails():
    assert antenna.main([]) != 0
