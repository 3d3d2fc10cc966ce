"""Common-mode and supply rejection record."""

import argparse
import math
import os
import re
import statistics
import sys

from model import corners, records
from model.cells import DRAWN_CELLS
from model.devices import parse_values
from model.measure import MeasureError

FIGURES = {
    "cmrr_50_db": "CMRR at 50 Hz",
    "cmrr_1k_db": "CMRR at 1 kHz",
    "psrr_10_db": "PSRR at 10 Hz",
    "psrr_50_db": "PSRR at 50 Hz",
    "psrr_1k_db": "PSRR at 1 kHz",
}
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
BENCH = "rejection"
DECIDER = "cmrr_50_db"
CORE = DRAWN_CELLS
COMMAND = re.compile(r"^\S*signoff sim ")
SCHEMATIC = re.compile(r"Schematic of ([\w, ]+);")


# Runs

def read_log(path):
    """(command, lines) of a signoff log whose first line is the command that wrote it."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = open(path).read().splitlines()
    if not lines or not COMMAND.match(lines[0]):
        raise MeasureError(f"{path}: the first line is not the signoff sim command of the run")
    return lines[0], lines[1:]


def printed(run_log):
    """Figures printed as 'name = number' in an ngspice run log, and its error lines."""
    text = open(run_log, errors="replace").read()
    errors = [line.strip() for line in text.splitlines() if line.startswith("Error")]
    return parse_values(text), errors


def failure_reason(figures, errors, name):
    if errors:
        return errors[0]
    if any(figures.get(por, 0) > 0.5 for por in ("por_dm", "por_cm", "por_ps")):
        return "por still asserted after an operating point, which fell back to a transient"
    if name not in figures:
        return "not printed"
    return "printed as nan"


def read_runs(folder, wheres):
    """{where: {figure: value}} and the failures of the runs under folder/spec/rejection."""
    base = os.path.join(os.fspath(folder), "spec", BENCH)
    if not os.path.isdir(base):
        raise MeasureError(f"{base}: no such folder, the signoff sim run is missing")
    values = {}
    failures = []
    for where in wheres:
        run_log = os.path.join(base, where.replace(" ", "_"), "run.log")
        if os.path.isfile(run_log):
            figures, errors = printed(run_log)
        else:
            figures, errors = {}, [f"no run log at {run_log}"]
        values[where] = {}
        for name in FIGURES:
            value = figures.get(name, math.nan)
            values[where][name] = value
            if not math.isfinite(value):
                values[where][name] = math.nan
                failures.append(f"{where}: {name}: {failure_reason(figures, errors, name)}")
    return values, failures


def sample_wheres(corner, count):
    return [f"{corner} sample {number}" for number in range(1, count + 1)]


def netlists(log_lines):
    """Words for the netlist of a run, from the cells that signoff reports as schematic, or from its line
    that every netlist was the configured one, the channel drawn whole and extracted."""
    for line in log_lines:
        match = SCHEMATIC.search(line)
        if match:
            schematic = [cell.strip() for cell in match.group(1).split(",")]
            if any(cell in schematic for cell in CORE):
                raise MeasureError(f"a core cell ran from its schematic: {line}")
            return f"extracted core ({', '.join(CORE)}), schematic rest ({', '.join(schematic)})"
        if records.CONFIGURED.search(line):
            return "extracted core (the channel drawn whole, extracted flat)"
    raise MeasureError("the signoff log does not say which cells ran from their schematics")


# Worst corner

def worst_corner(folder):
    values, _ = read_runs(folder, CORNERS)
    return corners.worst({corner: values[corner][DECIDER] for corner in CORNERS}, "min")


# Record

def number(value):
    return "failed" if math.isnan(value) else f"{value:.2f}"


def spread(values):
    measured = sorted(value for value in values if not math.isnan(value))
    if not measured:
        return ["failed"] * 3 + [f"0 of {len(values)}"]
    return [number(measured[0]), number(statistics.median(measured)), number(measured[-1]),
            f"{len(measured)} of {len(values)}"]


def table(header, rows):
    return "\n".join(records.table(header, rows))


def record(folder, samples):
    """Text of the record from the runs under folder, and its failures."""
    corner_log = os.path.join(folder, "corners.log")
    corner_command, corner_lines = read_log(corner_log)
    netlist = netlists(corner_lines)
    nominal, failures = read_runs(os.path.join(folder, "corners"), CORNERS)
    worst, worst_value = corners.worst({corner: nominal[corner][DECIDER] for corner in CORNERS},
                                       "min")
    commands = [corner_command]
    sample_logs = {corner: os.path.join(folder, f"samples_{corner}.log")
                   for corner in dict.fromkeys(["tt", worst])}

    # samples at tt and at the worst corner
    spreads = {}
    for corner, log in sample_logs.items():
        command, lines = read_log(log)
        if netlists(lines) != netlist:
            raise MeasureError(f"{log}: the run used other netlists than {corner_log}")
        if command not in commands:
            commands.append(command)
        values, sample_failures = read_runs(os.path.join(folder, f"samples_{corner}"),
                                            sample_wheres(corner, samples))
        failures += sample_failures
        spreads[corner] = {name: spread([values[where][name] for where in values])
                           for name in FIGURES}

    out = []
    out.append("# Generated by 'make rejection' (model/rejection.py). Do not edit, run it again.")
    out.append("")
    out.append("Common-mode and supply rejection of the channel, kite_lna")
    out.append("")
    out.append(f"Netlist: {netlist}.")
    out.append("Runs:")
    out += [f"  {command}" for command in commands]
    out.append("")
    out.append("CMRR is the differential gain over the common-mode gain at the same frequency, and")
    out.append("PSRR the midband differential gain at 1 kHz over the gain from vdd to out, in dB.")
    out.append("The differential source drives the recording electrode with the reference electrode")
    out.append("on ground, the common-mode source drives both electrodes, and the supply ripple is")
    out.append("an ac source on vdd.")
    out.append("")
    if math.isnan(worst_value):
        out.append(f"Worst corner: {worst}, where the nominal {DECIDER} failed.")
    else:
        out.append(f"Worst corner: {worst}, the lowest nominal {DECIDER} "
                   f"({worst_value:.2f} dB) of the four corners.")
    out.append("")

    for corner, figures in spreads.items():
        out.append(f"{samples} mismatch samples at {corner} (seeds 1 to {samples}), dB")
        out.append("")
        rows = [[name, FIGURES[name], *figures[name]] for name in FIGURES]
        out.append(table(["figure", "", "min", "median", "max", "measured"], rows))
        out.append("")

    out.append("Nominal corners, no mismatch, dB")
    out.append("")
    rows = [[name, FIGURES[name], *(number(nominal[corner][name]) for corner in CORNERS)]
            for name in FIGURES]
    out.append(table(["figure", "", *CORNERS], rows))
    out.append("")

    out.append("Failures")
    out.append("")
    out += [f"  {failure}" for failure in failures] or ["  none"]
    return "\n".join(out) + "\n", failures


# Command line

def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m model.rejection",
                                  description="Pick the worst corner of the rejection runs, "
                                              "or write their record.")
    steps = top.add_subparsers(dest="step", required=True)
    pick = steps.add_parser("worst", help="print the corner with the lowest nominal cmrr_50_db")
    pick.add_argument("folder", help="--out folder of the nominal four-corner run")
    write = steps.add_parser("record", help="write the record")
    write.add_argument("folder", help="folder of the runs, with corners.log and samples_CORNER.log")
    write.add_argument("--samples", type=int, default=30)
    write.add_argument("--output", required=True)
    args = top.parse_args(argv)

    try:
        if args.step == "worst":
            corner, value = worst_corner(args.folder)
            print(f"rejection: worst corner {corner}, {DECIDER} = {value:.2f} dB", file=sys.stderr)
            print(corner)
            return 0

        text, failures = record(args.folder, args.samples)
    except MeasureError as error:
        print(f"rejection: {error}", file=sys.stderr)
        return 2

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"rejection: wrote {args.output}, {len(failures)} failure(s)", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
