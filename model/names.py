"""Names of the channel's nodes and devices on the schematic and on the flat netlist of the channel drawn whole.

On the schematic a node below the channel's instance xlna is named by its
dotted path (xlna.xfb.xservo.sum). signoff extracts the channel drawn whole
flat and joins the path with underscores (xlna.xfb_xservo_sum), and respells
the plain decks' probes to match; layout/channel_netlist.py names each device
in the same way (xlna.xota_x6). The measurement code keeps the dotted names,
and these functions respell what it writes to ngspice and what it reads back.
A path is split by walking the schematic's instance names level by level, so
that a net whose own name holds an underscore keeps it.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "kite_lna"
SCHEMATICS = [ROOT / "spice" / f"{cell}.sp" for cell in
              ("kite_lna", "kite_feedback", "kite_ota", "kite_caparray", "kite_pseudores", "kite_inputdc",
               "kite_servo", "kite_bias", "kite_vcm", "kite_blank")]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends", re.IGNORECASE)
# a name below the channel's instance, also inside a device name such as @n.xlna.xota_x6.nsg13_lv_pmos[ids]
BELOW = re.compile(r"(?<![A-Za-z0-9_])xlna\.([A-Za-z0-9_.#]+)")


def subcircuits(paths):
    """{subckt: (ports, [(instance, cell, nets, parameters)])} of schematic files, in lower case."""
    cells = {}
    current = None
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].strip()
            match = SUBCKT.match(line)
            if match:
                current = match.group(1).lower()
                cells[current] = (match.group(2).lower().split(), [])
                continue
            if ENDS.match(line):
                current = None
                continue
            if current and line.lower().startswith("x"):
                fields = line.lower().split()
                plain = [field for field in fields[1:] if "=" not in field]
                parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                cells[current][1].append((fields[0], plain[-1], plain[:-1], parameters))
    return cells


def hierarchy(cells, cell=TOP):
    """{instance: (cell, children)} below a cell, for the instances of subcircuits that the files define."""
    if cell not in cells:
        raise ValueError(f"no .subckt {cell} in the schematic files")
    return {name: (child, hierarchy(cells, child)) for name, child, _, _ in cells[cell][1] if child in cells}


def dotted(name, tree):
    """(instance path, dotted name) of a flat name, walking the instance names level by level."""
    path = []
    rest = name
    level = tree
    while True:
        for instance in sorted(level, key=len, reverse=True):
            if rest.startswith(instance + "_"):
                path.append(instance)
                rest = rest[len(instance) + 1:]
                level = level[instance][1]
                break
        else:
            return ".".join(path), ".".join(path + [rest])


def flat(path, tree):
    """The flat spelling of a dotted name below xlna: its instances and the name after them joined with
    underscores, and what lies below that (a device's inner model) kept dotted."""
    parts = path.split(".")
    taken = []
    level = tree
    while parts and parts[0] in level:
        taken.append(parts[0])
        level = level[parts.pop(0)][1]
    if parts:
        taken.append(parts.pop(0))
    return "_".join(taken) + "".join("." + part for part in parts)


_TREE = {}


def channel_tree():
    """The schematic's instance tree below kite_lna, read once."""
    if not _TREE:
        _TREE.update(hierarchy(subcircuits(SCHEMATICS)))
    return _TREE


def to_flat(text, tree=None):
    """Text with every name below xlna in the flat netlist's spelling."""
    tree = channel_tree() if tree is None else tree
    return BELOW.sub(lambda match: "xlna." + flat(match.group(1), tree), text)


def to_dotted(text, tree=None):
    """Text with every flat name below xlna in its dotted schematic spelling; dotted names stay as they are."""
    tree = channel_tree() if tree is None else tree

    def respell(match):
        first, separator, rest = match.group(1).partition(".")
        return "xlna." + dotted(first, tree)[1] + separator + rest
    return BELOW.sub(respell, text)
