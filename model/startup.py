"""Start-up of the channel from a supply ramp, on whatever netlist the sign-off simulates.

An extracted kite_bias renumbers its devices, so the reference branch and the
injector are picked by their connections in ngspice's expanded listing, and
a second run records their currents through the ramp.
"""

import math
import os
import sys
from pathlib import Path

from model.cells import level_includes, ngspice, schematic_includes
from model.devices import pick, read_listing, require
from model.errors import MeasureError
from model.measure import format_number, measure_startup, read_raw, signoff_temp

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/kite_feedback.sp", "spice/kite_lna.sp", "benches/channel.inc"]
# beta multiplier ratio of kite_bias, four copies of xm1
K = 4.0
STIMULUS = [
    "* supply ramp, 0 V to vdd in 20 us through 10 ohm",
    "vsup vs 0 pwl(0 0 20u {vdd})",
    "rsup vs vdd 10",
    "* electrode source at rest",
    "vsrc src 0 dc 0",
    "* Keep trtol=1 with a 0.4 us step limit, because trtol=0.3 and other limits stall at the electrode node",
    "* in some corners (design notes, F5, F30, F33, F46 and F55).",
    ".options method=gear reltol=1e-4 trtol=1",
]


def groups(devices):
    """The reference branch's diode and the start-up injector of kite_bias, by their connections.

    The injector is found by its drain and source alone, so that a slip in its gate still measures.
    """
    pair, inj = "xlna.xbias.pair", "xlna.xbias.inj"
    diode = pick(devices, "xlna.xbias.", kind="n", gate=pair, between=(pair, "0"))
    return {
        "iref": require(diode, "the reference diode xm1"),
        "iinj": require(pick(devices, "xlna.xbias.", kind="n", between=("xlna.vbp", inj)),
                        "the start-up injector xinj"),
    }


def current_expression(devices):
    """ngspice expression of the current that the devices carry together.

    PSP reports ids by the operating drain and source, so a finger extracted with
    its drain and source swapped reads with the same sign as its neighbour. Both
    picked groups conduct one way only (the diode from pair to vss, the injector
    from vbp), so the magnitudes add.
    """
    return " + ".join(f"abs(@{device.name}[ids])" for device in devices)


def deck(header, netlist, control):
    lines = ["kite-spike power-up from a supply ramp", f".include {header}", f".include {netlist}",
             *schematic_includes(netlist)]
    lines += level_includes(netlist, LEVELS)
    lines += STIMULUS + [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_lines(chosen):
    probes = " ".join(f"@{device.name}[ids]" for devices in chosen.values() for device in devices)
    lines = [f"save v(out) v(xlna.vcm) v(vdd) i(vsup) v(xlna.xbias.res) {probes}",
             "tran 0.4u 1m 0 0.4u"]
    lines += [f"let {name} = {current_expression(devices)}" for name, devices in chosen.items()]
    lines += ["let vr = v(xlna.xbias.res)",
              "let pvdd = -v(vdd)*i(vsup)",
              "let vcm = v(xlna.vcm)",
              "write startup.raw iref iinj vr pvdd v(out) vcm"]
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"startup: {missing.args[0]} is not set; run this as a sign-off command bench", file=sys.stderr)
        return 2

    try:
        # find the devices, then run the ramp
        ngspice(folder, "listing.sp", deck(header, netlist, ["listing e > listing.txt", "quit"]), "startup")
        chosen = groups(read_listing(folder / "listing.txt"))
        (folder / "listing.txt").unlink()
        for name, devices in chosen.items():
            print(f"startup: {name} from {len(devices)} device(s), {' '.join(d.name for d in devices)}",
                  file=sys.stderr)
        ngspice(folder, "startup.sp", deck(header, netlist, ramp_lines(chosen)), "startup")
        data = read_raw(folder / "startup.raw", "tran", ["iref", "iinj", "vr", "pvdd", "v(out)", "v(vcm)"])
        figures, notes = measure_startup(data, K, signoff_temp())
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2

    for note in notes:
        print(f"startup: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {format_number(value) if math.isfinite(value) else 'nan'}")
    return 1 if not all(math.isfinite(value) for value in figures.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
