"""Records of the long runs, written from their signoff sim logs."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from model import corners, devices
from model.cells import DRAWN_CELLS, LEAF_CELLS
from model.measure import MeasureError

DRAWN = set(DRAWN_CELLS)
# 'tran tt tone_amp=0.5m: gain_db=39.28, thd_pct=0.11' or 'ac sf_cold: the post of bench ac exited ...'
RESULT = re.compile(r"^(?P<bench>[a-z]\w*) (?P<where>[A-Za-z]\w*(?: \S+=\S+)*): (?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
SCHEMATIC = re.compile(r"Schematic of (?P<cells>[\w, ]+);")
CONFIGURED = re.compile(r"(Configured|Extracted) netlists;")
LOST = "the log holds no result for this run"

POWERUP_CORNERS = ["slow_cold", "fast_hot"]
CROSS_CORNERS = ["sf_cold", "fs_cold"]
CROSS_FIGURES = [
    ("dc", "xp_v", "xp", "V", 4),
    ("dc", "vcm_v", "vcm", "V", 4),
    ("dc", "out_v", "out", "V", 4),
    ("dc", "tail_margin_mv", "tail margin", "mV", 1),
    ("ac", "gain_db", "gain at 1 kHz", "dB", 2),
    ("ac", "f_low_hz", "lower -3 dB edge", "Hz", 2),
    ("ac", "f_high_hz", "upper -3 dB edge", "Hz", 0),
    ("tran", "gain_db", "gain of the 4 mVpp tone", "dB", 2),
    ("tran", "thd_pct", "THD of the 4 mVpp tone", "%", 3),
]
TONE_PEAKS_MV = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]
SWEEP_CORNER = "fast_hot"
SWEEP_FIGURES = [("drain1_v", "pair drain on xp", "V", 4), ("drain2_v", "pair drain on xn", "V", 4),
                 ("drain_diff_mv", "drain difference", "mV", 2), ("gate1_pa", "gate current of xp", "pA", 2),
                 ("gate2_pa", "gate current of xn", "pA", 2)]
TONE_FIGURES = [("thd_pct", 3), ("gain_db", 2), ("trough_margin_mv", 1)]


class Result:
    """One run of a bench: its figures, or the reason it gave none."""

    def __init__(self, bench, where, figures=None, reason=None):
        self.bench = bench
        self.where = where
        self.figures = figures or {}
        self.reason = reason

    def folder(self, out):
        return os.path.join(out, "spec", self.bench, re.sub(r"[ =]", "_", self.where))


def spice_number(text):
    """A SPICE number such as 0.5m or 20p as a float."""
    value = devices.spice_number(text)
    if value is None:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return value


def parse_body(body):
    """Figures of a result line, or None when the line gives a failure instead."""
    figures = {}
    for item in body.split(", "):
        match = FIGURE.match(item)
        if not match:
            return None
        value = match.group("value")
        try:
            figures[match.group("name")] = math.nan if value == "none" else one_value(value)
        except ValueError:
            return None
    return figures


def one_value(text):
    """A figure's value, also where a deck printed it twice, rounded differently, and signoff gives both as
    low..high, which must agree within that rounding."""
    if ".." not in text:
        return float(text)
    low, high = (float(part) for part in text.split("..", 1))
    if not math.isclose(low, high, rel_tol=1e-4, abs_tol=1e-12):
        raise ValueError(f"two values {low:g} and {high:g}")
    return low


def read_log(path, benches):
    """Header entries and results of a record log, keyed by (bench, where)."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    header = {}
    results = {}
    netlist = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("# "):
            key, _, value = line[2:].partition(": ")
            header.setdefault(key, []).append(value)
            continue
        found = SCHEMATIC.search(line)
        if found:
            netlist = netlist_words(found.group("cells"))
        elif CONFIGURED.search(line):
            netlist = netlist_words("")
        match = RESULT.match(line)
        if not match or match.group("bench") not in benches:
            continue
        figures = parse_body(match.group("body"))
        result = Result(match.group("bench"), match.group("where"), figures,
                        None if figures is not None else match.group("body"))
        results[result.bench, result.where] = result

    # check the log
    for key in ("made by", "run"):
        if key not in header:
            raise MeasureError(f"{path}: no '# {key}:' line, not a record log")
    if not results:
        raise MeasureError(f"{path}: no result of {', '.join(benches)}, the runs did not finish")
    return header, results, netlist or "netlist not stated in the log"


def netlist_words(cells):
    """What signoff simulated, in the project's words."""
    schematic = {cell.strip() for cell in cells.split(",") if cell.strip()}
    if not schematic:
        return "extracted core"
    if DRAWN <= schematic or set(LEAF_CELLS) <= schematic:
        return "schematic"
    return f"schematic of {', '.join(sorted(schematic))}, the rest extracted"


def result_of(results, bench, where):
    return results.get((bench, where)) or Result(bench, where, reason=LOST)


def run_notes(result, header, log_names=("post.log", "command.log")):
    """The measurement's own notes on its failed figures, from the run's logs."""
    notes = []
    for name in log_names:
        path = os.path.join(result.folder(out_folder(header, result.bench)), name)
        if os.path.isfile(path):
            notes += [line.split(": ", 1)[1] for line in Path(path).read_text().splitlines()
                      if line.split(":")[0] in ("measure", "powerup", "dc") and ": " in line
                      and not line.startswith("measure: read ")]
    return notes


def out_folder(header, bench):
    """The folder of the logged run of bench: its --out, or signoff's default."""
    for run in header["run"]:
        words = run.split()
        if "sim" not in words[:-1]:
            continue
        config, *named = words[words.index("sim") + 1:]
        benches = named[:next((index for index, word in enumerate(named) if word.startswith("-")),
                              len(named))]
        if bench not in benches:
            continue
        if "--out" in named[:-1]:
            return named[named.index("--out") + 1]
        return f"build/signoff/{Path(config).stem}.sim.{'+'.join(benches)}"
    raise MeasureError(f"no logged run of bench {bench}")


# Tables

def table(headings, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [headings, ["-" * width for width in widths], *rows]]
    return lines


def number(value, digits):
    return "nan" if math.isnan(value) else f"{value:.{digits}f}"


def head(made_by):
    return [f"Generated by '{made_by}' from its signoff sim logs under build/records; do not edit.", ""]


def failures_block(failures):
    if not failures:
        return ["Failures: none."]
    return ["Failures:"] + [f"- {failure}" for failure in failures]


# Power-up

def powerup_lines(header, results, netlist):
    out = out_folder(header, "powerup")
    lines = head(header["made by"][0])
    lines += [
        "Power-up of the channel from a 1 ms supply ramp, 0 V to vdd through 10 ohm, with the",
        "electrode source at rest. The record runs to a fixed 3 s, more than six time constants",
        "of the slowest servo crossover (0.34 Hz, slow_hot). The step stays under 0.6 us for the",
        "first 3 ms, through the ramp and the release of por, and is limited to 5 us afterwards.",
        "",
        "out within 10 mV of vcm: time from which |out - vcm| stays within 10 mV to the end.",
        "out steady: time from which out stays within 10 mV of its value at the end.",
        "servo settled: start of the first 10 ms window from which vshn (xlna.xfb.vshn) moves",
        "by less than 50 uV over every later 10 ms window.",
        "operating point: out - vcm of the dc bench at the same corner, the state that the",
        "power-up should reach.",
        "",
        f"Netlist: {netlist}. Every figure is from the transistors.",
        *[f"Run: {run}" for run in header["run"]],
        "",
    ]
    rows = []
    failures = []
    for corner in POWERUP_CORNERS:
        result = result_of(results, "powerup", corner)
        operating = result_of(results, "dc", corner)
        if operating.reason:
            operating_cell = "failed"
            failures.append(f"dc at {corner}: {operating.reason}")
        else:
            operating_cell = f"{number(operating_offset(operating), 2)} mV"
        if result.reason:
            rows.append([corner, *["failed"] * 6, operating_cell])
            failures.append(f"{corner}: {result.reason}")
            continue
        figures = result.figures
        stop = figures.get("stop_s", math.nan)
        offset = figures.get("out_vcm_mv", math.nan)
        drift = figures.get("vshn_drift_uv", math.nan)

        # unsettled figures say what is left
        out_time = figures.get("out_vcm_ms", math.nan)
        if math.isnan(out_time):
            out_cell = f"not by {stop:g} s"
            failures.append(f"{corner}: out is {offset:+.1f} mV from vcm at {stop:g} s, "
                            f"{abs(offset) - 10:.1f} mV outside the 10 mV band")
        else:
            out_cell = f"{out_time:.1f} ms"
        servo_time = figures.get("servo_settled_ms", math.nan)
        if math.isnan(servo_time):
            servo_cell = f"not by {stop:g} s"
            failures.append(f"{corner}: vshn still moves {drift:+.1f} uV over the last 10 ms, "
                            f"{abs(drift) - 50:.1f} uV outside the 50 uV band")
        else:
            servo_cell = f"{servo_time:.1f} ms"
        steady = figures.get("out_steady_ms", math.nan)
        rows.append([corner, f"{number(figures.get('por_release_ms', math.nan), 3)} ms", out_cell,
                     "not steady" if math.isnan(steady) else f"{steady:.1f} ms", servo_cell,
                     f"{number(offset, 2)} mV", f"{number(drift, 1)} uV", operating_cell])
    lines += table(["Corner", "por release", "out within 10 mV of vcm", "out steady",
                    "servo settled", "out - vcm at end", "vshn, last 10 ms", "operating point"],
                   rows)
    lines += ["", f"Run folders: {out}/spec/powerup/CORNER, "
                  f"{out_folder(header, 'dc')}/spec/dc/CORNER."]
    return lines + [""] + failures_block(failures)


def operating_offset(result):
    """out - vcm in mV of a dc bench result."""
    return 1e3 * (result.figures.get("out_v", math.nan) - result.figures.get("vcm_v", math.nan))


# Cross corners

def record_head(header, netlist, description):
    """Opening lines of a record: who made it, what it runs, its netlist and its run."""
    return head(header["made by"][0]) + description + [
        "",
        f"Netlist: {netlist}. Every figure is from the transistors.",
        f"Run: {header['run'][0]}",
        "",
    ]


def cross_lines(header, results, netlist):
    lines = record_head(header, netlist, [
        "The dc, ac and tran benches of the channel's sign-off configuration at the cross corners:",
        "sf_cold (MOS sf) and fs_cold (MOS fs), both at 1.08 V and 0 C with res, cap and hbt at wcs,",
        "as slow_cold. Nominal devices, no mismatch samples."])
    rows = []
    failures = []
    for bench, name, label, unit, digits in CROSS_FIGURES:
        row = [label, f"{bench}.{name}"]
        for corner in CROSS_CORNERS:
            result = result_of(results, bench, corner)
            if result.reason:
                row.append("failed")
                continue
            value = result.figures.get(name, math.nan)
            row.append("nan" if math.isnan(value) else f"{number(value, digits)} {unit}")
            if math.isnan(value):
                notes = run_notes(result, header)
                failures.append(f"{bench}.{name} at {corner}: not measured"
                                + (f" ({'; '.join(notes)})" if notes else ""))
        rows.append(row)
    lines += table(["Figure", "Bench figure", *CROSS_CORNERS], rows)

    # runs that gave no figures at all
    for bench in ("dc", "ac", "tran"):
        for corner in CROSS_CORNERS:
            result = result_of(results, bench, corner)
            if result.reason:
                failures.append(f"{bench} at {corner}: {result.reason}")
    lines += ["", "Run folders: " + ", ".join(
        f"{out_folder(header, bench)}/spec/{bench}/CORNER" for bench in ("dc", "ac", "tran")) + "."]
    return lines + [""] + failures_block(failures)


# Linearity

def tone_runs(results):
    """{corner: {peak_mv: result}} of the tran runs with tone_amp set."""
    runs = {}
    for (bench, where), result in results.items():
        parts = where.split()
        amps = [part.split("=", 1)[1] for part in parts[1:] if part.startswith("tone_amp=")]
        if bench == "tran" and amps:
            runs.setdefault(parts[0], {})[round(spice_number(amps[0]) * 1e3, 6)] = result
    return runs


def linearity_lines(header, results, netlist):
    run = header["run"][0]
    out = out_folder(header, "tran")
    worst = header.get("worst thd", ["not given in the log"])[0]
    pick = re.match(r"(\S+) (\S+) in (.+)$", worst)
    if pick:
        worst = f"{pick.group(1)} ({pick.group(2)} %, {pick.group(3)})"
    corner_list = re.search(r"--corner (\S+)", run)
    chosen = corner_list.group(1).split(",") if corner_list else ["tt"]
    lines = head(header["made by"][0])
    lines += [
        "THD and gain of the channel against the amplitude of its 1 kHz input tone, from the",
        "tran bench with its peak tone_amp set from 0.5 to 4 mV (1 to 8 mVpp), 1 s of",
        "settling and then the 10 ms window.",
        "",
        f"Corners: {', '.join(chosen)}. The worst THD corner of the channel's last run is",
        f"the highest thd row figure by model.corners.worst: {worst}.",
        "",
        "trough: trough_margin_mv of the tran bench, the least of out less the second stage's",
        "saturation voltage over the window. Below zero the stage is in triode at the trough.",
        "",
        f"Netlist: {netlist}. Every figure is from the transistors.",
        "The model of the channel is a linear small-signal model and gives no distortion,",
        "so it does not cover THD.",
        f"Run: {run}",
        "",
    ]
    runs = tone_runs(results)
    rows = []
    failures = []
    for peak in TONE_PEAKS_MV:
        row = [f"{2 * peak:g}", f"{peak:g}"]
        for corner in chosen:
            result = runs.get(corner, {}).get(peak) or Result(
                "tran", f"{corner} tone_amp={peak:g}m", reason=LOST)
            if result.reason:
                row += ["failed"] * len(TONE_FIGURES)
                failures.append(f"{corner}, {2 * peak:g} mVpp: {result.reason}")
                continue
            values = [result.figures.get(name, math.nan) for name, _ in TONE_FIGURES]
            row += [number(value, digits) for value, (_, digits) in zip(values, TONE_FIGURES)]
            if any(map(math.isnan, values)):
                notes = run_notes(result, header)
                failures.append(f"{corner}, {2 * peak:g} mVpp: not measured"
                                + (f" ({'; '.join(notes)})" if notes else ""))
        rows.append(row + ["does not cover THD"])
    headings = ["Input mVpp", "Peak mV"]
    for corner in chosen:
        headings += [f"{corner} THD %", f"{corner} gain dB", f"{corner} trough mV"]
    lines += table(headings + ["Model"], rows)
    lines += ["", f"Run folders: {out}/spec/tran/CORNER_tone_amp_PEAK."]
    return lines + [""] + failures_block(failures)


# Temperature sweep at fast_hot

def sweep_runs(results):
    """{temp_c: result} of the dc runs at the sweep corner with temp set."""
    runs = {}
    for (bench, where), result in results.items():
        parts = where.split()
        temps = [part.split("=", 1)[1] for part in parts[1:] if part.startswith("temp=")]
        if bench == "dc" and parts[0] == SWEEP_CORNER and temps:
            runs[float(temps[0])] = result
    return runs


def ff_sweep_lines(header, results, netlist):
    lines = record_head(header, netlist, [
        "The dc bench of the channel's sign-off configuration at fast_hot (MOS ff, 1.32 V, res, cap and",
        "hbt at bcs) with the temperature swept from 0 C to 70 C, nominal devices. Both pair drains sit",
        "on matched loads, so their difference and the two gate currents show how far the two inputs'",
        "gate currents part over temperature."])
    runs = sweep_runs(results)
    failures = []
    if not runs:
        failures.append(f"no dc run at {SWEEP_CORNER} with the temperature set")
    rows = []
    for temp in sorted(runs):
        result = runs[temp]
        row = [f"{temp:g} C"]
        if result.reason:
            failures.append(f"dc at {temp:g} C: {result.reason}")
            rows.append(row + ["failed"] * (len(SWEEP_FIGURES) + 1))
            continue
        values = [result.figures.get(name, math.nan) for name, _, _, _ in SWEEP_FIGURES]
        for (name, _, unit, digits), value in zip(SWEEP_FIGURES, values):
            row.append("nan" if math.isnan(value) else f"{number(value, digits)} {unit}")
            if math.isnan(value):
                failures.append(f"dc.{name} at {temp:g} C: not measured")
        difference = values[4] - values[3]
        row.append("nan" if math.isnan(difference) else f"{number(difference, 2)} pA")
        rows.append(row)
    lines += table(["Temperature", *(label for _, label, _, _ in SWEEP_FIGURES), "gate difference (xn - xp)"],
                   rows)
    lines += ["", f"Run folder: {out_folder(header, 'dc')}/spec/dc/{SWEEP_CORNER}_temp_T."]
    return lines + [""] + failures_block(failures)


# Trains of blanked artifacts

TRAIN_CORNERS = ["slow_cold", "slow_hot"]
TRAIN_PULSES = 60
TRAIN_OFFSETS = [10, 30, 60]
SWEEP_AMPLITUDES_V = [0.1, 0.3, 0.5, 0.7, 1.0]
SWEEP_ARTIFACT_CORNERS = ["tt", "slow_cold", "fast_hot"]
RECOVERY_LIMIT_US = 1000
BAND_MV = 2


def set_runs(results, bench, parameter):
    """{corner: {value: result}} of a bench's runs with one parameter set by --at."""
    runs = {}
    for (name, where), result in results.items():
        parts = where.split()
        values = [part.split("=", 1)[1] for part in parts[1:] if part.startswith(f"{parameter}=")]
        if name == bench and values:
            runs.setdefault(parts[0], {})[round(spice_number(values[0]), 9)] = result
    return runs


def recovery_cell(result, header, name, failures, what):
    """A recovery figure as a cell, with its failure when it is unmeasured, a lower bound or over the limit."""
    value = result.figures.get(name, math.nan)
    notes = run_notes(result, header)
    if math.isnan(value) and f"{name}: the bench ran no case with blank held low at this supply" in notes:
        return "not run at this supply"
    bound = any(note.startswith(f"{name}:") for note in notes)
    if math.isnan(value):
        failures.append(f"{what}: {name} not measured")
        return "nan"
    if bound:
        failures.append(f"{what}: out never came back within {BAND_MV} mV of the reference "
                        f"before the next pulse ({name} at least {value:.0f} us)")
        return f"> {value:.0f} us"
    if value > RECOVERY_LIMIT_US:
        failures.append(f"{what}: {name} is {value:.1f} us, over {RECOVERY_LIMIT_US} us")
    return f"{value:.1f} us"


def long_train_lines(header, results, netlist):
    lines = record_head(header, netlist, [
        f"The artifact bench's stimulus repeated for {TRAIN_PULSES} pulses at 130 Hz with blanking: 60 us a phase,",
        "20 us gap, 0.3 V common mode and 30 mV differential, blank in the sequencer's order from 30 us",
        "before the first phase for 235 us, with the 200 uVpp tone at 1 kHz throughout. The charge that",
        "a blank pulse takes off an input returns through its hold reset within a few milliseconds, and",
        "what is left decays with the lower edge, so the steps can add over the train.",
        "",
        "offset after N: mean of out in the full case less the reference over the 0.5 ms before the",
        "rise of blank for pulse N + 1 (after the last pulse, before the end of the record).",
        "recovery, last five: from each fall of blank until out stays within 2 mV of the reference,",
        "worst of the last five pulses. recovery, pulse 5 on: the same from the fifth pulse on.",
        "recovery, blank low: the same with blank held low, to show why the mode exists."])
    runs = set_runs(results, "long_train", "pulses")
    rows = []
    failures = []
    for corner in TRAIN_CORNERS:
        result = runs.get(corner, {}).get(TRAIN_PULSES) or Result(
            "long_train", f"{corner} pulses={TRAIN_PULSES}", reason=LOST)
        if result.reason:
            rows.append([corner, *["failed"] * (len(TRAIN_OFFSETS) + 4)])
            failures.append(f"{corner}: {result.reason}")
            continue
        row = [corner]
        for count in TRAIN_OFFSETS:
            offset = result.figures.get(f"offset_{count}_mv", math.nan)
            row.append(f"{number(offset, 3)} mV")
            if math.isnan(offset):
                failures.append(f"{corner}: offset after {count} pulses not measured")
            elif abs(offset) > BAND_MV:
                failures.append(f"{corner}: the offset after {count} pulses, {offset:+.3f} mV, "
                                f"is outside the {BAND_MV} mV recovery band")
        row.append(recovery_cell(result, header, "recovery_last_us", failures, corner))
        row.append(recovery_cell(result, header, "recovery_us", failures, corner))
        row.append(recovery_cell(result, header, "recovery_off_us", [], corner))
        row.append(f"{number(result.figures.get('tone_error_db', math.nan), 3)} dB")
        rows.append(row)
    lines += table(["Corner", *(f"offset after {count}" for count in TRAIN_OFFSETS), "recovery, last five",
                    "recovery, pulse 5 on", "recovery, blank low", "tone error"], rows)
    lines += ["", f"Run folder: {out_folder(header, 'long_train')}/spec/long_train/CORNER_pulses_{TRAIN_PULSES}."]
    return lines + [""] + failures_block(failures)


def artifact_sweep_lines(header, results, netlist):
    lines = record_head(header, netlist, [
        "The artifact bench (ten pulses at 130 Hz, 60 us a phase, 20 us gap, blank in the sequencer's",
        "order from 30 us before the first phase for 235 us, the 200 uVpp tone at 1 kHz throughout)",
        "with the common mode of the artifact set from 0.1 V to 1 V (artifact_cm) and a tenth of it",
        "differential on the recording electrode. The pins sit at vss, and while blank is high the",
        "series switches' gate is kicked below vss, so a pin below vss leaves its switch off until the",
        "pin's own junction to the substrate conducts.",
        "",
        "recovery: from each fall of blank until out stays within 2 mV of the reference, worst of",
        "pulses 5 to 10. offset: out in the full case less the reference over the 0.5 ms before the",
        "end of the record, after the tenth pulse."])
    runs = set_runs(results, "artifact", "artifact_cm")
    rows = []
    failures = []
    largest = {}
    for amplitude in SWEEP_AMPLITUDES_V:
        row = [f"{amplitude:g} V", f"{1e3 * amplitude / 10:g} mV"]
        for corner in SWEEP_ARTIFACT_CORNERS:
            result = runs.get(corner, {}).get(round(amplitude, 9)) or Result(
                "artifact", f"{corner} artifact_cm={amplitude:g}", reason=LOST)
            what = f"{corner}, {amplitude:g} V"
            if result.reason:
                row += ["failed"] * 3
                failures.append(f"{what}: {result.reason}")
                continue
            before = len(failures)
            row.append(recovery_cell(result, header, "recovery_us", failures, what))
            tone_error = result.figures.get("tone_error_db", math.nan)
            offset = result.figures.get("offset_10_mv", math.nan)
            row += [f"{number(tone_error, 3)} dB", f"{number(offset, 3)} mV"]
            if math.isnan(tone_error) or abs(tone_error) > 0.5:
                failures.append(f"{what}: tone error {number(tone_error, 3)} dB, outside +/-0.5 dB")
            if len(failures) == before and largest.get(corner, 0) == amplitude_before(amplitude):
                largest[corner] = amplitude
        rows.append(row)
    headings = ["Common mode", "Differential"]
    for corner in SWEEP_ARTIFACT_CORNERS:
        headings += [f"{corner} recovery", f"{corner} tone error", f"{corner} offset"]
    lines += table(headings, rows)
    lines += [""] + [f"Largest common mode with recovery within {RECOVERY_LIMIT_US} us and the tone within "
                     f"0.5 dB at {corner}: " + (f"{largest[corner]:g} V" if corner in largest
                                                 else f"none of the swept amplitudes")
                     for corner in SWEEP_ARTIFACT_CORNERS]
    lines += ["", f"Run folder: {out_folder(header, 'artifact')}/spec/artifact/CORNER_artifact_cm_AMPLITUDE."]
    return lines + [""] + failures_block(failures)


# Stimulator

# the leaf cells, and kite_stimpump, which earlier records list as a cell
STIM_CELLS = {"kite_stimbias", "kite_stimamp", "kite_stimdac", "kite_stimnet", "kite_stimnull", "kite_stimpump"}
STIM_TRAIN_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
STIM_RESIDUAL_LIMIT_MV = 50
STIM_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
STIM_PULSE_FIGURES = [("fullscale_ua", "full scale", "uA", 1), ("net_charge_pct", "net charge", "%", 2),
                      ("i0_ua", "I0", "uA", 2), ("edge_us", "slowest edge", "us", 2)]


def stim_netlist(netlist):
    """The stimulator's netlist words: its cells are never drawn, so a run of them all is its schematic."""
    if netlist.startswith("schematic of "):
        named = {cell.strip() for cell in netlist[len("schematic of "):].split(", the rest")[0].split(",")}
        if named <= STIM_CELLS:
            return "schematic"
    return netlist


def stim_train_lines(header, results, netlist):
    lines = record_head(header, stim_netlist(netlist), [
        "The stimulator's train bench at the corners that CI leaves out: 20 full-scale pulses at 130 Hz",
        "into 1 kOhm and 0.5 uF through the sequencer, 60 us a phase and a 20 us gap, with the null of",
        "the code-0 current at every pulse.",
        "",
        "residual: stim - ret 1 ms after the discharge of the last pulse, against +/-50 mV.",
        "worst net charge: the largest net charge of the 20 pulses, from the rise of cath to the rise",
        "of dis, over the cathodic phase's charge."])
    rows, failures = [], []
    for corner in STIM_TRAIN_CORNERS:
        result = result_of(results, "stim_train", corner)
        if result.reason:
            rows.append([corner, "failed", "failed", "failed"])
            failures.append(f"{corner}: {result.reason}")
            continue
        residual = result.figures.get("residual_mv", math.nan)
        worst = result.figures.get("train_net_charge_pct", math.nan)
        count = result.figures.get("pulses", math.nan)
        rows.append([corner, f"{number(residual, 3)} mV", f"{number(worst, 2)} %", number(count, 0)])
        if math.isnan(residual) or abs(residual) > STIM_RESIDUAL_LIMIT_MV:
            failures.append(f"{corner}: residual {number(residual, 3)} mV, outside +/-{STIM_RESIDUAL_LIMIT_MV} mV")
        if count != 20:
            failures.append(f"{corner}: the record holds {number(count, 0)} pulses, not 20")
    lines += table(["Corner", "residual", "worst net charge", "pulses"], rows)
    lines += ["", f"Run folder: {out_folder(header, 'stim_train')}/spec/stim_train/CORNER."]
    return lines + [""] + failures_block(failures)


def stim_bare_supply_lines(header, results, netlist):
    lines = record_head(header, stim_netlist(netlist), [
        "The stimulator's pulse bench with the supply's 100 nF bypass capacitor removed (bypass=0), so",
        "that the 10 Ohm alone feeds the stimulator's supply pin, at every corner. The benches in CI keep",
        "the 100 nF."])
    runs = set_runs(results, "stim_pulse", "bypass")
    rows, failures = [], []
    for corner in STIM_CORNERS:
        result = runs.get(corner, {}).get(0.0) or Result("stim_pulse", f"{corner} bypass=0", reason=LOST)
        if result.reason:
            rows.append([corner, *["failed"] * len(STIM_PULSE_FIGURES)])
            failures.append(f"{corner}: {result.reason}")
            continue
        row = [corner]
        for name, _, unit, digits in STIM_PULSE_FIGURES:
            value = result.figures.get(name, math.nan)
            row.append(f"{number(value, digits)} {unit}")
            if math.isnan(value):
                failures.append(f"{corner}: {name} not measured")
        rows.append(row)
    lines += table(["Corner", *(label for _, label, _, _ in STIM_PULSE_FIGURES)], rows)
    lines += ["", f"Run folder: {out_folder(header, 'stim_pulse')}/spec/stim_pulse/CORNER_bypass_0."]
    return lines + [""] + failures_block(failures)


STIM_SAMPLE_ROWS = [("stim_net_charge_30", "net charge", "%", 2, -2, 2, ["tt", "fast_hot"]),
                    ("stim_i0_30", "I0", "uA", 2, -2, 2, ["tt", "fast_hot"]),
                    ("stim_function_30", "full scale", "uA", 1, 235.6, 260.4, ["tt"]),
                    ("stim_dc_current_30", "DC current, full scale", "nA", 1, -25, 25, ["tt", "fast_hot"]),
                    ("stim_dc_current_low_30", "DC current, code 3", "nA", 1, -25, 25, ["tt", "fast_hot"])]
STIM_SAMPLES = 30


def stim_samples_lines(header, results, netlist):
    lines = record_head(header, stim_netlist(netlist), [
        f"The stimulator's pulse bench over {STIM_SAMPLES} mismatch samples a corner, one full-scale pulse into",
        "1 kOhm and 0.5 uF with the null of the code-0 current. CI runs the first 10 samples of each set.",
        "",
        "net charge: from the rise of cath to the rise of dis, over the cathodic phase's charge.",
        "I0: the mean load current over the second half of the gap. full scale: the mean magnitude of",
        "the two phases' currents. DC current: the net charge times 130 Hz, at full scale and at code 3.",
        "Each figure's samples are read from the run's values.csv."])
    values = corners.read_values(os.path.join(out_folder(header, "stim_pulse"), "spec", "values.csv"))
    rows, failures = [], []
    for row, label, unit, digits, low, high, wanted in STIM_SAMPLE_ROWS:
        found = {}
        for entry in values:
            match = corners.WHERE.match(entry["where"])
            if entry["row"] == row and match.group("sample"):
                found.setdefault(match.group("corner"), []).append((int(match.group("sample")), entry["value"]))
        for corner in wanted:
            samples = sorted(found.get(corner, []))
            if len(samples) != STIM_SAMPLES:
                failures.append(f"{label} at {corner}: {len(samples)} samples in the run, not {STIM_SAMPLES}")
            figures = [value for _, value in samples]
            if not figures:
                rows.append([label, corner, "0", "failed", "failed", "failed"])
                continue
            outside = [(number, value) for number, value in samples
                       if math.isnan(value) or not low <= value <= high]
            rows.append([label, corner, str(len(samples)), f"{number(min(figures), digits)} {unit}",
                         f"{number(max(figures), digits)} {unit}", str(len(outside))])
            failures += [f"{label} at {corner}, sample {sample}: {number(value, digits)} {unit}, outside "
                         f"{low:g} to {high:g} {unit}" for sample, value in outside]
    lines += table(["Figure", "Corner", "samples", "least", "most", "outside"], rows)
    lines += ["", f"Run folder: {out_folder(header, 'stim_pulse')}/spec/stim_pulse/CORNER_sample_N."]
    return lines + [""] + failures_block(failures)


def amplitude_before(amplitude):
    """The swept amplitude below this one, 0 for the first, so that the largest good one is a run from the bottom."""
    index = SWEEP_AMPLITUDES_V.index(amplitude)
    return SWEEP_AMPLITUDES_V[index - 1] if index else 0


RECORDS = {
    "powerup": (["powerup", "dc"], powerup_lines),
    "ff_sweep": (["dc"], ff_sweep_lines),
    "cross_corners": (["dc", "ac", "tran"], cross_lines),
    "linearity": (["tran"], linearity_lines),
    "long_train": (["long_train"], long_train_lines),
    "artifact_sweep": (["artifact"], artifact_sweep_lines),
    "stim_train": (["stim_train"], stim_train_lines),
    "stim_bare_supply": (["stim_pulse"], stim_bare_supply_lines),
    "stim_samples": (["stim_pulse"], stim_samples_lines),
}


def read_logs(paths, benches):
    """Header entries, results and netlist of one or more record logs."""
    header, results, netlists = {}, {}, []
    for path in paths:
        entries, found, netlist = read_log(path, benches)
        for key, values in entries.items():
            header.setdefault(key, []).extend(values)
        results.update(found)
        netlists.append(netlist)
    if len(set(netlists)) > 1:
        raise MeasureError(f"{', '.join(map(str, paths))}: the logs ran different netlists "
                           f"({'; '.join(netlists)})")
    return header, results, netlists[0]


def write_record(name, target, logs):
    benches, lines_of = RECORDS[name]
    header, results, netlist = read_logs(logs, benches)
    text = "\n".join(lines_of(header, results, netlist)) + "\n"
    Path(target).write_text(text)
    print(f"records: wrote {target} from {', '.join(map(str, logs))}", file=sys.stderr)


def worst_thd(values):
    """(corner, value) of the worst THD of a run's values.csv."""
    where, value = corners.worst(corners.row_figures(corners.read_values(values), "thd"), "max")
    return corners.corner_of(where), value


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m model.records",
                                  description="Write the records of the long runs.")
    commands = top.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write a record from its logs")
    write.add_argument("name", choices=sorted(RECORDS))
    write.add_argument("target")
    write.add_argument("logs", nargs="+", metavar="LOG")
    pick = commands.add_parser("worst-thd", help="print the worst THD corner of a values.csv")
    pick.add_argument("values")
    args = top.parse_args(argv)

    try:
        if args.command == "write":
            write_record(args.name, args.target, args.logs)
        else:
            corner, value = worst_thd(args.values)
            print(f"records: worst THD {value:g} % at {corner} in {args.values}", file=sys.stderr)
            print(f"{corner} {value:g}")
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
