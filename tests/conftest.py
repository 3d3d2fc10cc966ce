"""Shared fixtures for the measurement tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Put the project root on the path so that plain 'pytest' finds the model package.
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases" / "measure"
DECKS = {
    "bandpass.sp": ["ac.raw", "ac_out_only.raw"],
    "noise.sp": ["noise.raw", "noise_output_only.raw", "noise_total.raw", "noise_narrow.raw"],
    "tone.sp": ["tran.raw", "tran_out_only.raw"],
    "loop.sp": ["tian.raw", "loop_main.raw", "loop_reset.raw", "loop_servo.raw", "loop_centre.raw", "loop_blank.raw"],
    "startup.sp": ["startup.raw"],
    "artifact.sp": ["artifact_ref.raw", "artifact_full.raw", "artifact_off.raw", "blanking_ref.raw",
                    "blanking_blank.raw", "artifact_long_ref.raw", "artifact_long_blank.raw", "artifact_long_full.raw",
                    "artifact_apart_ref.raw", "artifact_apart_blank.raw", "artifact_apart_full.raw",
                    "blank_powerup_ref.raw", "blank_powerup_blank.raw"],
}


def deck_params(name):
    """Values of the .param lines of a case deck, written as plain floats."""
    params = {}
    for line in (CASES / name).read_text().splitlines():
        if line.lower().startswith(".param"):
            for pair in line.split()[1:]:
                key, value = pair.split("=")
                params[key] = float(value)
    return params


@pytest.fixture(scope="module")
def raw_dir(tmp_path_factory):
    """Folder with the raw files that ngspice writes for every case deck."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, the measurement tests need it"
    folder = tmp_path_factory.mktemp("raw")

    # run the decks one at a time
    for deck, outputs in DECKS.items():
        result = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout}{result.stderr}"
        for output in outputs:
            assert (folder / output).stat().st_size > 0, f"{deck} did not write {output}"
    return folder


def run_cli(*args, env=None):
    """Run the measurement CLI from the project root and return the result."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_TEMP", None)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "model.measure", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def printed_figures(stdout):
    """Figures from the CLI output, after checking that every line is 'name = number'."""
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "=", line
        figures[name] = float(value)
    return figures
