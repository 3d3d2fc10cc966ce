"""Tests of the start-up bench's device picks and of the schematics it adds to a cell's netlist."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT
from model import startup
from model.cells import schematic_includes
from model.devices import Device
from model.measure import MeasureError

PAIR, KICK = "xlna.xbias.pair", "xlna.xbias.kick"


def nmos(name, drain, gate, source):
    return Device(f"n.xlna.xbias.{name}.nsg13_lv_nmos", "n", drain, gate, source, "0")


@pytest.fixture
def bias():
    return [nmos("x3", PAIR, PAIR, "0"),
            nmos("x7", "0", PAIR, PAIR),
            nmos("x9", "xlna.xbias.mid", PAIR, "xlna.xbias.res"),
            nmos("x12", "xlna.vbp", KICK, "xlna.xbias.inj"),
            nmos("x13", "xlna.xbias.inj", KICK, "0")]


def test_picks_the_diode_fingers_and_the_injector(bias):
    chosen = startup.groups(bias)
    assert [device.name for device in chosen["iref"]] == [bias[0].name, bias[1].name]
    assert [device.name for device in chosen["iinj"]] == [bias[3].name]


def test_swapped_fingers_add_by_magnitude(bias):
    # PSP gives both fingers of the diode the same sign of ids, whichever terminal is listed as drain
    expression = startup.current_expression(bias[:2])
    assert expression == f"abs(@{bias[0].name}[ids]) + abs(@{bias[1].name}[ids])"


def test_a_missing_injector_fails(bias):
    with pytest.raises(MeasureError, match="injector"):
        startup.groups(bias[:3])


def test_the_ramp_saves_every_picked_device(bias):
    lines = startup.ramp_lines(startup.groups(bias))
    assert all(f"@{device.name}[ids]" in lines[0] for device in bias[:2] + bias[3:4])
    assert f"@{bias[2].name}[ids]" not in lines[0]
    assert any(line.startswith("let iinj = abs(@") for line in lines)


def test_a_cell_netlist_takes_the_other_schematics(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt kite_bias vbp vbn vpr por vdd vss\n.ends\n.SUBCKT KITE_OTA inp inn out vbp vdd vss\n.ends\n")
    included = [line.split("/")[-1] for line in schematic_includes(netlist)]
    assert included == ["kite_caparray.sp", "kite_pseudores.sp", "kite_inputdc.sp", "kite_servo.sp",
                        "kite_vcm.sp", "kite_blank.sp"]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        schematic_includes(tmp_path / "none.spice")


def test_the_command_outside_the_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.startup"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "sign-off command bench" in result.stderr
