"""Leaf cells of the channel that a sign-off netlist leaves to their schematics, and the command benches' ngspice runs."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

from model.errors import MeasureError
from model.names import to_dotted, to_flat

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["kite_ota", "kite_caparray", "kite_pseudores", "kite_inputdc", "kite_servo",
              "kite_bias", "kite_vcm", "kite_blank"]


def drawn_cells(config=ROOT / "signoff" / "kite_lna.toml"):
    """The channel's cells that its configuration simulates from their layouts, its extracted core. The
    stimulator's cells, which it lists for the closed-loop bench, are not the channel's."""
    settings = tomllib.loads(Path(config).read_text())
    library = settings.get("library", {})
    own = {cell["name"]: cell for cell in settings.get("cell", [])}
    names = [name for name in dict.fromkeys(library.get("cells", []) + list(own))
             if name in LEAF_CELLS or name == "kite_lna"]
    return [name for name in names if own.get(name, {}).get("layout", library.get("layout"))]


DRAWN_CELLS = drawn_cells()
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def defined_cells(netlist):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    return {name.lower() for name in SUBCKT.findall(path.read_text(errors="replace"))}


def schematic_includes(netlist):
    """.include lines for the leaf cells that the netlist does not define.

    A cell's own configuration lists that cell alone, so its benches take the
    other cells from their schematics.
    """
    defined = defined_cells(netlist)
    return [f".include {ROOT / 'spice' / (cell + '.sp')}" for cell in LEAF_CELLS if cell not in defined]


def level_includes(netlist, levels):
    """.include lines for the level files (kite_feedback, kite_lna, fixtures) whose subcircuits the netlist
    does not define: the channel drawn whole is one extracted kite_lna, which its schematic must not replace."""
    defined = defined_cells(netlist)
    lines = []
    for level in levels:
        path = ROOT / level
        cells = defined_cells(path) if path.suffix == ".sp" else set()
        if cells and cells <= defined:
            continue
        lines.append(f".include {path}")
    return lines


INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def flat_channel(text):
    """Whether a deck includes the channel drawn whole, a kite_lna from a netlist other than its schematic."""
    schematic = (ROOT / "spice" / "kite_lna.sp").resolve()
    for included in INCLUDE.findall(text):
        path = Path(included)
        if path.suffix in (".spice", ".sp") and path.is_file() and path.resolve() != schematic \
                and "kite_lna" in defined_cells(path):
            return True
    return False


def inline_benches(text, base=None):
    """The deck with the project's bench files (nodesets, fixtures) written in, so that their names can be
    respelled. A relative include inside one of them is read from beside it."""
    benches = (ROOT / "benches").resolve()

    def inline(match):
        path = Path(match.group(1))
        if base is not None and not path.is_absolute():
            path = base / path
        if path.is_file() and path.resolve().parent == benches:
            return inline_benches(path.read_text(), path.resolve().parent)
        return match.group(0)
    return INCLUDE.sub(inline, text)


def ngspice(folder, name, text, bench):
    """Write a deck into the run folder, run it and return its log, failing on any ngspice error.

    On the channel drawn whole the deck's names below xlna are respelled for its flat netlist, and the
    log's back to the schematic's dotted names (model.names).
    """
    flat = flat_channel(text)
    if flat:
        text = to_flat(inline_benches(text))
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    print(f"{bench}: running ngspice on {name}", file=sys.stderr)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in output.lower().replace("errors", ""):
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    return to_dotted(output) if flat else output
