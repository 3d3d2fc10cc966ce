"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every finger of a MOS as its own device. The kit's sg13_lv and
sg13_hv wrappers take w as the total width and ng as the finger count, and
their narrow-width behaviour follows w/ng, so fingers of one width, length and
model between the same nets become one device with w summed and ng counted.
Junction areas and perimeters are summed on the net that each belongs to, and
every other line, parasitic capacitors included, is kept as it is.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: '{text}'")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def parse_device(line):
    """(name, nets, model, parameters) of a kit MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, separator, text = field.partition("=")
        if not separator:
            raise ValueError(f"unexpected field '{field}' in: {line.strip()}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1:5], fields[5].lower(), parameters


def device_nets(fields):
    """(model, nets) of an extracted device line's fields: four nets of a kit MOS, two of a capacitor unit,
    three of a resistor."""
    for count in (4, 3, 2):
        if len(fields) > count + 1 and "=" not in fields[count + 1] and (
                count == 4 and fields[5].lower() in MOS_MODELS or count == 2 and fields[3] == "cap_cmim"
                or count == 3 and fields[4] in ("rhigh", "rppd", "rsil")):
            return fields[count + 1].lower(), fields[1:count + 1]
    raise ValueError(f"unrecognised device: {' '.join(fields)}")


def group_key(nets, model, parameters):
    drain, gate, source, bulk = nets
    fingers = int(parameters.get("ng", "1"))
    finger = round(value(parameters["w"]) / fingers, 12)
    rest = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED + ("w", "ng")))
    return model, gate, bulk, frozenset((drain, source)), finger, rest


def merge(text, group_by=None):
    """The merged netlist text and the device counts before and after.

    group_by, given a device name, returns the part of the circuit that holds it, and only devices of
    one part are merged.
    """
    lines = text.splitlines()
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            continue
        name, nets, model, parameters = device
        key = group_key(nets, model, parameters) + ((group_by(name),) if group_by else ())
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append((name, nets, parameters))

    # write each group as one device where its first finger stood
    merged = {}
    for index, key in order:
        members = groups[key]
        name, (drain, gate, source, bulk), first = members[0]
        totals = dict.fromkeys(SUMMED, 0.0)
        width = 0.0
        fingers = 0
        for _, nets, parameters in members:
            swapped = nets[0] != drain
            width += value(parameters["w"])
            fingers += int(parameters.get("ng", "1"))
            for key_name in SUMMED:
                if key_name in parameters:
                    own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key_name] if swapped else key_name
                    totals[own] += value(parameters[key_name])
        fields = [name, drain, gate, source, bulk, key[0]]
        for key_name in SUMMED:
            if key_name in first:
                scale = 1e-12 if key_name in ("ad", "as") else 1e-6
                unit = "p" if key_name in ("ad", "as") else "u"
                fields.append(f"{key_name}={totals[key_name] / scale:.6g}{unit}")
        fields.append(f"w={width * 1e6:.6g}u")
        fields += [f"{key_name}={text}" for key_name, text in key[5]]
        fields.append(f"ng={fingers}")
        merged[index] = " ".join(fields)

    devices = sum(len(members) for members in groups.values())
    output = []
    for index, line in enumerate(lines):
        if index in merged:
            output.append(merged[index])
        elif parse_device(line) is None:
            output.append(line)
    return "\n".join(output) + "\n", devices, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"merge_fingers: {source}: no such netlist")
    try:
        text, before, after = merge(source.read_text())
    except ValueError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: {source}: no kit MOS device found")
    header = (f"* Generated by layout/merge_fingers.py from {source.name}: {before} extracted MOS fingers\n"
              f"* merged into {after} devices of summed width. Regenerate it with make extracted.\n")
    target.write_text(header + text)
    print(f"merge_fingers: {source.name}: {before} MOS fingers into {after} devices, {target}")


if __name__ == "__main__":
    main()
