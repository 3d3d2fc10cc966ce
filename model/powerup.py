"""Power-up figures of the channel from a long supply-ramp record."""

import argparse
import math
import os
import sys

import numpy as np

from model.measure import MeasureError, band_entry, format_number, read_raw

OUT_BAND = 10e-3
SERVO_BAND = 50e-6
SERVO_WINDOW = 10e-3
VECTORS = ["v(out)", "vcm", "vshn", "por", "v(vdd)"]


def window_moves(time, values, window):
    """Window starts, and the change of values over the window from each start."""
    stop = time[-1] - window
    if stop < time[0]:
        raise MeasureError(f"the record from {time[0]:g} to {time[-1]:g} s is shorter than "
                           f"the {window:g} s window")
    starts = np.append(time[time < stop], stop)
    return starts, np.interp(starts + window, time, values) - np.interp(starts, time, values)


def settled_from(time, values, band, window):
    """Start of the first window from which values move less than band over every later window.

    nan when the last window of the record still moves by band or more.
    """
    starts, moves = window_moves(time, values, window)
    moving = np.abs(moves) >= band
    if moving[-1]:
        return math.nan
    if not moving.any():
        return float(starts[0])
    return float(starts[np.flatnonzero(moving)[-1] + 1])


def falling_edge(time, values, level):
    """Last time values fall through level, nan if they end above it."""
    above = values > level
    if above[-1]:
        return math.nan
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(crossings):
        return math.nan
    index = crossings[-1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def measure_powerup(data):
    """Figures from a dict with time, v(out), vcm, vshn, por and v(vdd)."""
    time = data["time"]
    offset = data["v(out)"] - data["vcm"]
    vshn = data["vshn"]
    _, moves = window_moves(time, vshn, SERVO_WINDOW)
    vdd = data["v(vdd)"][-1]

    figures = {
        "stop_s": float(time[-1]),
        "por_release_ms": 1e3 * falling_edge(time, data["por"], vdd / 2),
        "out_vcm_ms": 1e3 * band_entry(time, offset, 0.0, OUT_BAND),
        "out_steady_ms": 1e3 * band_entry(time, data["v(out)"], data["v(out)"][-1], OUT_BAND),
        "servo_settled_ms": 1e3 * settled_from(time, vshn, SERVO_BAND, SERVO_WINDOW),
        "out_vcm_mv": 1e3 * float(offset[-1]),
        "vshn_v": float(vshn[-1]),
        "vshn_drift_uv": 1e6 * float(moves[-1]),
    }

    # say what is left where the record ends unsettled
    notes = []
    if math.isnan(figures["por_release_ms"]):
        notes.append("por_release_ms: por never falls below vdd/2")
    if math.isnan(figures["out_vcm_ms"]):
        notes.append(f"out_vcm_ms: out is {figures['out_vcm_mv']:+.2f} mV from vcm at "
                     f"{time[-1]:g} s, outside the 10 mV band")
    if math.isnan(figures["servo_settled_ms"]):
        notes.append(f"servo_settled_ms: vshn still moves {figures['vshn_drift_uv']:+.1f} uV "
                     f"over the last 10 ms, outside the 50 uV band")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.powerup",
                                     description="Print power-up figures from a supply-ramp record.")
    parser.add_argument("raw", nargs="?", help="raw file, default powerup.raw in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        path = args.raw
        if not path:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("no raw file given and SIGNOFF_DIR is not set")
            path = os.path.join(folder, "powerup.raw")
        figures, notes = measure_powerup(read_raw(path, "tran", VECTORS))
    except MeasureError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 2

    # An unsettled record still gives its final offset and drift, so it exits 0 with nan times.
    for note in notes:
        print(f"powerup: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {format_number(value) if math.isfinite(value) else 'nan'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
