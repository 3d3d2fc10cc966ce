"""Tests of the corner figures and the worst-corner pick."""

import math

import pytest

from conftest import ROOT
from model import corners
from model.measure import MeasureError

CASES = ROOT / "tests" / "cases" / "corners"


def test_reads_rows_and_groups_samples():
    rows = corners.read_values(CASES / "values.csv")
    gain = corners.row_figures(rows, "gain")
    assert corners.by_corner(gain) == {"tt": [39.30, 39.28], "slow_hot": [39.16]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_unequal_corners_in_both_orders(order):
    figures = dict(list({"tt": 0.110, "fast_hot": 0.159, "slow_hot": 0.136}.items())[::order])
    assert corners.worst(figures, "max") == ("fast_hot", 0.159)
    assert corners.worst(figures, "min") == ("tt", 0.110)


def test_worst_of_a_missing_corner_is_the_missing_one():
    rows = corners.read_values(CASES / "values.csv")
    where, value = corners.worst(corners.row_figures(rows, "f_low"), "max")
    assert where == "slow_cold iforce=20p" and math.isnan(value)


def test_corner_of_strips_sample_and_parameter():
    assert corners.corner_of("slow_hot sample 12") == "slow_hot"
    assert corners.corner_of("fast_hot iforce=20p") == "fast_hot"


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        corners.read_values(tmp_path / "values.csv")
    with pytest.raises(MeasureError, match="not a number"):
        corners.read_values(CASES / "garbled.csv")
    (tmp_path / "bad.csv").write_text("a,b\n1,2\n")
    with pytest.raises(MeasureError, match="columns"):
        corners.read_values(tmp_path / "bad.csv")


def test_unknown_sense_and_unknown_row_fail():
    with pytest.raises(ValueError):
        corners.worst({"tt": 1.0}, "worst")
    with pytest.raises(MeasureError):
        corners.row_figures(corners.read_values(CASES / "values.csv"), "power")


@pytest.mark.parametrize("where, corner, sample", [("tt", "tt", None), ("slow_hot sample 12", "slow_hot", "12"),
                                                   ("fast_hot iforce=20p", "fast_hot", None),
                                                   ("tt code=3 sample 1", "tt", "1"),
                                                   ("fast_hot sample 4 code=3", "fast_hot", "4")])
def test_where_with_a_parameter_before_or_after_the_sample(where, corner, sample):
    match = corners.WHERE.match(where)
    assert match and match.group("corner") == corner and match.group("sample") == sample


def test_where_garbled_is_refused():
    assert corners.WHERE.match("tt sample") is None
    assert corners.WHERE.match("sample 3 tt") is None
