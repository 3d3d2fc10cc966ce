"""Device operating point of the channel, on whatever netlist the sign-off simulates.

An extracted cell renumbers its devices, so the devices are picked by their
connections in ngspice's expanded listing, and a second run prints their
operating point.
"""

import math
import os
import sys
from pathlib import Path

from model.cells import defined_cells, level_includes, ngspice, schematic_includes
from model.devices import (INPUT_NETS, blanking_devices, current_into, flat_channel_devices, leakage_into, lookup,
                           pair_side, parse_values, pick, read_listing, require, series_switches, trim_sources)
from model.measure import MeasureError, format_number

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/kite_feedback.sp", "spice/kite_lna.sp",
          "benches/channel.inc", "benches/nodeset.inc"]
PARAMETERS = ["ids", "ige", "gm", "gds", "vds", "vdss", "ide", "ise"]
FALLBACK = "transient op"
# node voltages, by figure, on nets that the schematic and the extracted netlists share
NODES = {"xp_v": "xlna.xp", "xn_v": "xlna.xn", "vcm_v": "xlna.vcm", "out_v": "out",
         "vsh_v": "xlna.vsh", "vsg_v": "xlna.xfb.vsg", "vshn_v": "xlna.xfb.vshn",
         "vbal_v": "xlna.xfb.vbal", "drain1_v": "xlna.xota.n1",
         "drain2_v": "xlna.xota.nd", "por_v": "xlna.por"}


def groups(devices):
    """The devices behind each figure, by their connections."""
    trims = trim_sources(devices)
    return {
        "pair1": pair_side(devices, "xlna.xp"),
        "pair2": pair_side(devices, "xlna.xn"),
        "tail": require(pick(devices, "xlna.xota.", kind="p", between=("vdd", "xlna.xota.cs")),
                        "the OTA tail"),
        "stage2": require(pick(devices, "xlna.xota.", kind="n", between=("out", "0")),
                          "the second-stage driver"),
        "prn": require(pick(devices, "xlna.xfb.xprn.", terminal="xlna.xn"),
                       "the PRn device on xn"),
        "trimn": trims["xn"],
        "trimp": trims["xp"],
        "series": [device for side in series_switches(devices).values() for device in side],
        "blanking": blanking_devices(devices),
    }


def node_figures(values):
    voltages = {}
    for figure, node in NODES.items():
        key = f"v({node})"
        if key not in values:
            raise MeasureError(f"no value printed for {key}")
        voltages[figure] = values[key]
    voltages["drain_diff_mv"] = 1e3 * (voltages["drain1_v"] - voltages["drain2_v"])
    voltages["xp_vcm_mv"] = 1e3 * (voltages["xp_v"] - voltages["vcm_v"])
    voltages["out_vcm_mv"] = 1e3 * (voltages["out_v"] - voltages["vcm_v"])
    voltages["out_xn_mv"] = 1e3 * (voltages["out_v"] - voltages["xn_v"])
    return voltages


def figures(chosen, values):
    """Operating-point figures from the printed device values."""
    def total(group, parameter):
        return sum(lookup(values, device, parameter) for device in chosen[group])

    tail_margin = min(abs(lookup(values, device, "vds")) - abs(lookup(values, device, "vdss"))
                      for device in chosen["tail"])
    return {
        "prn_pa": 1e12 * sum(current_into(device, "xlna.xn", values) for device in chosen["prn"]),
        "trim_xn_pa": -1e12 * sum(current_into(device, "xlna.xn", values) for device in chosen["trimn"]),
        "trim_xp_pa": -1e12 * sum(current_into(device, "xlna.xp", values) for device in chosen["trimp"]),
        "gate1_pa": 1e12 * total("pair1", "ige"),
        "gate2_pa": 1e12 * total("pair2", "ige"),
        "gm1_us": 1e6 * total("pair1", "gm"),
        "id1_ua": 1e6 * sum(abs(lookup(values, device, "ids")) for device in chosen["pair1"]),
        "tail_margin_mv": 1e3 * tail_margin,
        "stage2_vdsat_mv": 1e3 * max(lookup(values, device, "vdss") for device in chosen["stage2"]),
        "blank_series_kohm": 1e-3 * max(1 / lookup(values, device, "gds") for device in chosen["series"]),
        "blank_leak_pa": 1e12 * max((leakage_into(chosen["blanking"], net, values) for net in INPUT_NETS), key=abs),
    }


# Decks

def deck(header, netlist, control):
    lines = ["kite-spike device operating point",
             f".include {header}", f".include {netlist}", *schematic_includes(netlist)]
    lines += level_includes(netlist, LEVELS)
    lines += ["vdd vdd 0 {vdd}", "vsrc src 0 dc 0 ac 1", ".control", "set num_threads=1"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_lines(chosen):
    devices = sorted({device for group in chosen.values() for device in group}, key=lambda d: d.name)
    lines = ["op"] + [f"print v({node})" for node in NODES.values()]
    for device in devices:
        lines += [f"print @{device.name}[{parameter}]" for parameter in PARAMETERS]
    return lines


def keep_devices(folder, chosen):
    """Write the picked devices beside the run and drop the listing, which holds every model card."""
    lines = [f"{group} {device.name} d={device.drain} g={device.gate} s={device.source} b={device.bulk}"
             for group, devices in chosen.items() for device in devices]
    (folder / "devices.txt").write_text("\n".join(lines) + "\n")
    (folder / "listing.txt").unlink(missing_ok=True)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print(f"dc: SIGNOFF_VDD is not a number: '{os.environ['SIGNOFF_VDD']}'", file=sys.stderr)
        return 2
    except KeyError as missing:
        print(f"dc: {missing.args[0]} is not set; run this as a sign-off command bench", file=sys.stderr)
        return 2

    try:
        # find the devices, then print their operating point
        # On the channel drawn whole they are read from its flat netlist, which names them as the listing would.
        if "kite_lna" in defined_cells(netlist):
            chosen = groups(flat_channel_devices(netlist, ROOT / "benches" / "electrodes.inc"))
        else:
            ngspice(folder, "listing.sp", deck(header, netlist, ["listing e > listing.txt", "quit"]), "dc")
            chosen = groups(read_listing(folder / "listing.txt"))
        keep_devices(folder, chosen)
        output = ngspice(folder, "dc.sp", deck(header, netlist, probe_lines(chosen)), "dc")
        values = {key.lstrip("@"): value for key, value in parse_values(output).items()}
        result = node_figures(values)
        result.update(figures(chosen, values))
        por = result["por_v"]
    except MeasureError as error:
        print(f"dc: {error}", file=sys.stderr)
        return 2

    # void the figures of an operating point that fell back to a transient one
    fallback = FALLBACK in output.lower() or por > 0.5 * vdd
    if fallback:
        print("dc: the operating point fell back to a transient one", file=sys.stderr)
    for group, devices in chosen.items():
        print(f"dc: {group} is {len(devices)} device(s)", file=sys.stderr)
    for name, value in result.items():
        void = (fallback and name != "por_v") or not math.isfinite(value)
        print(f"{name} = {'nan' if void else format_number(value)}")
    return 1 if fallback else 0


if __name__ == "__main__":
    sys.exit(main())
