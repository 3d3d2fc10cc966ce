"""Tests of the drawn channel's flat netlist: the owners of its devices, the loop bench's copy and the names."""

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import channel_netlist  # noqa: E402
import loop_netlist  # noqa: E402
from model import names  # noqa: E402

CASES = ROOT / "tests" / "cases" / "channel"
SCHEMATIC = CASES / "schematic.sp"


@pytest.fixture(scope="module")
def built():
    return channel_netlist.build(CASES / "extracted.spice", [SCHEMATIC], CASES / "cells.txt")


def device_lines(text):
    """{name: fields} of the device lines of a netlist."""
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "xX"}


def test_each_device_is_named_by_the_instance_that_holds_it(built):
    text, before, after, counts = built
    found = device_lines(text)
    # inner nets name the owner, down to a stage inside kite_servo, whose net keeps its own underscore
    assert "xota_X0" in found and "xfb_xdc_X6" in found and "xfb_xservo_xtrim_X8" in found
    # nets that every cell shares take their owner from the table, a placed net from the cell drawn there
    assert "xota_X3" in found and "xfb_xdc_X5" in found and "xfb_xservo_X7" in found
    assert "xfb_xcap_X10" in found and "xvcm_X11" in found and "xdummy_X9" in found
    assert counts["xota"] == 5 and counts["xfb.xservo"] == 2
    # the nets keep the sign-off's spelling, which it gives the benches' probes too
    assert found["xfb_xservo_xtrim_X8"][1:5] == ["xfb_vshn", "xfb_xservo_xtrim_in_1", "vss", "vss"]


def test_fingers_merge_within_an_owner_only(built):
    text, before, after, counts = built
    found = device_lines(text)
    assert (before, after) == (10, 9)
    assert "xota_X2" not in found
    assert "w=20u" in found["xota_X1"] and "ng=2" in found["xota_X1"]
    # the parasitics and the sign-off's shunt on a floating net are kept as they are
    for line in ("Cw0 out xn 2e-15", "Cw1 xfb_vshn vss 3e-15", "Rfloat0 net_n10_50_20_25 0 1e15"):
        assert line in text.splitlines()


def test_an_owner_given_wrongly_stops_the_build(tmp_path, monkeypatch):
    # the load of the OTA's second stage given to kite_inputdc leaves the OTA one finger short
    owners = dict(channel_netlist.OWNERS)
    owners[("sg13_lv_pmos", ("out", "vbp", "vdd"))] = "xfb.xdc"
    monkeypatch.setattr(channel_netlist, "OWNERS", owners)
    with pytest.raises(channel_netlist.NetlistError, match=r"xota \(kite_ota\).*fewer"):
        channel_netlist.build(CASES / "extracted.spice", [SCHEMATIC], CASES / "cells.txt")


def test_a_device_of_no_known_owner_fails(tmp_path):
    case = tmp_path / "extracted.spice"
    case.write_text((CASES / "extracted.spice").read_text().replace(
        "X3 vdd vbp out vdd", "X3 vdd vbn out vdd"))
    with pytest.raises(channel_netlist.NetlistError, match="no owner for sg13_lv_pmos on out, vbn, vdd"):
        channel_netlist.build(case, [SCHEMATIC], CASES / "cells.txt")


def test_a_placed_net_outside_every_cell_fails(tmp_path):
    case = tmp_path / "extracted.spice"
    case.write_text((CASES / "extracted.spice").read_text().replace("net_n10_50_20_25", "net_n900_00_20_25"))
    with pytest.raises(channel_netlist.NetlistError, match="lies in no drawn cell"):
        channel_netlist.build(case, [SCHEMATIC], CASES / "cells.txt")


def test_missing_and_garbled_inputs_fail(tmp_path):
    script = ROOT / "layout" / "channel_netlist.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(CASES / "cells.txt"),
                              str(tmp_path / "out.spice"), str(SCHEMATIC)], capture_output=True, text=True)
    assert missing.returncode != 0 and "no such file" in missing.stderr
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\nX0 a b c d sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(channel_netlist.NetlistError, match="no .subckt kite_lna"):
        channel_netlist.build(garbled, [SCHEMATIC], CASES / "cells.txt")
    places = tmp_path / "cells.txt"
    places.write_text("xcap 0 0 100 100\n")
    with pytest.raises(channel_netlist.NetlistError, match="no place for"):
        channel_netlist.build(CASES / "extracted.spice", [SCHEMATIC], places)


def test_loop_copy_opens_each_loop_at_the_cells_ports(built):
    text, moved = loop_netlist.split(built[0])
    found = device_lines(text)
    assert text.splitlines()[1].split()[:2] == [".subckt", "kite_lna_loop"]
    # the OTA's devices on out move to om, the array's C2n and the route's capacitance stay on out
    assert found["xota_X3"][3] == "om" and found["xota_X4"][1] == "om"
    assert found["xfb_xcap_X10"][1:3] == ["xn", "out"] and "Cw0 out xn 2e-15" in text
    # kite_inputdc's side of each trim net moves to sg and pg, the servo's side and the route to ss and ps
    assert found["xfb_xdc_X6"][2] == "sg" and found["xfb_xservo_xtrim_X8"][1] == "ss"
    assert found["xfb_xdc_X5"][2] == "pg" and found["xfb_xservo_X7"][1] == "ps"
    assert "Cw1 ss vss 3e-15" in text
    assert moved == {"out": 2, "xfb_vshn": 1, "xfb_vsg": 1}


def test_loop_copy_fails_without_a_side_to_move(built):
    with pytest.raises(loop_netlist.LoopError, match="no device of xota on out"):
        loop_netlist.split(built[0].replace(" om ", " ").replace("xota_X3 vdd vbp out", "xota_X3 vdd vbp ob")
                           .replace("xota_X4 out", "xota_X4 ob"))
    with pytest.raises(loop_netlist.LoopError, match="no .subckt kite_lna"):
        loop_netlist.split("* nothing\n")


def test_a_device_line_of_no_known_kind_stops_both_tools(built, tmp_path):
    # a MOS of a model outside the kit's four, as a garbled extraction would give
    garbled = built[0].replace("sg13_lv_pmos", "nokit_pmos", 1)
    with pytest.raises(ValueError, match="unrecognised device"):
        loop_netlist.split(garbled)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text((CASES / "extracted.spice").read_text().replace("sg13_lv_nmos", "nokit_nmos", 1))
    with pytest.raises(ValueError, match="unrecognised device"):
        channel_netlist.build(extracted, [SCHEMATIC], CASES / "cells.txt")


@pytest.fixture(scope="module")
def tree():
    return names.hierarchy(names.subcircuits([SCHEMATIC]))


def test_names_respell_between_the_schematic_and_the_flat_netlist(tree):
    cases = {"xlna.xfb.xservo.xtrim.in_1": "xlna.xfb_xservo_xtrim_in_1", "xlna.xp": "xlna.xp",
             "xlna.xota.n1": "xlna.xota_n1",
             "@n.xlna.xota.x6.nsg13_lv_pmos[ids]": "@n.xlna.xota_x6.nsg13_lv_pmos[ids]"}
    for dotted, flat in cases.items():
        assert names.to_flat(dotted, tree) == flat
        assert names.to_dotted(flat, tree) == dotted
    # a dotted name and a name of another instance stay as they are
    text = "print v(xlna.xfb.vsg) v(out) v(xlnb.x_y)"
    assert names.to_dotted(text, tree) == text


def test_a_schematic_without_the_channel_fails(tmp_path):
    other = tmp_path / "other.sp"
    other.write_text(".subckt nokit_cell a b\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt kite_lna"):
        names.hierarchy(names.subcircuits([other]))


def test_flat_devices_are_named_as_the_listing_names_them(built, tmp_path):
    from model.devices import flat_channel_devices
    from model.errors import MeasureError
    netlist = tmp_path / "cells.spice"
    netlist.write_text(built[0])
    bench = tmp_path / "electrodes.inc"
    bench.write_text("* fixture\nxlna inp inn out blank vdd 0 kite_lna\n")
    devices = {device.name: device for device in flat_channel_devices(netlist, bench)}
    load = devices["n.xlna.xota.x3.nsg13_lv_pmos"]
    # the subcircuit's ports take the bench's nodes, the inner nets their dotted schematic paths
    assert (load.kind, load.drain, load.gate, load.source, load.bulk) == ("p", "vdd", "xlna.vbp", "out", "vdd")
    stage = devices["n.xlna.xfb.xservo.xtrim.x8.nsg13_lv_nmos"]
    assert (stage.drain, stage.gate, stage.source) == ("xlna.xfb.vshn", "xlna.xfb.xservo.xtrim.in_1", "0")
    assert stage.path == "xlna.xfb.xservo.xtrim.x8" and len(devices) == 9
    bench.write_text("* no channel here\n")
    with pytest.raises(MeasureError, match="no xlna instance"):
        flat_channel_devices(netlist, bench)
    with pytest.raises(MeasureError, match="no such file"):
        flat_channel_devices(tmp_path / "none.spice", bench)
