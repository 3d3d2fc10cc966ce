"""Datasheet curve and rejection record tests."""

import math
import subprocess
import sys

import pytest

from conftest import ROOT
from model import rejection
from model.measure import MeasureError

CORNERS_CASE = ROOT / "tests" / "cases" / "corners" / "values.csv"


def plot_curves(*args):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plot_curves.py"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# Curves

def test_missing_run_folder_fails(tmp_path):
    result = plot_curves(tmp_path / "nothing", "--out", tmp_path / "plots")
    assert result.returncode == 2
    assert "no such folder" in result.stderr
    assert not (tmp_path / "plots" / "gain.png").exists()


def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "spec" / "ac" / "tt").mkdir(parents=True)
    result = plot_curves(tmp_path / "spec", "--out", tmp_path / "plots")
    assert result.returncode == 2
    assert "ac.raw: no such file" in result.stderr


def test_garbled_raw_file_fails(tmp_path):
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "ac.raw").write_bytes(b"Title: garbled\n\x00\x17not a raw file\n")
    result = plot_curves(tmp_path / "spec", "--out", tmp_path / "plots")
    assert result.returncode == 2
    assert "ac.raw" in result.stderr and "raw file" in result.stderr


def test_thd_corner_is_the_highest_thd(tmp_path):
    sys.path.insert(0, str(ROOT / "doc"))
    import plot_curves as curves
    (tmp_path / "values.csv").write_text(CORNERS_CASE.read_text())
    assert curves.thd_corner(tmp_path) == "fast_hot"


# Rejection record

def write_run(folder, where, figures):
    run = folder / "spec" / "rejection" / where.replace(" ", "_")
    run.mkdir(parents=True)
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (run / "run.log").write_text("Circuit: rejection\n" + text)


def nominal(cmrr_50):
    return {"cmrr_50_db": cmrr_50, "cmrr_1k_db": 72.0, "psrr_10_db": 34.8, "psrr_50_db": 44.0,
            "psrr_1k_db": 45.7}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_lowest_cmrr_at_50_hz(tmp_path, order):
    values = dict(zip(rejection.CORNERS, [49.4, 60.0, 59.9, 46.4][::order]))
    for corner, value in values.items():
        write_run(tmp_path, corner, nominal(value))
    assert rejection.worst_corner(tmp_path) == (min(values, key=values.get), 46.4)


def test_missing_and_failed_figures_are_failures(tmp_path):
    write_run(tmp_path, "tt", {"cmrr_50_db": "nan", "cmrr_1k_db": 72.0, "psrr_10_db": 34.8,
                               "psrr_50_db": 44.0})
    values, failures = rejection.read_runs(tmp_path, ["tt", "fast_hot"])
    assert math.isnan(values["tt"]["cmrr_50_db"]) and values["tt"]["cmrr_1k_db"] == 72.0
    assert "tt: cmrr_50_db: printed as nan" in failures
    assert "tt: psrr_1k_db: not printed" in failures
    assert sum(failure.startswith("fast_hot:") for failure in failures) == len(rejection.FIGURES)


def test_missing_run_folder_of_the_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such folder"):
        rejection.read_runs(tmp_path, ["tt"])
    with pytest.raises(MeasureError, match="no such file"):
        rejection.record(tmp_path, 30)


# Netlist of a run

def load_curves():
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_curves", ROOT / "doc" / "plot_curves.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cells_file(tmp_path, lines):
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n" + "\n".join(lines) + "\n")
    return tmp_path


def test_netlist_of_every_drawn_cell_is_the_extracted_core(tmp_path):
    curves = load_curves()
    lines = []
    for cell in curves.DRAWN_CELLS:
        lines += [f"* {cell}, extracted by the project", f"* {cell}"] if cell == "kite_bias" else [f"* {cell}, extracted by Magic"]
    assert curves.netlist(cells_file(tmp_path, lines)) == "extracted core"


def test_netlist_names_the_extracted_cells_of_a_mixed_run(tmp_path):
    curves = load_curves()
    folder = cells_file(tmp_path, ["* kite_ota, extracted by Magic", "* kite_blank, extracted by Magic", "* kite_servo"])
    assert curves.netlist(folder) == "extracted kite_ota, kite_blank, schematic rest"


def test_netlist_of_schematics_alone(tmp_path):
    curves = load_curves()
    assert curves.netlist(cells_file(tmp_path, ["* kite_ota", "* kite_servo"])) == "schematic"


def test_netlist_without_cells_fails(tmp_path):
    curves = load_curves()
    with pytest.raises(MeasureError, match="names no kite cell"):
        curves.netlist(cells_file(tmp_path, ["* nothing here"]))


def test_rejection_netlist_of_the_channel_drawn_whole():
    assert rejection.netlists(["Not a sign-off. Configured netlists; runs in x/spec"]).startswith("extracted core")
    with pytest.raises(MeasureError, match="a core cell ran from its schematic"):
        rejection.netlists([f"Schematic of {rejection.CORE[0]}, kite_servo; runs in x/spec"])
    with pytest.raises(MeasureError, match="does not say"):
        rejection.netlists(["rejection tt: cmrr_50_db=60"])
