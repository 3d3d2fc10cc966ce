"""Tests of the power-up figures."""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, printed_figures
from model import powerup

DECK = ROOT / "tests" / "cases" / "powerup" / "ramp.sp"
OUTPUTS = ["powerup.raw", "powerup_short.raw", "powerup_offset.raw", "powerup_no_vshn.raw"]

# waveforms of the case deck
TAU_OUT, STEP = 0.2, 0.1
TAU_SERVO, VSHN_STEP = 0.3, 0.1


def servo_settled_s(band=50e-6, window=10e-3):
    """Start of the first window from which the deck's vshn moves less than band."""
    per_window = VSHN_STEP * (1 - math.exp(-window / TAU_SERVO))
    return TAU_SERVO * math.log(per_window / band)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, the power-up tests need it"
    folder = tmp_path_factory.mktemp("powerup")
    print(f"running {DECK.name}")
    result = subprocess.run([ngspice, "-b", str(DECK)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"ngspice failed on {DECK.name}:\n{result.stdout}{result.stderr}"
    for output in OUTPUTS:
        assert (folder / output).stat().st_size > 0, f"{DECK.name} did not write {output}"
    return folder


def run(path):
    result = subprocess.run([sys.executable, "-m", "model.powerup", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    return result


def test_settled_record_gives_known_times(records):
    result = run(records / "powerup.raw")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)

    assert figures["stop_s"] == pytest.approx(3)
    assert figures["por_release_ms"] == pytest.approx(1.0, rel=1e-3)
    assert figures["out_vcm_ms"] == pytest.approx(1e3 * TAU_OUT * math.log(STEP / 10e-3), rel=1e-2)
    assert figures["servo_settled_ms"] == pytest.approx(1e3 * servo_settled_s(), rel=1e-2)
    assert abs(figures["out_vcm_mv"]) < 1e-3


def test_short_record_reports_the_drift_left(records):
    result = run(records / "powerup_short.raw")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    drift = -VSHN_STEP * math.exp(-0.49 / TAU_SERVO) * (1 - math.exp(-0.01 / TAU_SERVO))

    assert math.isnan(figures["servo_settled_ms"])
    assert figures["vshn_drift_uv"] == pytest.approx(1e6 * drift, rel=1e-2)
    assert "outside the 50 uV band" in result.stderr


def test_offset_output_never_enters_the_band(records):
    result = run(records / "powerup_offset.raw")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)

    assert math.isnan(figures["out_vcm_ms"])
    assert figures["out_vcm_mv"] == pytest.approx(-27, rel=1e-3)
    assert figures["out_steady_ms"] == pytest.approx(1e3 * TAU_OUT * math.log(STEP / 10e-3), rel=1e-2)


def test_missing_garbled_and_short_inputs_fail(records, tmp_path):
    garbled = tmp_path / "powerup.raw"
    garbled.write_bytes(b"Title: nothing\nPlotname: Transient Analysis\n\x00\x01garbage")
    for path, message in [(tmp_path / "none.raw", "no such file"),
                          (garbled, "powerup.raw"),
                          (records / "powerup_no_vshn.raw", "vector 'vshn' is missing")]:
        result = run(path)
        assert result.returncode == 2
        assert message in result.stderr


def test_window_longer_than_the_record_fails():
    with pytest.raises(powerup.MeasureError, match="shorter than"):
        powerup.window_moves(np.array([0.0, 1e-3, 2e-3]), np.zeros(3), 10e-3)
