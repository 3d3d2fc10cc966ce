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
from gen_nodeset import corner_libs  # noqa: E402
CONFIG = ROOT / "signoff" / "kite_stim.toml"
BUILD = ROOT / "build" / "nodeset_stim"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
# One corner for each supply. A nodeset chooses its value by vdd alone, so slow_hot starts from slow_cold's.
CORNERS = ("slow_cold", "tt", "fast_hot")
# the supply between the corners' levels, for the nodesets' choice
SPLITS = (1.14, 1.26)
BENCHES = {"loop": ROOT / "benches" / "stim_loop.sp"}
CELLS = [ROOT / "spice" / f"kite_stim{name}.sp" for name in ("", "bias", "dac", "amp", "null", "pump")]

# A bench's own lines ahead of its .control block give its circuit, less its include of these nodesets.
SELF = re.compile(r"^\.include\s+\$ROOT/benches/nodeset_stim\w*\.inc\s*$", re.M)
# the stimulator asleep with every logic input low, as the closed-loop bench finds it at its operating point
ASLEEP = """kite-spike stimulator asleep
{includes}
vdd vdd 0 {{vdd}}
xstim stim ret 0 0 0 0 0 0 0 0 0 0 vdd 0 kite_stim
cload stim ret 1u
"""
TARGETS = {
    "loop": (ROOT / "benches" / "nodeset_stim_loop.inc", "", "the loop bench, the pump at full scale into 1.2 kOhm"),
    "asleep": (ROOT / "benches" / "nodeset_stim.inc", "xstim.", "kite_stim asleep with every logic input low"),
}


def corners():
    """The configuration's simulator options and its corners by name."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    found = {corner["name"]: corner for corner in limits["corner"]}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        sys.exit(f"gen_stim_nodeset: no corner {', '.join(missing)} in {config['include']}")
    return config["spice"]["options"], [found[name] for name in CORNERS]


def circuit(kind):
    if kind in BENCHES:
        head = SELF.sub("", BENCHES[kind].read_text().split("\n.control", 1)[0]).replace("$ROOT", str(ROOT))
        # the cells that the sign-off supplies to the bench
        title, rest = head.split("\n", 1)
        added = [f".include {path}" for path in CELLS if str(path) not in rest]
        return "\n".join([title, *added, rest])
    return ASLEEP.format(includes="\n".join(f".include {path}" for path in CELLS))


def deck(kind, options, corner, seeded=False):
    lines = circuit(kind).splitlines()
    if seeded:
        lines[1:1] = [f".include {TARGETS[kind][0]}"]
    lines[1:1] = [f".lib {KIT}/models/{name} {section}" for name, section in corner_libs(corner)]
    lines[1:1] = [f".option {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [".control", "set num_threads=1", "op", "write op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(kind, options, corner, seeded=False):
    """Start ngspice on one operating point in a folder of its own."""
    folder = BUILD / f"{kind}_{corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.raw").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    (folder / "op.sp").write_text(deck(kind, options, corner, seeded))
    log = open(folder / "op.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, PDK="ihp-sg13g2"))
    return folder, process, log


def state(folder, prefix):
    """Every node voltage under prefix of one finished operating point."""
    raw_path = folder / "op.raw"
    if not raw_path.is_file():
        sys.exit(f"gen_stim_nodeset: ngspice failed, see {folder / 'op.log'}")
    raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
    nodes = {}
    for name in raw.get_trace_names():
        match = re.fullmatch(r"v\((.*)\)", name, re.I)
        # the compact models' inner nodes take no nodeset
        if match and "#" not in match.group(1) and match.group(1).startswith(prefix):
            nodes[match.group(1)] = float(np.real(raw.get_trace(name).get_wave())[0])
    if not nodes:
        sys.exit(f"gen_stim_nodeset: {folder / 'op.raw'} holds no node under '{prefix}'")
    return nodes


def choice(values):
    """A nodeset value that picks the corner's by vdd."""
    low, typical, high = (f"{value:.4f}" for value in values)
    return f"{{vdd<{SPLITS[0]} ? {low} : (vdd<{SPLITS[1]} ? {typical} : {high})}}"


def main():
    options, chosen = corners()
    runs = {}
    print(f"gen_stim_nodeset: running {len(TARGETS) * len(chosen)} operating points in {BUILD.relative_to(ROOT)}")
    for kind in TARGETS:
        for corner in chosen:
            runs[(kind, corner["name"])] = start(kind, options, corner)
    # Newton misses some of these operating points from nothing, and some from the nodesets written before,
    # since the null's servo sits beside the pump, so a failed one runs again from those nodesets.
    corner_of = {corner["name"]: corner for corner in chosen}
    for (kind, name), (folder, process, log) in list(runs.items()):
        failed = process.wait(timeout=900) != 0 or not (folder / "op.raw").is_file()
        log.close()
        if failed and TARGETS[kind][0].is_file():
            print(f"gen_stim_nodeset: {kind} at {name} failed, running it again from {TARGETS[kind][0].name}")
            folder, process, log = runs[(kind, name)] = start(kind, options, corner_of[name], seeded=True)
            failed = process.wait(timeout=900) != 0 or not (folder / "op.raw").is_file()
            log.close()
        if failed:
            sys.exit(f"gen_stim_nodeset: ngspice failed on {kind} at {name}, see {folder / 'op.log'}")

    # one file for each circuit, each node with its value at every corner
    for kind, (target, prefix, what) in TARGETS.items():
        states = [state(runs[(kind, name)][0], prefix) for name in CORNERS]
        nodes = sorted(set.intersection(*(set(found) for found in states)))
        lines = [f"* Generated by benches/gen_stim_nodeset.py from the operating points of {what},",
                 f"* at {', '.join(CORNERS)}, chosen by vdd. Regenerate it after a circuit change."]
        lines += [f".nodeset v({node})={choice([found[node] for found in states])}" for node in nodes]
        target.write_text("\n".join(lines) + "\n")
        print(f"gen_stim_nodeset: wrote {target.relative_to(ROOT)} with {len(nodes)} nodes")


if __name__ == "__main__":
    main()
