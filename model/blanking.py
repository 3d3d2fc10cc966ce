"""Figures of the blanking cell around each pulse: the kicked series gate, the pins' currents and the hold nodes."""

import argparse
import os
import sys

import numpy as np

from model.errors import MeasureError

# the kicked series gate sw and its kick driver, the pins' currents through the electrodes' sources, and the
# plates and hold nodes
KICK_VECTORS = ["v(xlna.xfb.xblank.sw)", "v(xlna.xfb.xblank.kick)"]
PIN_VECTORS = ["v(inp)", "v(inn)", "i(vapart)", "i(ecm)"]
HOLD_VECTORS = ["v(inp)", "v(inn)", "v(xlna.xfb.ep)", "v(xlna.xfb.en)", "v(xlna.xfb.xblank.bp)",
                "v(xlna.xfb.xblank.bn)"]
# each pin's bleed to vss in the benches' fixture
BLEED_OHM = 1e12
# the artifact's edges, 1 us, and where its phases start after the cathodic phase's tick
EDGE = 1e-6
# the kick has landed within this time of the rise of blank at every corner (about 2 us at slow_cold)
KICK_WITHIN = 20e-6
# the gate follows its driver within this time of the driver's landing
KICK_SETTLE = 1e-6
# the window before each rise of blank over which the levels that it holds are read
BEFORE = 100e-6


def worst(values):
    """The value of the largest magnitude, the first such where two tie."""
    return max(values, key=abs)


def kick_levels(time, sw, kick, timing, vdd):
    """The series gate's level where the kick starts, and its highest level from the kick to the fall of blank.

    The kick starts at the last point at 99 % of vdd before its driver falls through half of vdd after the rise
    of blank, where the simulator's steps are a few nanoseconds, and has landed a microsecond after the driver is below 10 %.
    The pull-down's own edge dips the driver through the kick capacitor first, so the start is found back from
    the driver's fall. Each figure is the highest over the pulses, since a higher gate conducts more.
    """
    pulled, highest = [], []
    for pulse in range(timing.count):
        rise, fall = timing.rise(pulse), timing.fall(pulse)
        window = (time >= rise) & (time < rise + KICK_WITHIN)
        half = np.flatnonzero(window & (kick < 0.5 * vdd))
        landed = np.flatnonzero(window & (kick < 0.1 * vdd))
        if len(half) == 0 or len(landed) == 0:
            raise MeasureError(f"the kick driver does not fall within {1e6 * KICK_WITHIN:g} us of the rise "
                               f"of blank at pulse {pulse + 1}")
        start = np.flatnonzero(kick[:half[0]] >= 0.99 * vdd)
        if len(start) == 0:
            raise MeasureError(f"the kick driver is already low at the start of the record (pulse {pulse + 1})")
        pulled.append(float(sw[start[-1]]))
        held = (time >= time[landed[0]] + KICK_SETTLE) & (time < fall)
        if not np.any(held):
            raise MeasureError(f"blank falls before the kick lands at pulse {pulse + 1}")
        highest.append(float(sw[held].max()))
    return max(pulled), max(highest)


def phase_windows(timing, pulse, phase, gap):
    """The second half of the artifact's positive and negative phase of one pulse, as (start, stop) in s."""
    start = timing.first + pulse * timing.period
    positive = (start + EDGE + phase / 2, start + phase)
    negative_start = start + phase + gap + 2 * EDGE
    negative = (negative_start + phase / 2, start + 2 * phase + gap + EDGE)
    return {"pos": positive, "neg": negative}


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise MeasureError(f"no point between {start:g} and {stop:g} s")
    return float(values[inside].mean())


def pin_currents(data, timing, phase, gap):
    """Current into each pin at the artifact's peak, in each phase, in A, the largest over the pulses.

    The recording electrode's current is the one through the source between it and the tissue, and the
    reference electrode's is what the common-mode source gives beside it. Each pin's bleed to vss is taken off.
    """
    time = data["time"]
    recording = -data["i(vapart)"]
    reference = -data["i(ecm)"] - recording
    pins = {"p": recording - data["v(inp)"] / BLEED_OHM, "n": reference - data["v(inn)"] / BLEED_OHM}
    figures = {}
    for pin, current in pins.items():
        for sign in ("pos", "neg"):
            values = [window_mean(time, current, *phase_windows(timing, pulse, phase, gap)[sign])
                      for pulse in range(timing.count)]
            figures[f"pin_{pin}_{sign}_pa"] = 1e12 * worst(values)
    return figures


def before_rises(time, values, timing):
    """The mean of values over the window before each rise of blank."""
    return [window_mean(time, values, timing.rise(pulse) - BEFORE, timing.rise(pulse)) for pulse in range(timing.count)]


def hold_figures(data, timing):
    """The pins' DC difference before the first pulse, and each hold node's distance from its plate before each
    rise of blank, the largest over the pulses, in V."""
    time = data["time"]
    apart = before_rises(time, data["v(inp)"] - data["v(inn)"], timing)[0]
    figures = {"pins_apart_mv": 1e3 * apart}
    for side, plate, hold in (("p", "v(xlna.xfb.ep)", "v(xlna.xfb.xblank.bp)"),
                              ("n", "v(xlna.xfb.en)", "v(xlna.xfb.xblank.bn)")):
        figures[f"hold_{side}_mv"] = 1e3 * worst(before_rises(time, data[hold] - data[plate], timing))
    return figures


# Sampled noise of the hold path, an estimate from .noise

BOLTZMANN = 1.380649e-23
# a held plate's charge at the input, over the pin, its electrode and the plate (design review DR56)
HELD_PLATE_F = 1.58e-9
PULSE_RATE_HZ = 130.0
BANDS = {"ap": (200.0, 7e3), "beta": (13.0, 30.0)}


def total_noise(frequency, spectrum):
    """rms of a noise density in V/sqrt(Hz) over the whole sweep, by the trapezoidal rule."""
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise sweep holds fewer than ten rising frequencies")
    power = spectrum ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2))


def corner_time(frequency, spectrum):
    """Time constant of a first-order noise density, from where its power falls to half of its lowest point's."""
    power = spectrum ** 2
    below = np.flatnonzero(power < power[0] / 2)
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the hold node's noise density has no corner inside the sweep")
    corner = float(np.interp(power[0] / 2, power[below[0]:below[0] - 2:-1], frequency[below[0]:below[0] - 2:-1]))
    return 1 / (2 * np.pi * corner)


def train_noise(step_rms, tau, band, rate=PULSE_RATE_HZ):
    """rms over a band of a train of independent steps at rate, each decaying with tau.

    Its density is 2 rate step^2 tau^2 / (1 + (2 pi f tau)^2), one-sided.
    """
    low, high = band
    return float(np.sqrt(rate * step_rms ** 2 * tau / np.pi
                         * (np.arctan(2 * np.pi * high * tau) - np.arctan(2 * np.pi * low * tau))))


def sampled_noise(recording, held, temp_c):
    """Estimate of the step that each blank pulse samples onto the input, and of a 130 Hz train of them.

    recording and held are (frequency, density) of one hold node with blank low and high. In recording the
    node's noise is kT over the hold capacitor, which gives that capacitor; with blank high it is kT times the
    hold capacitor in series with C1, over the hold capacitor squared, which gives the series capacitance. Each
    phase leaves its charge on the plate, and the two sides are independent. The hold resets return each step
    with the recording density's time constant.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    recording_v, held_v = total_noise(*recording), total_noise(*held)
    hold = kt / recording_v ** 2
    series = (held_v * hold) ** 2 / kt
    charge = np.hypot(series * recording_v, hold * held_v)
    step = np.sqrt(2) * charge / HELD_PLATE_F
    tau = corner_time(*recording)
    figures = {"sampled_hold_pf": 1e12 * hold, "sampled_series_pf": 1e12 * series, "sampled_fc": 1e15 * charge,
               "sampled_uv": 1e6 * step, "sampled_tau_ms": 1e3 * tau}
    for name, band in BANDS.items():
        figures[f"sampled_train_{name}_uvrms"] = 1e6 * train_noise(step, tau, band)
    return figures


def main(argv=None):
    # model.measure imports this module for its pulse figures, so its raw reader is imported here
    from model.measure import read_raw, signoff_temp

    parser = argparse.ArgumentParser(prog="python3 -m model.blanking",
                                     description="Sampled noise of the hold path, an estimate from .noise.")
    parser.add_argument("raw", nargs="*", metavar="RAW",
                        help="blank_sampled_recording.raw and blank_sampled_held.raw, default in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        paths = args.raw
        if not paths:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("no raw file given and SIGNOFF_DIR is not set")
            paths = [os.path.join(folder, name) for name in ("blank_sampled_recording.raw", "blank_sampled_held.raw")]
        if len(paths) != 2:
            raise MeasureError(f"two raw files are needed, got {len(paths)}")
        phases = []
        for path in paths:
            data = read_raw(path, "noise", ["onoise_spectrum"])
            phases.append((data["frequency"], np.abs(data["onoise_spectrum"])))
        figures = sampled_noise(*phases, signoff_temp())
    except MeasureError as error:
        print(f"blanking: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
