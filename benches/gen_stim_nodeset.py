#!/usr/bin/env python3
"""Write the stimulator's nodesets from its operating points at tt, slow_cold and fast_hot."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from spicelib import RawRead

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from gen_nodeset import corner_libs, included_corners  # noqa: E402
CONFIG = ROOT / "signoff" / "kite_stim.toml"
BUILD = ROOT / "build" / "nodeset_stim"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
# One corner for each supply. A nodeset chooses its value by vdd and the bench's state, so slow_hot starts from slow_cold's.
CORNERS = ("slow_cold", "tt", "fast_hot")
# the supply between the corners' levels, for the nodesets' choice
SPLITS = (1.14, 1.26)
BENCH = ROOT / "benches" / "stim_loop.sp"
# The loop bench runs in two states, chosen by its parameter nulling: the cathodic phase, and the null's
# while az is high, which it takes with alterparam and reset. Its nodesets choose by that parameter too.
STATE = re.compile(r"^\.param\s+nulling=0\s*$", re.M)
# every cell of the stimulator and its levels, from their schematics
CELLS = [ROOT / "benches" / "stim_cells.inc"]

# A bench's own lines ahead of its .control block give its circuit, less its include of these nodesets.
SELF = re.compile(r"^\.include\s+\$ROOT/benches/nodeset_stim\w*\.inc\s*$", re.M)
# the stimulator asleep with every logic input low, as the closed-loop bench finds it at its operating point
ASLEEP = """kite-spike stimulator asleep
{includes}
vdd vdd 0 {{vdd}}
xstim stim ret 0 0 0 0 0 0 0 0 0 0 vdd 0 kite_stim
cload stim ret 1u
"""
# The power-on reset's latch settled, as it is from 53 us after power-up: ramp at vdd, trip and por low.
SETTLED = (("xbias.ramp", "vdd"), ("xbias.trip", "0"), ("xbias.porb", "vdd"), ("por", "0"))
# each circuit's nodeset file, node prefix, description and, for the loop bench, its state nulling
TARGETS = {
    "loop": (ROOT / "benches" / "nodeset_stim_loop.inc", "", "the loop bench, the pump at full scale into 1.2 kOhm", 0),
    "loop_null": (ROOT / "benches" / "nodeset_stim_loop.inc", "", "the loop bench, the null's servo awake into 13 Ohm", 1),
    "asleep": (ROOT / "benches" / "nodeset_stim.inc", "xstim.", "kite_stim asleep with every logic input low", None),
}


def corners():
    """The configuration's simulator options and its corners by name."""
    config = tomllib.loads(CONFIG.read_text())
    found = included_corners(CONFIG)
    missing = [name for name in CORNERS if name not in found]
    if missing:
        sys.exit(f"gen_stim_nodeset: no corner {', '.join(missing)} in the files that {CONFIG.relative_to(ROOT)} includes")
    return config["spice"]["options"], [found[name] for name in CORNERS]


def loose(options):
    """The configuration's options with gmin at ngspice's default, for the start of an operating point."""
    if not re.search(r"\bgmin=\S+", options):
        sys.exit(f"gen_stim_nodeset: the configuration's options set no gmin: {options}")
    return re.sub(r"\bgmin=\S+", "gmin=1e-12", options)


def committed(kind):
    """The nodesets written before, as a start, or none."""
    return TARGETS[kind][0] if TARGETS[kind][0].is_file() else None


def circuit(kind):
    nulling = TARGETS[kind][3]
    if nulling is not None:
        head = SELF.sub("", BENCH.read_text().split("\n.control", 1)[0]).replace("$ROOT", str(ROOT))
        if not STATE.search(head):
            sys.exit(f"gen_stim_nodeset: {BENCH} has no line .param nulling=0")
        head = STATE.sub(f".param nulling={nulling}", head)
        # the cells that the sign-off supplies to the bench
        title, rest = head.split("\n", 1)
        added = [f".include {path}" for path in CELLS if str(path.relative_to(ROOT)) not in rest]
        return "\n".join([title, *added, rest])
    return ASLEEP.format(includes="\n".join(f".include {path}" for path in CELLS))


def deck(kind, options, corner, seed=None):
    lines = circuit(kind).splitlines()
    if seed:
        lines[1:1] = [f".include {seed}"]
    lines[1:1] = [f".lib {KIT}/models/{name} {section}" for name, section in corner_libs(corner)]
    lines[1:1] = [f".option {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [".control", "set num_threads=1", "op", "write op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(kind, options, corner, seed=None):
    """Start ngspice on one operating point in a folder of its own."""
    folder = BUILD / f"{kind}_{corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.raw").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    (folder / "op.sp").write_text(deck(kind, options, corner, seed))
    log = open(folder / "op.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT)))
    return folder, process, log


def finished(folder, process, log):
    """Whether ngspice wrote an operating point, and whether Newton found it. A transient fallback stops
    where the node voltages change slowly, not where they are at DC, so its state makes no nodeset."""
    ended = process.wait(timeout=900) == 0 and (folder / "op.raw").is_file()
    log.close()
    return ended, ended and "Transient op started" not in (folder / "op.log").read_text()


def seed(folder, prefix, corner):
    """A nodeset file of one corner's transient operating point, with the power-on latch moved to its
    settled side, for Newton to start from."""
    nodes = state(folder, "")
    for node, value in SETTLED:
        if prefix + node not in nodes:
            sys.exit(f"gen_stim_nodeset: {folder / 'op.raw'} has no node {prefix + node}")
        nodes[prefix + node] = corner["vdd"] if value == "vdd" else 0.0
    path = folder / "seed.inc"
    path.write_text("".join(f".nodeset v({node})={value!r}\n" for node, value in nodes.items()))
    return path


def state(folder, prefix):
    """Every node voltage under prefix of one finished operating point."""
    raw_path = folder / "op.raw"
    if not raw_path.is_file():
        sys.exit(f"gen_stim_nodeset: ngspice failed, see {folder / 'op.log'}")
    raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
    nodes = {}
    for name in raw.get_trace_names():
        match = re.fullmatch(r"v\((.*)\)", name, re.I)
        # The compact models' inner nodes take no nodeset, nor do the kit's devices' own inner nodes (a MIM's 1,
        # a resistor's dt), which a drawn cell's extracted netlist names otherwise, nor the network's nodes
        # between its series units, which LVS merges away, so that ngspice stops on them.
        if (match and "#" not in match.group(1) and match.group(1).startswith(prefix)
                and not re.search(r"\.(dt|\d+)$", match.group(1)) and ".xnet." not in match.group(1)):
            nodes[match.group(1)] = float(np.real(raw.get_trace(name).get_wave())[0])
    if not nodes:
        sys.exit(f"gen_stim_nodeset: {folder / 'op.raw'} holds no node under '{prefix}'")
    return nodes


def choice(values):
    """A nodeset expression that picks the corner's value by vdd."""
    low, typical, high = (f"{value:.4f}" for value in values)
    return f"vdd<{SPLITS[0]} ? {low} : (vdd<{SPLITS[1]} ? {typical} : {high})"


def main():
    options, chosen = corners()
    runs = {}
    print(f"gen_stim_nodeset: running {len(TARGETS) * len(chosen)} operating points in {BUILD.relative_to(ROOT)}")
    for kind in TARGETS:
        for corner in chosen:
            runs[(kind, corner["name"])] = start(kind, loose(options), corner, committed(kind))
    # Newton misses some of these operating points from nothing, since the null's servo sits beside the pump,
    # and ngspice falls back to a transient one, which can stop with the power-on latch half way. So each
    # runs first at a looser gmin from the nodesets written before, for a start alone, and then at the
    # configuration's options from that state with the latch settled, where it must converge with Newton.
    for (kind, name), run in list(runs.items()):
        ended, _ = finished(*run)
        if not ended:
            sys.exit(f"gen_stim_nodeset: ngspice found no start for {kind} at {name}, see {run[0] / 'op.log'}")
    corner_of = {corner["name"]: corner for corner in chosen}
    for (kind, name), run in list(runs.items()):
        runs[(kind, name)] = start(kind, options, corner_of[name], seed(run[0], TARGETS[kind][1], corner_of[name]))
    for (kind, name), run in runs.items():
        if not finished(*run)[1]:
            sys.exit(f"gen_stim_nodeset: Newton found no operating point of {kind} at {name}, see {run[0] / 'op.log'}")

    # one file for each circuit, each node with its value at every corner, and for the loop bench in each state
    for target in dict.fromkeys(found[0] for found in TARGETS.values()):
        kinds = [kind for kind in TARGETS if TARGETS[kind][0] == target]
        states = {kind: [state(runs[(kind, name)][0], TARGETS[kind][1]) for name in CORNERS] for kind in kinds}
        nodes = sorted(set.intersection(*(set(found) for kind in kinds for found in states[kind])))
        lines = [f"* Generated by benches/gen_stim_nodeset.py from the operating points of "
                 f"{' and of '.join(TARGETS[kind][2] for kind in kinds)},",
                 f"* at {', '.join(CORNERS)}, chosen by vdd. Regenerate it after a circuit change."]
        for node in nodes:
            picks = {TARGETS[kind][3]: choice([found[node] for found in states[kind]]) for kind in kinds}
            if None in picks:
                lines.append(f".nodeset v({node})={{{picks[None]}}}")
            else:
                lines.append(f".nodeset v({node})={{nulling ? ({picks[1]}) : ({picks[0]})}}")
        target.write_text("\n".join(lines) + "\n")
        print(f"gen_stim_nodeset: wrote {target.relative_to(ROOT)} with {len(nodes)} nodes")


if __name__ == "__main__":
    main()
