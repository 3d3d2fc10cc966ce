"""Channel devices picked by their connections in a flattened ngspice listing."""

import math
import os
import re
from dataclasses import dataclass

from model.errors import MeasureError
from model.names import to_dotted

# One MOS instance of the kit in 'listing e' output: line number, name, drain, gate, source, bulk, model.
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                         r"\S+:sg13g2_[lh]v_([np])mos_psp\s")
FIGURE_LINE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")
# A two-terminal element: line number, name, two nodes, the rest.
ELEMENT_LINE = re.compile(r"^\s*\d+\s*:\s*([rc]\S*)\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)
# pins and electrode-side plates of the input capacitors
INPUT_NETS = ("inp", "inn", "xlna.xfb.ep", "xlna.xfb.en")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
# A resistor below this value joins its nodes: the cap_cmim series resistor, the substrate tie.
SHORT_OHMS = 1.0


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def path(self):
        """The instance path of the kit subcircuit, without the model's own device."""
        return self.name[2:].rsplit(".", 1)[0]


# Listings and printed values

def read_text(path, what):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file ({what})")
    text = open(path, errors="replace").read()
    if not text.strip():
        raise MeasureError(f"{path}: file is empty ({what})")
    # names of the channel drawn whole in the schematic's spelling (model.names)
    return to_dotted(text)


def parse_listing(text):
    """The kit MOS devices of an expanded ngspice listing."""
    devices = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            name, drain, gate, source, bulk, kind = match.groups()
            devices.append(Device(name.lower(), kind, drain.lower(), gate.lower(),
                                  source.lower(), bulk.lower()))
    if not devices:
        raise MeasureError("the listing holds no kit MOS device (write it with 'listing e')")
    return devices


def read_listing(path):
    return parse_listing(read_text(path, "expanded listing"))


# The channel's instance in every bench of the channel, and the kit models whose devices the listing names
CHANNEL_INSTANCE = re.compile(r"^\s*xlna\s+(.+?)\s+kite_lna\s*$", re.IGNORECASE | re.MULTILINE)
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


def flat_channel_devices(netlist_path, bench_path):
    """The kit MOS devices of the channel drawn whole, read from its flat netlist and named as ngspice's
    expanded listing names them (n.xlna.xota.x6.nsg13_lv_pmos), so that no listing run is needed.

    The bench file gives the channel's instance line, which maps the subcircuit's ports to the bench's nodes.
    """
    text = read_text(netlist_path, "flat netlist")
    header = re.search(r"^\s*\.subckt\s+kite_lna\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    instance = CHANNEL_INSTANCE.search(read_text(bench_path, "bench"))
    if not header or not instance:
        raise MeasureError(f"{netlist_path}: no kite_lna subcircuit, or {bench_path}: no xlna instance of it")
    ports, nodes = header.group(1).lower().split(), instance.group(1).lower().split()
    if len(ports) != len(nodes):
        raise MeasureError(f"{bench_path}: xlna has {len(nodes)} nodes for the {len(ports)} ports of kite_lna")
    outer = dict(zip(ports, nodes))
    devices = []
    for line in text[header.end():].splitlines():
        fields = line.lower().split()
        if fields and fields[0] == ".ends":
            break
        if len(fields) > 5 and fields[5] in MOS_MODELS:
            nets = [outer.get(net, f"xlna.{net}") for net in fields[1:5]]
            name = f"n.xlna.{fields[0]}.n{fields[5]}"
            devices.append(Device(to_dotted(name), MOS_MODELS[fields[5]], *map(to_dotted, nets)))
    if not devices:
        raise MeasureError(f"{netlist_path}: the flat netlist holds no kit MOS device")
    return devices


def spice_number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def parse_capacitors(text):
    """{name: (node, node)} of every capacitor of an expanded listing.

    Nodes joined by a resistor under an ohm are taken as one, the lower-case
    name of the first kept, so that a cap_cmim's plate reads as the net
    outside its series resistor and the array's substrate as ground.
    """
    alias = {}

    def root(node):
        while node in alias:
            node = alias[node]
        return node

    capacitors = {}
    for line in text.splitlines():
        match = ELEMENT_LINE.match(line)
        if not match:
            continue
        name, first, second, rest = (part.lower() for part in match.groups())
        if name.startswith("r"):
            value = spice_number(rest.split()[0].removeprefix("r=")) if rest.split() else None
            if value is not None and 0 <= value < SHORT_OHMS and root(first) != root(second):
                high, low = sorted((root(first), root(second)), key=lambda node: (node != "0", node.count("."), node))
                alias[low] = high
        else:
            capacitors[name] = (first, second)
    if not capacitors:
        raise MeasureError("the listing holds no capacitor (write it with 'listing e')")
    return {name: (root(first), root(second)) for name, (first, second) in capacitors.items()}


def capacitance(values, name):
    """The printed capacitance of one capacitor, in F."""
    key = f"{name}[capacitance]"
    if key not in values:
        raise MeasureError(f"no value printed for {key}")
    return values[key]


def capacitance_between(capacitors, values, first, second):
    """Sum in F of the printed capacitances between two nets, in either order."""
    pair = sorted((first, second))
    return sum(capacitance(values, name) for name, nodes in capacitors.items() if sorted(nodes) == pair)


def printed(text):
    """(name, value) of every line printed as 'name = number', name in lower case."""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                yield match.group(1).lower(), float(match.group(2))
            except ValueError:
                continue


def parse_values(text):
    """Values printed as 'name = number', by lower-case name."""
    return dict(printed(text))


def parse_noise_parts(text):
    """Integrated noise parts by name, where a repeated name adds in power.

    The kit's PSP gives the core and the edge flicker source one name.
    """
    power = {}
    for name, value in printed(text):
        power[name] = power.get(name, 0.0) + value ** 2
    return {name: math.sqrt(total) for name, total in power.items()}


# Selection

def pick(devices, inside, kind=None, gate=None, terminal=None, between=None):
    """Devices under the instance prefix inside that match every connection given.

    terminal matches a device whose drain or source is on that net, and
    between one whose drain and source are on those two nets in either
    order, because an extracted device may have them swapped.
    """
    return [device for device in devices
            if device.path.startswith(inside)
            and (kind is None or device.kind == kind)
            and (gate is None or device.gate == gate)
            and (between is None or sorted((device.drain, device.source)) == sorted(between))
            and (terminal is None or terminal in (device.drain, device.source))]


def require(devices, what):
    if not devices:
        raise MeasureError(f"no device found for {what}")
    return devices


def pair_side(devices, net):
    """The OTA input devices whose gate is on net (xlna.xp or xlna.xn)."""
    return require(pick(devices, "xlna.xota.", kind="p", gate=net), f"the pair side on {net}")


def trim_sources(devices):
    """The trim's drain-driven sources of kite_inputdc, by the input that each feeds."""
    vtrim = "xlna.xfb.xdc.vtrim"
    return {
        "xn": require(pick(devices, "xlna.xfb.xdc.", kind="p", gate=vtrim, terminal="xlna.xn"),
                      "the trim source on xn"),
        "xp": require(pick(devices, "xlna.xfb.xdc.", kind="p", between=("xlna.xp", vtrim)),
                      "the trim source on xp"),
    }


def series_switches(devices):
    """The blanking switches of kite_blank between each pin and its plate, by the input that each feeds."""
    return {
        "xp": require(pick(devices, "xlna.xfb.xblank.", kind="n", between=("inp", "xlna.xfb.ep")),
                      "the series switch on inp"),
        "xn": require(pick(devices, "xlna.xfb.xblank.", kind="n", between=("inn", "xlna.xfb.en")),
                      "the series switch on inn"),
    }


def current_into(device, net, values):
    """Current that flows from net into the device at its drain or source.

    The kit's PSP reports ids in the device's own sense: into the drain of an
    NMOS, and out of the drain of a PMOS, whose vds is positive as well.
    """
    ids = lookup(values, device, "ids")
    into_drain = -ids if device.kind == "p" else ids
    if device.drain == net:
        return into_drain
    if device.source == net:
        return -into_drain
    raise MeasureError(f"{device.name} has no drain or source on {net}")


def blanking_devices(devices):
    """The devices of kite_blank with a drain or source on a pin or a plate."""
    return require([device for device in pick(devices, "xlna.xfb.xblank.")
                    if {device.drain, device.source} & set(INPUT_NETS)], "the blanking devices on the input network")


def leakage_into(devices, net, values):
    """Current that the devices drive into net through their drains and sources, from the terminal currents.

    ide and ise are the currents into the device at its drain and source, junctions and gate-induced parts
    included, so a device with both on net counts twice.
    """
    total = 0.0
    for device in devices:
        if device.drain == net:
            total -= lookup(values, device, "ide")
        if device.source == net:
            total -= lookup(values, device, "ise")
    return total


def lookup(values, device, parameter):
    key = f"{device.name}[{parameter}]"
    if key not in values:
        raise MeasureError(f"no value printed for {key}")
    return values[key]


# Noise parts

def noise_total(parts, devices, suffixes=("",)):
    """Power sum over devices of their output-referred noise parts, in V rms.

    parts holds the onoise_total_DEVICE[_PART] values of a per-device noise
    sweep. The empty suffix takes each device's own total.
    """
    power = 0.0
    for device in devices:
        for suffix in suffixes:
            key = f"onoise_total_{device.name}" + (f"_{suffix}" if suffix else "")
            if key not in parts:
                raise MeasureError(f"no noise part {key}")
            power += parts[key] ** 2
    return math.sqrt(power)


def noise_sweep(listing_path, parts_path):
    """Devices, per-device noise parts and the sweep's own gain from out to the input."""
    devices = read_listing(listing_path)
    parts = parse_noise_parts(read_text(parts_path, "per-device noise"))
    for name in ("onoise_total", "inoise_total"):
        if not parts.get(name):
            raise MeasureError(f"{os.fspath(parts_path)}: no {name}")
    return devices, parts, parts["onoise_total"] / parts["inoise_total"]


def channel_noise_parts(listing_path, parts_path):
    """Input-referred noise of one pair side, by part, of the input shunts and of the trim, in uV rms.

    The gate part is the shot noise of the gate current (igs, igd) and the
    induced gate noise (igig) together.
    """
    devices, parts, gain = noise_sweep(listing_path, parts_path)

    # one pair side, and the shunts and trim sources of kite_inputdc
    pair = pair_side(devices, "xlna.xp")
    shunts = require(pick(devices, "xlna.xfb.xdc.", kind="p", gate="xlna.xfb.vsg"), "the input shunts")
    trims = [device for side in trim_sources(devices).values() for device in side]
    switches = [device for side in series_switches(devices).values() for device in side]
    return {
        "pair_flicker_uv": 1e6 * noise_total(parts, pair, ("flicker",)) / gain,
        "pair_gate_uv": 1e6 * noise_total(parts, pair, ("igs", "igd", "igig")) / gain,
        "pair_shot_uv": 1e6 * noise_total(parts, pair, ("igs", "igd")) / gain,
        "pair_induced_uv": 1e6 * noise_total(parts, pair, ("igig",)) / gain,
        "pair_thermal_uv": 1e6 * noise_total(parts, pair, ("idid",)) / gain,
        "shunts_uv": 1e6 * noise_total(parts, shunts) / gain,
        "trims_uv": 1e6 * noise_total(parts, trims) / gain,
        "blank_series_uv": 1e6 * noise_total(parts, switches) / gain,
    }


# blocks of the channel, by instance prefix, for a band's noise budget
BLOCKS = {
    "ota": "xlna.xota.",
    "inputdc": "xlna.xfb.xdc.",
    "servo": "xlna.xfb.xservo.",
    "pseudores": "xlna.xfb.xpr",
    "bias": "xlna.xbias.",
    "vcm": "xlna.xvcm.",
    "blank": "xlna.xfb.xblank.",
}


def band_noise_parts(listing_path, parts_path, prefix):
    """Input-referred noise of each block and of both pair sides, in uV rms, from a per-device sweep."""
    devices, parts, gain = noise_sweep(listing_path, parts_path)

    # both pair sides, then every block
    pair = pair_side(devices, "xlna.xp") + pair_side(devices, "xlna.xn")
    figures = {
        f"{prefix}pair_flicker_uv": 1e6 * noise_total(parts, pair, ("flicker",)) / gain,
        f"{prefix}pair_gate_uv": 1e6 * noise_total(parts, pair, ("igs", "igd", "igig")) / gain,
    }
    for block, inside in BLOCKS.items():
        members = require(pick(devices, inside), f"the devices of {block}")
        figures[f"{prefix}{block}_uv"] = 1e6 * noise_total(parts, members) / gain
    return figures
