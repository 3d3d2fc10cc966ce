"""Tests of the device picking and the dc and noise-part figures."""

import math
import subprocess
import sys

import pytest

from conftest import ROOT
from model import dc
from model.devices import (Device, channel_noise_parts, current_into, parse_listing,
                           parse_noise_parts, pick, read_listing)
from model.measure import MeasureError

CASES = ROOT / "tests" / "cases" / "devices"


@pytest.fixture(scope="module")
def devices():
    return read_listing(CASES / "listing.txt")


def operating_point(tail=((0.5, 0.1), (-0.3, -0.1)), vdsat=(0.12, 0.15)):
    """Printed values for the case listing, with the tail's vds, vdss and the stage's vdss given."""
    values = {}

    def put(name, **parameters):
        for parameter, value in parameters.items():
            values[f"n.xlna.xota.{name}.nsg13_lv_pmos[{parameter}]"] = value

    put("x0", ids=1e-6, ige=1e-12, gm=10e-6)
    put("x1", ids=-1.5e-6, ige=2e-12, gm=20e-6)
    put("x2", ids=1e-6, ige=4e-12, gm=10e-6)
    put("x3", vds=tail[0][0], vdss=tail[0][1])
    put("x4", vds=tail[1][0], vdss=tail[1][1])
    values["n.xlna.xota.x5.nsg13_lv_nmos[vdss]"] = vdsat[0]
    values["n.xlna.xota.x6.nsg13_lv_nmos[vdss]"] = vdsat[1]
    values["n.xlna.xfb.xprn.x4.nsg13_lv_pmos[ids]"] = 2e-12
    # xtrn sources 1.5 pA into xn from its source; xtrp is listed with drain and source swapped,
    # so the 0.25 pA that it sources into xp reads as a negative ids
    values["n.xlna.xfb.xdc.xtrn.nsg13_lv_pmos[ids]"] = 1.5e-12
    values["n.xlna.xfb.xdc.xtrp.nsg13_lv_pmos[ids]"] = -0.25e-12
    # blanking devices: series switches of 2 and 4 kOhm; 0.1 pA into the xsp drain from inp,
    # 0.6 pA into the xrp drain from ep, and 0.05 pA out of each terminal of the dummy into ep
    blank = "n.xlna.xfb.xblank.{}.nsg13_hv_nmos[{}]"
    values.update({blank.format("xsp", "gds"): 0.5e-3, blank.format("xsn", "gds"): 0.25e-3,
                   blank.format("xsp", "ide"): 0.1e-12, blank.format("xsp", "ise"): -0.1e-12,
                   blank.format("xsn", "ide"): 0.0, blank.format("xsn", "ise"): 0.0,
                   blank.format("xrp", "ide"): 0.6e-12, blank.format("xrp", "ise"): -0.6e-12,
                   blank.format("xdp", "ide"): -0.05e-12, blank.format("xdp", "ise"): -0.05e-12})
    return values


def test_listing_keeps_the_kit_devices_only(devices):
    names = [device.name for device in devices]
    assert len(devices) == 21
    assert "n.xlna.xfb.xblank.xsp.nsg13_hv_nmos" in names
    assert "n.xlna.xota.x0.nsg13_lv_pmos" in names
    assert devices[0] == Device("n.xlna.xota.x0.nsg13_lv_pmos", "p", "xlna.xota.n1", "xlna.xp",
                                "xlna.xota.cs", "xlna.xota.cs")
    assert devices[0].path == "xlna.xota.x0"


def test_missing_or_garbled_listing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_listing(tmp_path / "listing.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_listing(tmp_path / "empty.txt")
    with pytest.raises(MeasureError, match="no kit MOS device"):
        parse_listing("   516 : r1 a b 1k\ngarbage line\n")


def test_pick_by_connection(devices):
    pair1 = pick(devices, "xlna.xota.", kind="p", gate="xlna.xp")
    assert [device.path for device in pair1] == ["xlna.xota.x0", "xlna.xota.x1"]

    # drain and source in either order
    tail = pick(devices, "xlna.xota.", kind="p", between=("vdd", "xlna.xota.cs"))
    assert [device.path for device in tail] == ["xlna.xota.x3", "xlna.xota.x4"]
    assert pick(devices, "xlna.xota.", kind="p", between=("xlna.xota.cs", "vdd")) == tail
    stage2 = pick(devices, "xlna.xota.", kind="n", between=("out", "0"))
    assert [device.path for device in stage2] == ["xlna.xota.x5", "xlna.xota.x6"]
    assert pick(devices, "xlna.xfb.xprn.", terminal="xlna.xn")[0].path == "xlna.xfb.xprn.x4"


def test_current_sign_follows_the_terminal_and_the_kind():
    forward = Device("n.a.nsg13_lv_pmos", "p", "xn", "g", "m", "m")
    flipped = Device("n.b.nsg13_lv_pmos", "p", "m", "g", "xn", "m")
    nmos = Device("n.c.nsg13_lv_nmos", "n", "xn", "g", "0", "0")
    values = {"n.a.nsg13_lv_pmos[ids]": 3e-12, "n.b.nsg13_lv_pmos[ids]": 3e-12,
              "n.c.nsg13_lv_nmos[ids]": 5e-12}
    # a conducting PMOS with positive ids drives current out of its drain
    assert current_into(forward, "xn", values) == -3e-12
    assert current_into(flipped, "xn", values) == 3e-12
    assert current_into(nmos, "xn", values) == 5e-12
    with pytest.raises(MeasureError):
        current_into(forward, "out", values)


def test_dc_figures_known_answer(devices):
    result = dc.figures(dc.groups(devices), operating_point())
    assert result["gate1_pa"] == pytest.approx(3.0)
    assert result["gate2_pa"] == pytest.approx(4.0)
    assert result["gm1_us"] == pytest.approx(30.0)
    assert result["id1_ua"] == pytest.approx(2.5)
    assert result["prn_pa"] == pytest.approx(-2.0)
    assert result["tail_margin_mv"] == pytest.approx(200.0)
    assert result["stage2_vdsat_mv"] == pytest.approx(150.0)
    assert result["trim_xn_pa"] == pytest.approx(1.5)
    assert result["trim_xp_pa"] == pytest.approx(0.25)
    assert result["blank_series_kohm"] == pytest.approx(4.0)
    # into ep: 0.1 pA from xsp, -0.6 pA into xrp and 0.1 pA from the dummy, so -0.4 pA; into inp -0.1 pA
    assert result["blank_leak_pa"] == pytest.approx(-0.4)


def test_dc_worst_device_in_both_orders(devices):
    chosen = dc.groups(devices)
    swapped = dc.figures(chosen, operating_point(tail=((-0.3, -0.1), (0.5, 0.1)), vdsat=(0.15, 0.12)))
    assert swapped["tail_margin_mv"] == pytest.approx(200.0)
    assert swapped["stage2_vdsat_mv"] == pytest.approx(150.0)


def test_blank_leak_takes_the_worst_net_of_either_sign(devices):
    values = operating_point()
    # 0.7 pA out of the xsn source into inn outweighs the -0.4 pA into ep
    values["n.xlna.xfb.xblank.xsn.nsg13_hv_nmos[ise]"] = -0.7e-12
    values["n.xlna.xfb.xblank.xsn.nsg13_hv_nmos[ide]"] = 0.7e-12
    assert dc.figures(dc.groups(devices), values)["blank_leak_pa"] == pytest.approx(0.7)


def test_dc_missing_value_fails(devices):
    values = operating_point()
    del values["n.xlna.xfb.xprn.x4.nsg13_lv_pmos[ids]"]
    with pytest.raises(MeasureError, match="no value printed"):
        dc.figures(dc.groups(devices), values)


def test_dc_missing_group_fails(devices):
    without_prn = [device for device in devices if ".xprn." not in device.name]
    with pytest.raises(MeasureError, match="PRn"):
        dc.groups(without_prn)


def test_dc_needs_the_signoff_environment():
    result = subprocess.run([sys.executable, "-m", "model.dc"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


def test_noise_parts_known_answer():
    parts = channel_noise_parts(CASES / "listing.txt", CASES / "noise_parts.txt")
    assert parts["pair_flicker_uv"] == pytest.approx(0.5)
    assert parts["pair_gate_uv"] == pytest.approx(math.sqrt(18) / 10)
    assert parts["pair_shot_uv"] == pytest.approx(math.sqrt(10) / 10)
    assert parts["pair_induced_uv"] == pytest.approx(math.sqrt(8) / 10)
    assert parts["pair_thermal_uv"] == pytest.approx(0.13)
    assert parts["shunts_uv"] == pytest.approx(1.0)
    assert parts["trims_uv"] == pytest.approx(0.5)
    # the series switches alone, the inn one listed with drain and source swapped
    assert parts["blank_series_uv"] == pytest.approx(0.5)


def test_repeated_noise_part_adds_in_power():
    # core and edge flicker under one name, in either order
    parts = parse_noise_parts("a_flicker = 3e-5\na_flicker = 4e-5\nb_flicker = 0\nb_flicker = 2e-5\n")
    assert parts["a_flicker"] == pytest.approx(5e-5)
    assert parts["b_flicker"] == pytest.approx(2e-5)


def test_noise_parts_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        channel_noise_parts(CASES / "listing.txt", tmp_path / "noise_parts.txt")
    (tmp_path / "noise_parts.txt").write_text("onoise_total = 1e-4\nnot a number line\n")
    with pytest.raises(MeasureError, match="inoise_total"):
        channel_noise_parts(CASES / "listing.txt", tmp_path / "noise_parts.txt")
    text = (CASES / "noise_parts.txt").read_text().replace(
        "onoise_total_n.xlna.xota.x1.nsg13_lv_pmos_idid", "garbled")
    (tmp_path / "noise_parts.txt").write_text(text)
    with pytest.raises(MeasureError, match="no noise part"):
        channel_noise_parts(CASES / "listing.txt", tmp_path / "noise_parts.txt")


def test_devices_loads_without_the_measurement_module():
    check = "import sys, model.devices; sys.exit('model.measure' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", check], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr or "model.devices imports model.measure"
