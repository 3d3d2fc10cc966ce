"""Leaf cells of the channel that a sign-off netlist leaves to their schematics."""

import re
from pathlib import Path

from model.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["kite_ota", "kite_caparray", "kite_pseudores", "kite_inputdc", "kite_servo",
              "kite_bias", "kite_vcm", "kite_blank"]
# the leaf cells that the channel simulates from their layouts, the channel's extracted core
DRAWN_CELLS = ["kite_caparray", "kite_ota", "kite_pseudores", "kite_bias", "kite_vcm"]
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
