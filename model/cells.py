"""Leaf cells of the channel that a sign-off netlist leaves to their schematics, and the command benches' ngspice runs."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

from model.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["kite_ota", "kite_caparray", "kite_pseudores", "kite_inputdc", "kite_servo",
              "kite_bias", "kite_vcm", "kite_blank"]


def drawn_cells(config=ROOT / "signoff" / "kite_lna.toml"):
    """The leaf cells that the channel's configuration simulates from their layouts, its extracted core."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout")]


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


def ngspice(folder, name, text, bench):
    """Write a deck into the run folder, run it and return its log, failing on any ngspice error."""
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    print(f"{bench}: running ngspice on {name}", file=sys.stderr)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in output.lower().replace("errors", ""):
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    return output
