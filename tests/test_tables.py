"""Tests of the datasheet tables' reading of a run."""

import math
import sys

import pytest

from conftest import ROOT
from model.measure import MeasureError

sys.path.insert(0, str(ROOT / "doc"))
import tables  # noqa: E402

GAIN = {"name": "gain", "figure": "ac.gain_db", "min": 39, "max": 41}
NOISE = {"name": "noise", "figure": "noise.irn_uvrms", "max": 5}


def test_margin_is_the_distance_to_the_nearer_limit():
    assert tables.margin(39.3, GAIN) == pytest.approx(0.3)
    assert tables.margin(40.9, GAIN) == pytest.approx(0.1)
    assert tables.margin(5.5, NOISE) == pytest.approx(-0.5)
    assert math.isnan(tables.margin(math.nan, NOISE))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_corner_is_nearest_its_limit_in_both_orders(order):
    figures = dict(list({"tt sample 1": 39.4, "tt sample 2": 39.2, "tt sample 3": 40.5,
                         "fast_hot sample 1": 40.9, "fast_hot sample 2": 39.5}.items())[::order])
    worst = tables.worst_by_corner(figures, GAIN, ["tt", "fast_hot"])
    assert worst["tt"] == (39.2, pytest.approx(0.2), 3)
    assert worst["fast_hot"] == (40.9, pytest.approx(0.1), 2)


def test_a_missing_case_makes_its_corner_not_measured():
    worst = tables.worst_by_corner({"tt iforce=-20p": 3.0, "tt iforce=20p": math.nan}, NOISE, ["tt"])
    assert math.isnan(worst["tt"][0])


def test_logged_figure_is_nan_when_any_print_of_it_is(tmp_path):
    (tmp_path / "run.log").write_text("out_vcm_mv = -3.8e+02\nf_low_hz = nan\n")
    (tmp_path / "post.log").write_text("measure: note\nf_low_hz = 683.9\ngain_db = 19.3\n")
    assert tables.logged(tmp_path, "out_vcm_mv") == pytest.approx(-380)
    assert math.isnan(tables.logged(tmp_path, "f_low_hz"))
    assert tables.logged(tmp_path, "gain_db") == pytest.approx(19.3)
    with pytest.raises(MeasureError, match="no thd_pct"):
        tables.logged(tmp_path, "thd_pct")


def test_case_figures_from_the_run_folders(tmp_path):
    for name, value in (("tt_iforce_-20p", "-63"), ("tt_iforce_20p", "-484"), ("fast_hot_iforce_20p", "garbled")):
        (tmp_path / "xnforce" / name).mkdir(parents=True)
        (tmp_path / "xnforce" / name / "run.log").write_text(f"out_vcm_mv = {value}\n")
    row = {"name": "xn_residual_out", "figure": "xnforce.out_vcm_mv", "min": -100, "max": 100}
    figures = tables.case_figures(tmp_path, row, ["tt", "fast_hot"])
    assert figures["tt iforce=-20p"] == -63 and figures["tt iforce=20p"] == -484
    assert math.isnan(figures["fast_hot iforce=20p"])
    with pytest.raises(MeasureError, match="no runs"):
        tables.case_figures(tmp_path, row, ["slow_cold"])
