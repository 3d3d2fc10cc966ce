"""Readers of a configuration's include, as one path or as a list."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import gen_nodeset  # noqa: E402
import gen_stim_nodeset  # noqa: E402
import tables  # noqa: E402

CORNER = """
[[corner]]
name = "{name}"
process = "tt"
vdd = {vdd}
temp = 27
"""
ROW = """
[[spec]]
name = "{name}"
figure = "bench.{name}"
max = 1
"""


def project(tmp_path, include):
    """A configuration under signoff/ that includes two files, one with two corners, one with a row."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "first.limits.toml").write_text(CORNER.format(name="tt", vdd=1.2) + CORNER.format(name="slow_cold", vdd=1.08)
                                              + CORNER.format(name="fast_hot", vdd=1.32) + ROW.format(name="locked"))
    (folder / "second.limits.toml").write_text(ROW.format(name="added"))
    (folder / "top.toml").write_text(f"include = {include}\n[spice]\noptions = \"gmin=1e-15\"\n" + ROW.format(name="own"))
    return folder / "top.toml"


@pytest.mark.parametrize("include", ['"signoff/first.limits.toml"',
                                     '["signoff/first.limits.toml", "signoff/second.limits.toml"]',
                                     '["signoff/second.limits.toml", "signoff/first.limits.toml"]'])
def test_corners_from_a_path_or_a_list(tmp_path, monkeypatch, include):
    config = project(tmp_path, include)
    monkeypatch.setattr(gen_nodeset, "ROOT", tmp_path)
    assert sorted(gen_nodeset.included_corners(config)) == ["fast_hot", "slow_cold", "tt"]
    monkeypatch.setattr(gen_stim_nodeset, "CONFIG", config)
    monkeypatch.setattr(gen_stim_nodeset, "ROOT", tmp_path)
    options, chosen = gen_stim_nodeset.corners()
    assert options == "gmin=1e-15"
    assert [corner["name"] for corner in chosen] == list(gen_stim_nodeset.CORNERS)


def test_rows_of_every_listed_file(tmp_path, monkeypatch):
    project(tmp_path, '["signoff/first.limits.toml", "signoff/second.limits.toml"]')
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    rows, corners = tables.rows_of("top")
    assert sorted(row["name"] for row in rows) == ["added", "locked", "own"]
    assert corners == ["tt", "slow_cold", "fast_hot"]


def test_a_missing_included_file_fails(tmp_path, monkeypatch):
    config = project(tmp_path, '["signoff/first.limits.toml", "signoff/absent.limits.toml"]')
    monkeypatch.setattr(gen_nodeset, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        gen_nodeset.included_corners(config)
