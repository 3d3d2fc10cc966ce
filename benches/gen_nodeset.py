#!/usr/bin/env python3
"""Write the channel's nodesets from its settled state at slow_cold."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from spicelib import RawRead

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.names import channel_tree, dotted  # noqa: E402
BUILD = ROOT / "build" / "nodeset"
# The temperature sweep starts from a fixed earlier state, so that the nodesets follow from the sources alone
# and a clean clone regenerates the committed files exactly.
START = ROOT / "benches" / "nodeset_start.inc"
TARGETS = {"lna": ROOT / "benches" / "nodeset.inc", "loop": ROOT / "benches" / "nodeset_loop.inc",
           "loop_flat": ROOT / "benches" / "nodeset_loop_flat.inc",
           "pseudores": ROOT / "benches" / "nodeset_pseudores.inc"}
# the loop bench of the channel drawn whole: nodes that kite_lna_loop brings out, and the two sides of each opened net
LOOP_FLAT_PORTS = {"xlna.xp": ["xp"], "xlna.xn": ["xn"], "xlna.vcm": ["vcm"], "xlna.por": ["por"],
                   "out": ["out", "om"], "xlna.xfb.vshn": ["ss", "sg"], "xlna.xfb.vsg": ["ps", "pg"]}
# the pseudo-resistor bench's names of the channel's bias, vcm and PRn nodes, by channel prefix
PSEUDORES_NAMES = {"xlna.xbias.": "xbias.", "xlna.xvcm.": "xvcm.", "xlna.xfb.xprn.": "xpr.",
                   "xlna.vbp": "vbp", "xlna.vbn": "vbn", "xlna.vpr": "vpr", "xlna.por": "por",
                   "xlna.vcm": "vcm", "xlna.vsh": "vsh", "xlna.xn": "x"}
# the xnforce deck's states, with the residual current forced into xn, by their file
FORCED = {ROOT / "benches" / "nodeset_xn_plus.inc": 20e-12, ROOT / "benches" / "nodeset_xn_minus.inc": -20e-12}
FORCE_STEPS = 10
# The channel drawn whole, extracted flat (make extracted), so that the nodesets hold the state of the
# circuit that the channel's benches simulate. Its nets are named by their schematic paths with underscores,
# which are given their dots again here, so that the files name each node as the schematic does; the
# sign-off respells them for the flat netlist, and a leaf cell's own configuration reads its nets from them.
CHANNEL = ROOT / "build" / "extracted" / "kite_lna_merged.spice"
CONFIG = ROOT / "signoff" / "kite_lna.toml"
CORNER = "slow_cold"
# instances of each leaf cell in the channel; a drawn cell's extracted netlist flattens its inner nets (x1.n becomes x1_n)
INSTANCES = {"kite_ota": ["xlna.xota."], "kite_pseudores": ["xlna.xfb.xprp.", "xlna.xfb.xprn."],
             "kite_inputdc": ["xlna.xfb.xdc."], "kite_servo": ["xlna.xfb.xservo."],
             "kite_bias": ["xlna.xbias."], "kite_vcm": ["xlna.xvcm."], "kite_blank": ["xlna.xfb.xblank."]}
START_C, STEP_C = 70, -5


def included(path):
    """A configuration and every file that it includes, in order; include is a path or a list of them."""
    files, pending = [], [path]
    while pending:
        current = pending.pop(0)
        data = tomllib.loads(current.read_text())
        files.append((current, data))
        include = data.get("include", [])
        pending[0:0] = [ROOT / name for name in ([include] if isinstance(include, str) else include)]
    return files


def included_corners(path):
    """The corners of a configuration's included files, by name."""
    return {corner["name"]: corner for _, data in included(path) for corner in data.get("corner", [])}


def settings():
    """The channel's simulator options, the corner whose operating point Newton cannot find from zero,
    and the instance prefixes of the leaf cells, each of which some configuration simulates from its layout."""
    config = tomllib.loads(CONFIG.read_text())
    corner = included_corners(CONFIG).get(CORNER)
    if corner is None:
        sys.exit(f"gen_nodeset: no corner {CORNER} in the files that {CONFIG.relative_to(ROOT)} includes")
    drawn = [prefix for prefixes in INSTANCES.values() for prefix in prefixes]
    return config["spice"]["options"], corner, drawn


def corner_libs(corner):
    process, rc = corner["process"], corner.get("res", "typ")
    return [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
            ("cornerRES.lib", f"res_{rc}"), ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
            ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")]


def flat_name(node):
    """A node's name in the flat channel netlist: the schematic path below xlna joined with underscores."""
    return "xlna." + node[len("xlna."):].replace(".", "_") if node.startswith("xlna.") else node


def flat_copy(path):
    """A copy of a nodeset file under build/nodeset with every node respelled for the flat channel."""
    target = BUILD / ("flat_" + path.name)
    text = re.sub(r"v\(([^)]*)\)", lambda match: f"v({flat_name(match.group(1))})", path.read_text())
    target.write_text(text)
    return target


def deck(models, options, corner, temp, sweep, start, extra=()):
    lines = [f"* kite-spike settled state by a sweep of {sweep.split()[1]}"]
    lines += [f".lib {models}/{name} {section}" for name, section in corner_libs(corner)]
    lines += [f".option {options}", f".temp {temp}", f".param vdd={corner['vdd']}"]
    if not CHANNEL.is_file():
        sys.exit(f"gen_nodeset: no {CHANNEL}; run make extracted first")
    lines += [f".include {CHANNEL}"]
    lines += [f".include {ROOT}/benches/channel.inc"]
    # Start from a settled state, because Newton from zero fails at 70 C once the
    # filtered common-mode gate is in, and a transient operating point leaves its 30 pF uncharged.
    # The flat channel names its inner nets with underscores, so the state is respelled for it.
    if not start.is_file():
        sys.exit(f"gen_nodeset: no starting state {start}")
    lines += [f".include {flat_copy(start)}"]
    lines += ["vdd vdd 0 {vdd}", "vsrc src 0 dc 0 ac 1", *extra,
              ".control",
              "set num_threads=1",
              sweep,
              "write sweep.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def settle(kit, text, stop, what):
    """The channel's node voltages at the last point of a DC sweep that must reach stop."""
    (BUILD / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    (BUILD / "sweep.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=BUILD, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=900)
    (BUILD / "sweep.log").write_text(result.stdout + result.stderr)
    raw_path = BUILD / "sweep.raw"
    if result.returncode != 0 or not raw_path.is_file():
        sys.exit(f"gen_nodeset: ngspice failed on the {what}, see {BUILD / 'sweep.log'}")
    if "Transient op" in result.stdout + result.stderr:
        sys.exit(f"gen_nodeset: a point of the {what} fell back to a transient operating point")

    # take the state at the last point
    raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
    sweep = np.real(raw.get_trace(raw.get_trace_names()[0]).get_wave())
    if len(sweep) == 0 or abs(sweep[-1] - stop) > 1e-6 * max(abs(stop), 1e-12):
        sys.exit(f"gen_nodeset: the {what} stopped before {stop:g}")
    state = {}
    for name in raw.get_trace_names():
        match = re.fullmatch(r"v\((.*)\)", name, re.I)
        if match and keep(match.group(1)):
            state[match.group(1)] = float(np.real(raw.get_trace(name).get_wave())[-1])
    if "xlna.xp" not in state or "out" not in state:
        sys.exit(f"gen_nodeset: the {what} holds no channel nodes")
    return state


def schematic_names(state):
    """The state with each inner net of the flat channel named by its dotted schematic path."""
    tree = channel_tree()
    named = {}
    for node, value in state.items():
        if node.startswith("xlna.") and "." not in node[len("xlna."):]:
            node = "xlna." + dotted(node[len("xlna."):], tree)[1]
        named[node] = value
    return named


def keep(node):
    # Drop device-internal nodes and the capacitor units' own nodes, which an extracted array does not have.
    if "#" in node or node.endswith(".1") or ".xcap." in node:
        return False
    return node not in ("0", "vdd", "src")


def spellings(node, drawn):
    """The node's name in the schematic and, inside a drawn cell, in its extracted netlist."""
    for prefix in drawn:
        if node.startswith(prefix):
            flat = prefix + node[len(prefix):].replace(".", "_")
            return [node] if flat == node else [node, flat]
    return [node]


def loop_names(node):
    """Names of one channel node in the flattened loop bench."""
    if node == "xlna.xfb.vshn":
        return ["ss", "sg"]
    if node == "xlna.xfb.vsg":
        return ["ps", "pg"]
    if node == "out":
        return ["out", "om"]
    name = re.sub(r"^xlna\.xfb\.", "", node)
    return [re.sub(r"^xlna\.", "", name)]


def loop_flat_names(node):
    """Names of one channel node in the loop bench of the channel drawn whole, which the sign-off does not
    respell: the flat netlist's own names under xlna."""
    return LOOP_FLAT_PORTS.get(node, [flat_name(node)])


def pseudores_names(node):
    """Names of one channel node in the pseudo-resistor bench, which holds the bias, vcm and one stack."""
    for prefix, name in PSEUDORES_NAMES.items():
        if node.startswith(prefix) and (prefix.endswith(".") or node == prefix):
            return [name + node[len(prefix):]]
    return []


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("gen_nodeset: PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    options, corner, drawn = settings()
    stop_c = corner["temp"]
    BUILD.mkdir(parents=True, exist_ok=True)

    # settle the channel at the corner by a temperature sweep with the kit's OSDI models
    print(f"gen_nodeset: sweeping {START_C} C to {stop_c} C at {CORNER} ({corner['process']}, {corner['vdd']} V), "
          f"from {START.name}")
    state = schematic_names(settle(kit, deck(kit / "models", options, corner, START_C,
                                             f"dc temp {START_C} {stop_c} {STEP_C}", START),
                                   stop_c, "temperature sweep"))

    # write one file for kite_lna and one for the flattened loop bench
    header = ["* Generated by benches/gen_nodeset.py from the channel's state at slow_cold,",
              f"* reached by a temperature sweep from {START_C} C. Regenerate it after a circuit change.",
              "* An inner net of a drawn cell is given in its schematic and its extracted spelling,",
              "* and ngspice ignores the one that the netlist lacks, with a warning."]
    lna = header + [f".nodeset v({name})={value:.6g}"
                    for node, value in sorted(state.items()) for name in spellings(node, drawn)]
    loop = header + [f".nodeset v({alias})={value:.6g}"
                     for node, value in sorted(state.items())
                     for name in spellings(node, drawn) for alias in loop_names(name)]
    loop_flat = header + [f".nodeset v({alias})={value:.6g}"
                          for node, value in sorted(state.items()) for alias in loop_flat_names(node)]
    # The pseudo-resistor bench starts its bias from zero otherwise, and Newton lands on the reference's
    # zero-current state at slow_cold (design notes, F66).
    pseudores = header + [f".nodeset v({alias})={value:.6g}"
                          for node, value in sorted(state.items())
                          for name in spellings(node, drawn) for alias in pseudores_names(name)]
    TARGETS["lna"].write_text("\n".join(lna) + "\n")
    TARGETS["loop"].write_text("\n".join(loop) + "\n")
    TARGETS["loop_flat"].write_text("\n".join(loop_flat) + "\n")
    TARGETS["pseudores"].write_text("\n".join(pseudores) + "\n")
    print(f"gen_nodeset: wrote {len(state)} nodesets to {TARGETS['lna'].name} and {TARGETS['loop'].name}, "
          f"{len(pseudores) - len(header)} to {TARGETS['pseudores'].name}")

    # Continue from that state with the residual current forced into xn, because Newton from the
    # unforced state fails for +/-20 pA at slow_cold (design notes, F47 and F60).
    for target, force in FORCED.items():
        print(f"gen_nodeset: forcing {force * 1e12:+g} pA into xn in {FORCE_STEPS} steps at {stop_c} C")
        sweep = f"dc iforce 0 {force:g} {force / FORCE_STEPS:g}"
        forced = schematic_names(settle(kit, deck(kit / "models", options, corner, stop_c, sweep, TARGETS["lna"],
                                                  ["iforce 0 xlna.xn dc 0"]),
                                        force, "forced sweep"))
        lines = [header[0], f"* reached from nodeset.inc by a sweep of {force * 1e12:+g} pA forced into xn.",
                 *header[2:]]
        lines += [f".nodeset v({name})={value:.6g}"
                  for node, value in sorted(forced.items()) for name in spellings(node, drawn)]
        target.write_text("\n".join(lines) + "\n")
        print(f"gen_nodeset: wrote {len(forced)} nodesets to {target.name}")


if __name__ == "__main__":
    main()
