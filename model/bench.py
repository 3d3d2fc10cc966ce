"""Model bench: block runs, fitted terms, and the model against the channel's .noise."""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import channel as equations
from model.cells import ngspice, schematic_includes
from model.dc import FALLBACK, deck
from model.devices import (capacitance, channel_noise_parts, capacitance_between, lookup, parse_capacitors,
                           parse_listing, parse_values, pick, read_listing, read_text, require,
                           series_switches)
from model.fit import conductance, fit_flicker
from model.measure import LFP_BAND, MeasureError, format_number, integrated_noise, measure_ac, read_raw

ROOT = Path(__file__).resolve().parent.parent

# channel nets, as the expanded listing names them; C1 sits between each input and its plate,
# behind the blanking switch
PLATE_P, PLATE_N, XP, XN, OUT, VCM = "xlna.xfb.ep", "xlna.xfb.en", "xlna.xp", "xlna.xn", "out", "xlna.vcm"
CS, N1 = "xlna.xota.cs", "xlna.xota.n1"
NODES = {"xp": XP, "xn": XN, "out": OUT, "vcm": VCM, "vsg": "xlna.xfb.vsg", "vshn": "xlna.xfb.vshn",
         "vbp": "xlna.vbp", "vbn": "xlna.vbn", "vpr": "xlna.vpr", "por": "xlna.por"}
MODEL_NETS = {PLATE_P, PLATE_N, XP, XN, OUT, VCM, CS, N1}
OP_PARAMETERS = ["ids", "gm", "gds", "igs", "igd", "igcs", "igcd", "cgs", "cgd", "cgb", "cgsol", "cgdol"]
FIT_BAND = (100.0, 10e3)


class Trace:
    """Model parameters with the run that gave each, kept in params.txt and printed."""

    def __init__(self, folder):
        self.path = folder / "params.txt"
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.seed = os.environ.get("SIGNOFF_SEED", "") or "none"
        self.lines = []

    def record(self, name, value, unit, deck_name, analysis):
        line = (f"{name} = {value:.6g} {unit}  corner={self.corner} seed={self.seed} "
                f"bench=model deck={deck_name} analysis={analysis}")
        self.lines.append(line)
        print(f"model: {line}", file=sys.stderr)
        return value

    def write(self):
        self.path.write_text("# model parameters and the runs that gave them, written by python3 -m model.bench\n"
                             + "\n".join(self.lines) + "\n")


# Decks

def block_includes(netlist):
    """.include lines for the blocks that the netlist does not define: a drawn cell's merged extraction where
    make extracted wrote one, so that the blocks are the channel's drawn cells, else its schematic."""
    lines = []
    for line in schematic_includes(netlist):
        cell = Path(line.split()[-1]).stem
        merged = ROOT / "build" / "extracted" / f"{cell}_merged.spice"
        lines.append(f".include {merged}" if merged.is_file() else line)
    return lines


def block_deck(header, netlist, lines, control):
    text = ["kite-spike model block", f".include {header}", f".include {netlist}", *block_includes(netlist), *lines,
            ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(text) + "\n"


def ota_lines(op):
    # follower at the channel's input level and bias, with the ADC load
    return ["xota inp out out vbp vdda 0 kite_ota",
            f"vin inp 0 dc {op['xp']:.9g} ac 1",
            f"vbias vbp 0 dc {op['vbp']:.9g}",
            "vdda vdda 0 {vdd}",
            "cload out 0 20p"]


def network_lines(op):
    # both pseudo-resistors, the input shunts and the trim at the channel's node voltages
    # The trim's balance output dvbal is left to the cell, which drives it.
    return ["xprp pxp pvcm vpr vdd 0 kite_pseudores",
            "xprn pxn pout vpr vdd 0 kite_pseudores",
            f"vprp_a pxp 0 dc {op['xp']:.9g} ac 1",
            f"vprp_b pvcm 0 dc {op['vcm']:.9g}",
            f"vprn_a pxn 0 dc {op['xn']:.9g} ac 1",
            f"vprn_b pout 0 dc {op['out']:.9g}",
            f"vpr vpr 0 dc {op['vpr']:.9g}",
            "xdc dxp dxn dvcm dvsg dvshn dvbal dvbp dvbn 0 vdd 0 kite_inputdc",
            f"vdxp dxp 0 dc {op['xp']:.9g}",
            f"vdxn dxn 0 dc {op['xn']:.9g}",
            f"vdvcm dvcm 0 dc {op['vcm']:.9g}",
            f"vdvsg dvsg 0 dc {op['vsg']:.9g}",
            f"vdvshn dvshn 0 dc {op['vshn']:.9g}",
            f"vdvbp dvbp 0 dc {op['vbp']:.9g}",
            f"vdvbn dvbn 0 dc {op['vbn']:.9g}",
            "vdd vdd 0 {vdd}"]


def device_prints(devices):
    return [f"print @{device.name}[{parameter}]" for device in devices for parameter in OP_PARAMETERS]


def printed_values(output):
    return {key.lstrip("@"): value for key, value in parse_values(output).items()}


# Channel run

def channel_run(folder, header, netlist, vdd):
    """Operating point, capacitors and .noise of the channel on the sign-off's netlist."""
    ngspice(folder, "channel_listing.sp", deck(header, netlist, ["listing e > listing.txt", "quit"]), "model")
    listing = read_text(folder / "listing.txt", "listing")
    capacitors = {name: nodes for name, nodes in parse_capacitors(listing).items() if MODEL_NETS & set(nodes)}
    switches = series_switches(parse_listing(listing))
    control = ["op"] + [f"print v({node})" for node in NODES.values()] + ["print i(vdd)"]
    control += [f"print @{name}[capacitance]" for name in capacitors]
    control += [f"print @{device.name}[gds]" for side in switches.values() for device in side]
    control += ["ac dec 20 1m 1Meg", "write channel_ac.raw v(out) v(src)",
                "noise v(out) vsrc dec 50 0.1 10k", "setplot noise1",
                "write channel_noise.raw frequency inoise_spectrum onoise_spectrum",
                "noise v(out) vsrc dec 30 200 7.5k 1", "setplot noise4", "print all > noise_parts.txt"]
    output = ngspice(folder, "channel.sp", deck(header, netlist, control), "model")
    values = printed_values(output)
    op = {}
    for name, node in NODES.items():
        if f"v({node})" not in values:
            raise MeasureError(f"channel.sp printed no v({node})")
        op[name] = values[f"v({node})"]
    if "i(vdd)" not in values:
        raise MeasureError("channel.sp printed no i(vdd)")
    op["supply_a"] = -values["i(vdd)"]
    for side, group in switches.items():
        op[f"switch_{side}"] = 1 / sum(lookup(values, device, "gds") for device in group)
    fallback = FALLBACK in output.lower() or op["por"] > 0.5 * vdd
    return op, capacitors, values, fallback


def capacitances(capacitors, values, trace):
    """The model's capacitors from the channel's netlist, in F."""
    def between(first, second):
        return capacitance_between(capacitors, values, first, second)

    def to_ground(net, skip):
        return sum(capacitance(values, name) for name, nodes in capacitors.items()
                   if net in nodes and not set(nodes) & skip)

    caps = {
        "c1_p": between(PLATE_P, XP), "c1_n": between(PLATE_N, XN),
        "c2_p": between(XP, VCM), "c2_n": between(XN, OUT),
        "c_po": between(XP, OUT), "c_pn_wire": between(XP, XN),
        "c_p_wire": to_ground(XP, {PLATE_P, VCM, XN, OUT, CS}),
        "c_n_wire": to_ground(XN, {PLATE_N, XP, OUT, CS}),
        "c_xp_cs": between(XP, CS), "c_xn_cs": between(XN, CS),
        "c_cs_wire": to_ground(CS, {XP, XN}),
        "cc": between(N1, OUT), "c_load": to_ground(OUT, {XP, XN, N1, CS}),
    }
    for name, value in caps.items():
        trace.record(name, value, "F", "channel.sp", "op, capacitors of the expanded netlist")
    return caps


def wiring_figures(capacitors, values, caps):
    """The routes' capacitances at the inputs, in fF, as the drawing moves the gain and CMRR.

    Capacitance from xn to out other than C2n's units sits across C2; capacitance between xp and xn
    loads the input differentially; the difference between the C1p and C1n paths (units and routes,
    plate to input) and between the two inputs' capacitances to AC ground sets the common-mode gain.
    """
    def routes_between(first, second):
        pair = sorted((first, second))
        return sum(capacitance(values, name) for name, nodes in capacitors.items()
                   if sorted(nodes) == pair and ".xfb.xcap." not in name)

    return {
        "c_xn_out_ff": 1e15 * routes_between(XN, OUT),
        "c_xp_xn_ff": 1e15 * caps["c_pn_wire"],
        "c1_path_diff_ff": 1e15 * (caps["c1_p"] - caps["c1_n"]),
        "c_input_diff_ff": 1e15 * (caps["c_p_wire"] - caps["c_n_wire"]),
    }


# Block runs

def block_listing(folder, header, netlist, op):
    ngspice(folder, "blocks_listing.sp",
            block_deck(header, netlist, ota_lines(op) + network_lines(op), ["listing e > blocks_listing.txt", "quit"]),
            "model")
    devices = read_listing(folder / "blocks_listing.txt")
    (folder / "blocks_listing.txt").unlink()
    return devices


def gate_parts(values, device):
    """The four gate-current parts: channel and overlap, source and drain side."""
    igcs, igcd = lookup(values, device, "igcs"), lookup(values, device, "igcd")
    return [igcs, lookup(values, device, "igs") - igcs, igcd, lookup(values, device, "igd") - igcd]


def gate_capacitances(values, device):
    """(gate to the common source and well, gate to drain) of one pair device, in F.

    The kit's PSP reports its charges by the operating source and drain, so a
    finger drawn with its drain on the common source reads as the others do.
    """
    to_source = sum(lookup(values, device, name) for name in ("cgs", "cgsol", "cgb"))
    to_drain = sum(lookup(values, device, name) for name in ("cgd", "cgdol"))
    return to_source, to_drain


def fit_ota_noise(path):
    """(white, flicker, slope, residual) of the input-referred noise in a raw file."""
    data = read_raw(path, "noise", ["inoise_spectrum"])
    return fit_flicker(data["frequency"], data["inoise_spectrum"] ** 2)


def ota_run(folder, header, netlist, op, devices, trace):
    """Fitted noise terms, gain and gate currents of the OTA alone."""
    side_p = require(pick(devices, "xota.", kind="p", gate="inp"), "the OTA pair side on inp")
    side_n = require(pick(devices, "xota.", kind="p", gate="out"), "the OTA pair side on inn")
    mirror = require(pick(devices, "xota.", kind="n", between=("xota.n1", "0")), "the mirror output")
    stage2 = require(pick(devices, "xota.", kind="n", between=("out", "0")), "the second stage")
    loads = require(pick(devices, "xota.", kind="p", between=("vdda", "out")), "the second-stage loads")
    chosen = side_p + side_n + mirror + stage2 + loads

    control = ["op", "print i(vdda)"] + device_prints(chosen)
    control += [f"noise v(out) vin dec 50 {FIT_BAND[0]:g} {FIT_BAND[1]:g}", "setplot noise1",
                "write ota_noise.raw frequency inoise_spectrum onoise_spectrum"]
    output = ngspice(folder, "ota.sp", block_deck(header, netlist, ota_lines(op), control), "model")
    values = printed_values(output)
    if FALLBACK in output.lower():
        raise MeasureError("the OTA's operating point fell back to a transient one")

    # thermal and flicker terms
    white, flicker, slope, residual = fit_ota_noise(folder / "ota_noise.raw")
    source = ("ota.sp", f"noise {FIT_BAND[0]:g} Hz to {FIT_BAND[1]:g} Hz, fit white + flicker/f^slope")
    terms = {"white": trace.record("white", white, "V^2/Hz", *source),
             "flicker": trace.record("flicker", flicker, "V^2/Hz at 1 Hz", *source),
             "slope": trace.record("slope", slope, "", *source)}
    trace.record("fit_residual", residual, "rms", *source)

    # gain, gate currents and input capacitance
    def total(group, parameter):
        return sum(lookup(values, device, parameter) for device in group)

    gm1, gm5 = total(side_p, "gm"), total(stage2, "gm")
    a0 = gm1 / (total(side_p, "gds") + total(mirror, "gds")) * gm5 / (total(stage2, "gds") + total(loads, "gds"))
    op_source = ("ota.sp", "op")
    terms.update({
        "gm1": trace.record("gm1", gm1, "S", *op_source),
        "gm5": trace.record("gm5", gm5, "S", *op_source),
        "a0": trace.record("a0", a0, "V/V", *op_source),
        "current": trace.record("ota_current", -values["i(vdda)"], "A", *op_source),
        "gate_p": trace.record("gate_parts_p", sum(abs(part) for device in side_p
                                                   for part in gate_parts(values, device)), "A", *op_source),
        "gate_n": trace.record("gate_parts_n", sum(abs(part) for device in side_n
                                                   for part in gate_parts(values, device)), "A", *op_source),
    })
    for name, side in (("p", side_p), ("n", side_n)):
        to_cs, to_drain = (sum(parts) for parts in zip(*(gate_capacitances(values, device)
                                                         for device in side)))
        terms[f"cg_cs_{name}"] = trace.record(f"cgate_cs_{name}", to_cs, "F", *op_source)
        terms[f"cg_d_{name}"] = trace.record(f"cgate_drain_{name}", to_drain, "F", *op_source)
    return terms


def network_run(folder, header, netlist, op, devices, trace):
    """Pseudo-resistor conductances and the currents of the shunts and the trim at the channel's node voltages."""
    shunts = {"p": require(pick(devices, "xdc.", kind="p", terminal="dxp"), "the xp shunt and trim"),
              "n": require(pick(devices, "xdc.", kind="p", terminal="dxn"), "the xn shunt and trim")}
    control = ["op"] + device_prints(shunts["p"] + shunts["n"])
    control += ["ac dec 10 1m 10", "write network.raw i(vprp_b) i(vprn_b) v(pxp) v(pxn)"]
    output = ngspice(folder, "network.sp", block_deck(header, netlist, network_lines(op), control), "model")
    values = printed_values(output)
    if FALLBACK in output.lower():
        raise MeasureError("the network's operating point fell back to a transient one")

    data = read_raw(folder / "network.raw", "ac", ["i(vprp_b)", "i(vprn_b)", "v(pxp)", "v(pxn)"])
    ac_source = ("network.sp", f"ac at {data['frequency'][0]:g} Hz, Re(I/V) of the stack")
    terms = {"g_p": trace.record("g_prp", conductance(data["frequency"], data["i(vprp_b)"], data["v(pxp)"]),
                                 "S", *ac_source),
             "g_n": trace.record("g_prn", conductance(data["frequency"], data["i(vprn_b)"], data["v(pxn)"]),
                                 "S", *ac_source)}

    # Count a shunt's channel current and its source-side gate parts, because the parts toward
    # vss leave the input untouched. PSP reports by the operating source, which is the input.
    # A trim source has its drain on the input, so its counted gate parts are those of its far
    # side; they are femtoamps against its picoamps of channel current.
    for name, group in shunts.items():
        current = sum(abs(lookup(values, device, "ids")) + sum(abs(part) for part in gate_parts(values, device)[:2])
                      for device in group)
        terms[f"shunt_{name}"] = trace.record(f"shunt_{name}", current, "A", "network.sp", "op")
    return terms


# Model

def star_to_delta(to_p, to_n, to_ground):
    """(between the inputs, xp to ground, xn to ground) of the capacitive star at the floating common source."""
    total = to_p + to_n + to_ground
    return to_p * to_n / total, to_p * to_ground / total, to_n * to_ground / total


def build_model(caps, ota, network, temp_k, switches):
    c_pn, c_p_cs, c_n_cs = star_to_delta(caps["c_xp_cs"] + ota["cg_cs_p"], caps["c_xn_cs"] + ota["cg_cs_n"],
                                         caps["c_cs_wire"])
    return equations.Channel(
        c1_p=caps["c1_p"], c1_n=caps["c1_n"], c2_p=caps["c2_p"], c2_n=caps["c2_n"],
        c_p=caps["c_p_wire"] + c_p_cs + ota["cg_d_p"], c_n=caps["c_n_wire"] + c_n_cs + ota["cg_d_n"],
        c_pn=caps["c_pn_wire"] + c_pn, c_po=caps["c_po"],
        g_p=network["g_p"], g_n=network["g_n"],
        a0=ota["a0"], gbw_hz=ota["gm1"] / (2 * math.pi * caps["cc"]),
        p2_hz=ota["gm5"] / (2 * math.pi * caps["c_load"]),
        white=ota["white"], flicker=ota["flicker"], slope=ota["slope"],
        shot_p=equations.shot_noise([ota["gate_p"]], [network["shunt_p"]], network["g_p"], temp_k),
        shot_n=equations.shot_noise([ota["gate_n"]], [network["shunt_n"]], network["g_n"], temp_k),
        temp_k=temp_k, r_series_p=switches["xp"], r_series_n=switches["xn"])


def compare(model, folder, ota, op, temp_k):
    """Figures of the model beside those of the channel's transistors."""
    data = read_raw(folder / "channel_noise.raw", "noise", ["inoise_spectrum"])
    measured = integrated_noise(data["frequency"], data["inoise_spectrum"], *equations.BAND)
    measured_lfp = integrated_noise(data["frequency"], data["inoise_spectrum"], *LFP_BAND)
    parts = channel_noise_parts(folder / "listing.txt", folder / "noise_parts.txt")
    predicted, by_part = model.noise_vrms()
    gate_only = dataclasses.replace(model, white=0.0, flicker=0.0, shot_n=0.0,
                                    shot_p=equations.shot_noise([ota["gate_p"]], [], 0.0, temp_k))
    f_low, f_high = model.edges()
    response = read_raw(folder / "channel_ac.raw", "ac", ["v(out)", "v(src)"])
    transistors, _ = measure_ac(response["frequency"], response["v(out)"], response["v(src)"])
    return {
        "noise_error_pct": 100 * abs(predicted - measured) / measured,
        "noise_bias_pct": 100 * (predicted - measured) / measured,
        "model_irn_uvrms": 1e6 * predicted,
        "irn_uvrms": 1e6 * measured,
        "model_lfp_uvrms": 1e6 * model.noise_vrms(LFP_BAND)[0],
        "lfp_uvrms": 1e6 * measured_lfp,
        "model_ota_uv": 1e6 * by_part["ota"],
        "model_input_p_uv": 1e6 * by_part["input_p"],
        "model_input_n_uv": 1e6 * by_part["input_n"],
        "model_switches_uv": 1e6 * math.hypot(by_part["switch_p"], by_part["switch_n"]),
        "model_gate_p_uv": 1e6 * gate_only.noise_vrms()[1]["input_p"],
        "pair_shot_uv": parts["pair_shot_uv"],
        "pair_induced_uv": parts["pair_induced_uv"],
        "model_gain_db": model.gain_db(),
        "gain_db": transistors["gain_db"],
        "model_f_low_hz": f_low,
        "f_low_hz": transistors["f_low_hz"],
        "model_f_high_hz": f_high,
        "f_high_hz": transistors["f_high_hz"],
        "model_snr_db": equations.snr_db(predicted),
        "snr_db": equations.snr_db(measured),
        "model_nef": equations.nef(predicted, ota["current"], temp_k),
        "nef": equations.nef(measured, ota["current"], temp_k),
        "nef_supply": equations.nef(measured, op["supply_a"], temp_k),
        "ota_current_ua": 1e6 * ota["current"],
        "gbw_mhz": 1e-6 * model.gbw_hz,
        "a0_db": 20 * math.log10(model.a0),
        "c_pn_pf": 1e12 * model.c_pn,
        "g_prn_ps": 1e12 * model.g_n,
        "fit_white_nv": 1e9 * math.sqrt(model.white),
        "fit_flicker_1k_nv": 1e9 * math.sqrt(model.flicker / 1e3 ** model.slope),
        "fit_slope": model.slope,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        print(f"model: a corner variable is not a number ({error})", file=sys.stderr)
        return 2
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run this as a sign-off command bench", file=sys.stderr)
        return 2

    trace = Trace(folder)
    try:
        # channel first, whose operating point biases the blocks
        op, capacitors, values, fallback = channel_run(folder, header, netlist, vdd)
        if fallback:
            raise MeasureError("the channel's operating point fell back to a transient one")
        caps = capacitances(capacitors, values, trace)
        devices = block_listing(folder, header, netlist, op)
        ota = ota_run(folder, header, netlist, op, devices, trace)
        network = network_run(folder, header, netlist, op, devices, trace)
        switches = {side: trace.record(f"r_series_{side}", op[f"switch_{side}"], "ohm", "channel.sp",
                                       "op, 1/gds of the blanking series switch")
                    for side in ("xp", "xn")}
        model = build_model(caps, ota, network, temp_k, switches)
        figures = compare(model, folder, ota, op, temp_k)
        figures.update(wiring_figures(capacitors, values, caps))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        print("noise_error_pct = nan")
        return 1
    finally:
        # keep the parameters, drop the listing, which holds every model card
        trace.write()
        (folder / "listing.txt").unlink(missing_ok=True)

    failed = False
    for name, value in figures.items():
        if not math.isfinite(value):
            failed = True
        print(f"{name} = {format_number(value) if math.isfinite(value) else 'nan'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
