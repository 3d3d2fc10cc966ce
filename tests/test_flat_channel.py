"""Tests of how the command benches tell the channel drawn whole and respell their decks for it."""

from conftest import ROOT
from model import cells

CASE = ROOT / "tests" / "cases" / "channel" / "extracted.spice"


def test_a_deck_of_the_flat_channel_is_told_from_one_of_the_schematic():
    assert cells.flat_channel(f"title\n.include {CASE}\n.include {ROOT / 'spice' / 'kite_ota.sp'}\n")
    assert not cells.flat_channel(f"title\n.include {ROOT / 'spice' / 'kite_lna.sp'}\n")
    assert not cells.flat_channel("title\n.include /nonexistent/kite_lna.spice\n")


def test_bench_files_are_written_in_with_their_own_includes(tmp_path):
    text = cells.inline_benches(f"title\n.include {ROOT / 'benches' / 'channel.inc'}\n.include {CASE}\n")
    # channel.inc and the electrodes that it includes from beside it are written in, the netlist is not
    assert ".include electrodes.inc" not in text and "vblank blank 0" in text
    assert "re1 src e1 10k noisy=0" in text
    assert f".include {CASE}" in text
