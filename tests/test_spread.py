import pathlib

import pytest

from tinquell import spread

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_mean_and_sigma():
    table = spread.read(CASES / "spread", ["trip_mv", "release_mv"])
    count, mean, sigma, lowest, highest = spread.spread(table["trip_mv"])
    assert (count, lowest, highest) == (3, 380, 420)
    assert mean == pytest.approx(400)
    assert sigma == pytest.approx(20)
    count, mean, sigma, lowest, highest = spread.spread(table["release_mv"])
    assert mean == pytest.approx(130)
    assert sigma == pytest.approx(30)


def test_order_does_not_matter():
    assert spread.spread([160, 100, 130]) == spread.spread([100, 130, 160])


def test_one_sample_fails():
    with pytest.raises(spread.SpreadError):
        spread.spread([400])


def test_garbled_value_fails():
    with pytest.raises(spread.SpreadError):
        spread.read(CASES / "spread_garbled", ["trip_mv"])


def test_missing_folder_and_figure_fail(capsys):
    assert spread.main([str(CASES / "nothing"), "trip_mv"]) == 1
    assert spread.main([str(CASES / "spread"), "zero_mv"]) == 1
    assert spread.main([str(CASES / "spread"), "trip_mv"]) == 0
    assert "mean 400" in capsys.readouterr().out
