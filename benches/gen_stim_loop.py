#!/usr/bin/env python3
"""Write the stimulator pump with a Tian probe at each amplifier's output and at the null's hold, for the loop bench."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "kite_stimpump.sp"
TARGET = ROOT / "benches" / "stim_loop_pump.inc"
# each probed cell's ports, and the one that it drives, which is opened
PROBED = {"kite_stimamp": (["inp", "inn", "out", "en", "nulp", "nuln", "gp", "gn", "vb", "vdd", "vss"], "out"),
          "kite_stimnull": (["drive", "stim", "hold", "ret", "az", "en", "vb", "vdd", "vss"], "hold")}
# The wake keeper is held open in the copy, so that the bench shorts the load with resistors of its own
# while az is high, at the keeper's resistance at tt and at slow_cold, whatever the corner.
HELD_OPEN = {"xkwn": ("wks", "vss"), "xkwp": ("wkbs", "vdd")}
# The servo wakes with az in the copy, as it is awake in the pump only before the cathodic phase.
WAKES_WITH_AZ = {"kite_stimnull": "en"}
# An amplifier's Miller capacitors run from its output to these ports of its own, and their output plates
# move behind the probe with the output, or the probe would open the Miller loops too.
MILLER = {"kite_stimamp": ("gp", "gn")}


def pump_body(text):
    """The lines of the subcircuit kite_stimpump, its .subckt line first, without .ends."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+kite_stimpump\s", line)), None)
    if start is None:
        sys.exit(f"gen_stim_loop: no .subckt kite_stimpump in {SOURCE}")
    end = next((i for i in range(start, len(lines)) if lines[i].startswith(".ends")), None)
    if end is None:
        sys.exit(f"gen_stim_loop: kite_stimpump in {SOURCE} has no .ends")
    return lines[start:end]


def probed(body):
    """The pump's lines with each probed cell's output moved to a node of its own behind a probe."""
    header = body[0].split()
    out = [".subckt kite_stimpump_probe " + " ".join(header[2:])]
    amplifiers = []
    held = set()
    # each Miller port's node: the probed output that its capacitor's plate leaves, and that output's probe node
    miller = {}
    moved = 0
    for line in body[1:]:
        device = line.split(";")[0].split()
        cell = next((name for name in PROBED if name in device), None) if device else None
        if device and device[0].lower().startswith("x") and cell:
            names, opened = PROBED[cell]
            ports = device[1:device.index(cell)]
            if len(ports) != len(names):
                sys.exit(f"gen_stim_loop: {device[0]} has {len(ports)} ports, {cell} has {len(names)}")
            name = device[0][1:]
            node = ports[names.index(opened)]
            for port in MILLER.get(cell, ()):
                miller[ports[names.index(port)]] = (node, f"a_{name}")
            ports[names.index(opened)] = f"a_{name}"
            if cell in WAKES_WITH_AZ:
                ports[names.index(WAKES_WITH_AZ[cell])] = ports[names.index("az")]
            out.append(" ".join([device[0], *ports, *device[device.index(cell):]]))
            amplifiers.append((name, node))
        elif device and "cap_cmim" in device and device[2] in miller:
            output, probe = miller[device[2]]
            if device[1] != output:
                sys.exit(f"gen_stim_loop: {device[0]} on {device[2]} runs from {device[1]}, not from {output}")
            comment = line.split(";", 1)[1:]
            out.append(" ".join([device[0], probe, *device[2:]]) + (f" ;{comment[0]}" if comment else ""))
            moved += 1
        elif device and device[0] in HELD_OPEN:
            gate, rail = HELD_OPEN[device[0]]
            if device[2] != gate:
                sys.exit(f"gen_stim_loop: {device[0]}'s gate is {device[2]}, not {gate}")
            out.append(" ".join([device[0], device[1], rail, *device[3:]]))
            held.add(device[0])
        else:
            out.append(line)
    if not amplifiers:
        sys.exit(f"gen_stim_loop: no {' or '.join(PROBED)} in kite_stimpump")
    if moved != len(miller):
        sys.exit(f"gen_stim_loop: {len(miller)} Miller ports, but {moved} capacitors on them")
    if held != set(HELD_OPEN):
        sys.exit(f"gen_stim_loop: no {' or '.join(sorted(set(HELD_OPEN) - held))} in kite_stimpump")

    # probes
    out.append("")
    out.append("* probes, each between a probed cell and the node that it drives")
    for name, node in amplifiers:
        out.append(f"vp_{name} a_{name} {node} dc 0 ac 0")
        out.append(f"ip_{name} 0 a_{name} dc 0 ac 0")

    # While en is high and az low the hold floats, and Newton finds no operating point with it floating.
    # Against 1 TOhm the operating point at fast_hot had the hold 55 mV from ret and the pump 70 uA over its
    # full scale; against 1 GOhm the hold sits 2.9 mV from ret there, and the pole at 21 Hz with 7.6 pF
    # sits four decades under the lowest crossover.
    out.append("* the hold at ret, with no correction, while the bench holds az low; 1 GOhm against its 7.6 pF")
    out.append("rhold_dc hold ret 1G")
    out.append(".ends")
    return out, [name for name, _ in amplifiers]


def main():
    print(f"gen_stim_loop: reading {SOURCE.relative_to(ROOT)}")
    lines, names = probed(pump_body(SOURCE.read_text()))
    header = [f"* Generated by benches/gen_stim_loop.py from spice/kite_stimpump.sp. Do not edit.",
              f"* The probed cells: {' '.join(names)}. The wake keeper is held open."]
    TARGET.write_text("\n".join(header + lines) + "\n")
    print(f"gen_stim_loop: wrote {TARGET.relative_to(ROOT)} with {len(names)} probes")


if __name__ == "__main__":
    main()
