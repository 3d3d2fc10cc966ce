"""The drawn channel's flat extracted netlist, with each device named by the instance that holds it and merged fingers.

signoff extracts kite_lna flat and names each net by the schematic's path with
underscores (x1/n becomes x1_n), the spelling that it also gives the benches'
probes and nodesets. The devices, though, are numbered (X12). This script puts
each device under the schematic instance that holds it, in the same spelling
(xota_X12, xfb_xservo_xtrim_X26), so that the benches can pick a cell's
devices as on the schematic. A device's owner is the deepest instance among its nets' paths; a device
whose nets are all shared between cells (an input shunt, a por switch, a bias
diode) takes its owner from OWNERS below, and a net that signoff could not name
(net_X_Y, a resistor's inner node) from the leaf cell drawn at X Y. Parallel
fingers are then merged within each owner as layout/merge_fingers.py does for
a leaf cell, and each leaf instance's fingers are checked against its
schematic, so that an owner given wrongly stops the build.
"""

import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from merge_fingers import MOS_MODELS, device_nets, merge, parse_device, value  # noqa: E402
from model.names import dotted, hierarchy, subcircuits  # noqa: E402

TOP = "kite_lna"
# leaf instances of the channel, by layout instance name, with their schematic paths and cells
LEAVES = {"xota": ("xota", "kite_ota"), "xcap": ("xfb.xcap", "kite_caparray"),
          "xprp": ("xfb.xprp", "kite_pseudores"), "xprn": ("xfb.xprn", "kite_pseudores"),
          "xdc": ("xfb.xdc", "kite_inputdc"), "xservo": ("xfb.xservo", "kite_servo"),
          "xblank": ("xfb.xblank", "kite_blank"), "xbias": ("xbias", "kite_bias"), "xvcm": ("xvcm", "kite_vcm")}
# devices whose every net is shared between cells, by model and their nets, with the instance that holds them
OWNERS = {
    ("sg13_lv_pmos", ("out", "vbp", "vdd")): "xota",                  # the OTA's second-stage load
    ("sg13_lv_pmos", ("vss", "xfb.vsg", "xp")): "xfb.xdc",            # the shunt on xp
    ("sg13_lv_pmos", ("vss", "xfb.vsg", "xn")): "xfb.xdc",            # the shunt on xn
    ("sg13_lv_nmos", ("por", "vcm", "vss", "xp")): "xfb.xdc",         # the por switch on xp
    ("sg13_lv_nmos", ("por", "vcm", "vss", "xn")): "xfb.xdc",         # the por switch on xn
    ("sg13_lv_nmos", ("por", "vsh", "vss", "xfb.vsg")): "xfb.xservo",  # the centring hold at vsh
    ("sg13_lv_nmos", ("por", "vss", "xfb.vbal", "xfb.vshn")): "xfb.xservo",  # the trim hold at vbal
    ("cap_cmim", ("vcm", "xfb.vshn")): "xfb.xservo",                  # the trim's output filter
    ("cap_cmim", ("vcm", "xfb.vsg")): "xfb.xservo",                   # the centring loop's output filter
    ("cap_cmim", ("vcm", "vss")): "xvcm",                             # vcm's decoupling
    ("cap_cmim", ("vdd", "vss")): "xbias",                            # the supply's decoupling
    ("cap_cmim", ("vcm", "xp")): "xfb.xcap",                          # C2p
    ("cap_cmim", ("out", "xn")): "xfb.xcap",                          # C2n
    ("cap_cmim", ("xfb.ep", "xp")): "xfb.xcap",                       # C1p
    ("cap_cmim", ("xfb.en", "xn")): "xfb.xcap",                       # C1n
    ("sg13_lv_pmos", ("vbp", "vdd")): "xbias",                        # the vbp diode
    ("sg13_lv_pmos", ("vbn", "vbp", "vdd")): "xbias",                 # the vbn branch
    ("sg13_lv_nmos", ("vbn", "vss")): "xbias",                        # the vbn diode
    ("sg13_lv_nmos", ("vbn", "vpr", "vss")): "xbias",                 # the pseudo-resistor bias sink
    ("sg13_lv_nmos", ("vbn", "vcm", "vss")): "xvcm",                  # the follower's sink
    ("sg13_lv_pmos", ("vcm", "vsh")): "xvcm",                         # the replica shunt
}
# dummies with every terminal on one supply, and the dummy capacitor units of the array
DUMMY_OWNER = {"vss": "xdummy", "vdd": "xdummy"}
DUMMY_CAP = "xfb.xcap"
NET_AT = re.compile(r"^net_(n?)(\d+)_(\d+)_(n?)(\d+)_(\d+)$")


class NetlistError(Exception):
    pass


def flat(path):
    """A dotted instance path in the sign-off's spelling of the flat netlist."""
    return path.replace(".", "_")


def owner_path(name):
    """The dotted path of the instance that holds a renamed device, from its name."""
    for leaf, _ in sorted(LEAVES.values(), key=lambda item: -len(item[0])):
        if name.startswith(flat(leaf) + "_"):
            return leaf
    if name.startswith(DUMMY_OWNER["vss"] + "_"):
        return DUMMY_OWNER["vss"]
    raise NetlistError(f"device {name} is under no leaf instance")


def net_position(net):
    """(x, y) in um of a net that signoff named by its place, or None."""
    match = NET_AT.match(net)
    if not match:
        return None
    sx, xi, xf, sy, yi, yf = match.groups()
    x = float(f"{xi}.{xf}") * (-1 if sx else 1)
    y = float(f"{yi}.{yf}") * (-1 if sy else 1)
    return x, y


def read_places(path):
    """{layout instance: (x0, y0, x1, y1)} written by layout/kite_lna.tcl."""
    places = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 5:
            raise NetlistError(f"{path}: unexpected line '{line}'")
        places[fields[0]] = tuple(float(field) for field in fields[1:])
    missing = set(LEAVES) - set(places)
    if missing:
        raise NetlistError(f"{path}: no place for {', '.join(sorted(missing))}")
    return places


def in_leaf(path):
    """Whether an instance path lies at or below one of the leaf instances."""
    return any(path == leaf or path.startswith(leaf + ".") for leaf, _ in LEAVES.values())


def shorted(nets):
    """Whether a MOS's drain, gate and source are one net, a dummy that LVS drops."""
    return len(set(nets[:3])) == 1


def owner_of(model, nets, paths, places):
    """The instance path that holds a device, from its nets."""
    # a net of a level above the leaf cells (kite_feedback's vsg) says nothing of the device's cell
    inner = [path for path in paths if in_leaf(path)]
    if inner:
        return max(inner, key=lambda path: path.count(".") + 1)
    for net in nets:
        place = net_position(net)
        if place:
            x, y = place
            for name, (x0, y0, x1, y1) in places.items():
                if x0 <= x <= x1 and y0 <= y <= y1:
                    return LEAVES[name][0]
            raise NetlistError(f"net {net} lies in no drawn cell")
    names = tuple(sorted(set(nets)))
    if (model, names) in OWNERS:
        return OWNERS[(model, names)]
    if len(names) == 1 and names[0] in DUMMY_OWNER:
        return DUMMY_CAP if model == "cap_cmim" else DUMMY_OWNER[names[0]]
    raise NetlistError(f"no owner for {model} on {', '.join(names)}; add it to OWNERS")


def rename(text, tree, ports, places):
    """The netlist with each device named by its owner, and the owner of each renamed device."""
    lines = []
    owners = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            lines.append(line)
            continue
        if fields[0][0] in "CcRr":
            # parasitic capacitors, and the sign-off's shunts on floating nets
            lines.append(line)
            continue
        model, nets = device_nets(fields)
        paths, names = zip(*[("", net) if net in ports else dotted(net, tree) for net in nets])
        owner = owner_of(model, names, paths, places)
        name = f"{flat(owner)}_{fields[0]}"
        owners[name] = (owner, model)
        lines.append(" ".join([name, *nets, *fields[len(nets) + 1:]]))
    return "\n".join(lines) + "\n", owners


def fingers(cells, cell, tree_cell=None):
    """Counter of (model, l, finger width) -> fingers of the kit MOS devices under a schematic cell."""
    total = Counter()
    for _, child, nets, parameters in cells[cell][1]:
        if child in MOS_MODELS and not shorted(nets):
            count = int(parameters.get("ng", "1")) * int(parameters.get("m", "1"))
            finger = round(value(parameters["w"]) / int(parameters.get("ng", "1")), 12)
            total[(child, round(value(parameters["l"]), 12), finger)] += count
        elif child in cells:
            total += fingers(cells, child)
    return total


def check_owners(text, cells):
    """Fail unless each leaf instance holds the MOS fingers of its schematic."""
    found = {}
    for line in text.splitlines():
        device = parse_device(line)
        if device is None or shorted(device[1]):
            continue
        name, _, model, parameters = device
        ng = int(parameters.get("ng", "1"))
        key = (model, round(value(parameters["l"]), 12), round(value(parameters["w"]) / ng, 12))
        found.setdefault(owner_path(name), Counter())[key] += ng
    problems = []
    for path, cell in LEAVES.values():
        want = fingers(cells, cell)
        have = found.get(path, Counter())
        if have != want:
            extra = have - want
            short = want - have
            problems.append(f"{path} ({cell}): {dict(extra) or 'nothing'} more and {dict(short) or 'nothing'} fewer "
                            f"than its schematic")
    if problems:
        raise NetlistError("; ".join(problems))


def build(extracted, schematics, places_path):
    cells = subcircuits(schematics)
    if TOP not in cells:
        raise NetlistError(f"no .subckt {TOP} in the schematic files")
    tree = hierarchy(cells)
    text = Path(extracted).read_text()
    match = re.search(r"^\s*\.subckt\s+kite_lna\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NetlistError(f"{extracted}: no .subckt {TOP}")
    ports = set(match.group(1).split())
    renamed, owners = rename(text, tree, ports, read_places(places_path))
    merged, before, after = merge(renamed, group_by=owner_path)
    check_owners(merged, cells)
    counts = Counter(next((path for path, _ in LEAVES.values() if owner == path or owner.startswith(path + ".")),
                          owner) for owner, _ in owners.values())
    return merged, before, after, counts


def main():
    if len(sys.argv) < 5:
        sys.exit("usage: channel_netlist.py EXTRACTED.spice PLACES.txt OUTPUT.spice SCHEMATIC.sp ...")
    extracted, places, target, schematics = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4:]
    for path in [extracted, places, *map(Path, schematics)]:
        if not path.is_file():
            sys.exit(f"channel_netlist: {path}: no such file")
    try:
        text, before, after, counts = build(extracted, schematics, places)
    except (NetlistError, ValueError) as error:
        sys.exit(f"channel_netlist: {error}")
    header = (f"* Generated by layout/channel_netlist.py from {extracted.name}: the drawn channel extracted flat,\n"
              f"* with each device named by the instance that holds it and {before} MOS fingers merged into\n"
              f"* {after} devices within each leaf instance. Regenerate it with make extracted.\n")
    target.write_text(header + text)
    print(f"channel_netlist: {extracted.name}: {before} MOS fingers into {after} devices; devices by instance: "
          + ", ".join(f"{name} {count}" for name, count in sorted(counts.items())))


if __name__ == "__main__":
    main()
