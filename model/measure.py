"""Bench figures from ngspice raw files."""

import argparse
import contextlib
import dataclasses
import math
import os
import sys

import numpy as np
from spicelib import RawRead

from model.blanking import HOLD_VECTORS, KICK_VECTORS, PIN_VECTORS, hold_figures, kick_levels, pin_currents
from model.devices import band_noise_parts, channel_noise_parts
from model.errors import MeasureError
from model.names import to_dotted

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MIN_POINTS = 10
SAMPLES_PER_PERIOD = 1024

PLOT_NAMES = {
    "ac": "AC Analysis",
    "noise": "Noise Spectral Density Curves",
    "tran": "Transient Analysis",
}
SCALES = {"ac": "frequency", "noise": "frequency", "tran": "time"}
PLOT_HINTS = {"noise": " (write it from the noise1 plot, after 'setplot noise1')"}

RAW_FILES = {
    "ac": ["ac.raw"],
    "noise": ["noise.raw"],
    "tran": ["tran.raw"],
    "loop": ["loop_main.raw", "loop_reset.raw", "loop_servo.raw", "loop_centre.raw", "loop_blank.raw"],
    "startup": ["startup.raw"],
    "artifact": ["artifact_ref.raw", "artifact_full.raw", "artifact_off.raw"],
    "blanking": ["blanking_ref.raw", "blanking_blank.raw"],
    "artifact_long": ["artifact_long_ref.raw", "artifact_long_blank.raw", "artifact_long_full.raw"],
    "artifact_apart": ["artifact_apart_ref.raw", "artifact_apart_blank.raw", "artifact_apart_full.raw"],
    "blank_powerup": ["blank_powerup_ref.raw", "blank_powerup_blank.raw"],
}
LOOPS = {"main": "", "reset": "reset_", "servo": "servo_", "centre": "centre_", "blank": "blank_"}


# Raw files

def read_raw(path, kind, vectors):
    """Return the scale and the named vectors of a raw file as numpy arrays.

    kind is "ac", "noise" or "tran". Names match case-insensitively, and a
    bare name also matches the v(name) and i(name) that ngspice writes for a
    voltage or current vector made with let. AC vectors are complex, the
    others real.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise MeasureError(f"{path}: file is empty")

    # Load every trace now, because spicelib opens a truncated file
    # without complaint and fails only when a trace is read.
    try:
        with contextlib.redirect_stdout(sys.stderr):
            raw = RawRead(path, dialect="ngspice", verbose=False)
            plot = raw.get_plot_name()
            # names of the channel drawn whole in the schematic's spelling (model.names)
            waves = {to_dotted(name.lower()): np.asarray(raw.get_trace(name).get_wave())
                     for name in raw.get_trace_names()}
    except Exception as error:
        raise MeasureError(f"{path}: not a readable ngspice raw file ({error})") from None

    # check the plot
    if not waves:
        raise MeasureError(f"{path}: not a readable ngspice raw file (no vectors found)")
    expected = PLOT_NAMES[kind]
    if plot != expected:
        raise MeasureError(f"{path}: plot is '{plot}', expected '{expected}'"
                           + PLOT_HINTS.get(kind, ""))

    # pick the vectors
    scale = SCALES[kind]
    data = {}
    for name in [scale] + [name for name in vectors if name != scale]:
        key = name.lower()
        for candidate in (key, f"v({key})", f"i({key})"):
            if candidate in waves:
                break
        else:
            raise MeasureError(f"{path}: vector '{name}' is missing "
                               f"(found {', '.join(waves)})")
        wave = waves[candidate]
        data[name] = wave.astype(complex) if kind == "ac" and name != scale else wave.real
        if not np.all(np.isfinite(data[name])):
            raise MeasureError(f"{path}: vector '{name}' holds non-finite values")

    # check the points
    count = len(data[scale])
    if count < MIN_POINTS:
        raise MeasureError(f"{path}: only {count} points, at least {MIN_POINTS} are needed")
    for name, wave in data.items():
        if len(wave) != count:
            raise MeasureError(f"{path}: vector '{name}' has {len(wave)} points, "
                               f"the scale has {count}")
    steps = np.diff(data[scale])
    if scale == "frequency" and (data[scale][0] <= 0 or np.any(steps <= 0)):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    if scale == "time" and (np.any(steps < 0) or data[scale][-1] <= data[scale][0]):
        raise MeasureError(f"{path}: time is not increasing")

    print(f"measure: read {path}, {plot}, {count} points", file=sys.stderr)
    return data


# AC response

def gain_db(out, src):
    return 20 * np.log10(np.abs(out / src))


def gain_at(freq, gain, at=1e3):
    """Gain in dB at one frequency, interpolated in log-frequency."""
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not "
                           f"contain {at:g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), gain))


def _edge(freq, gain, ref, drop, downward):
    reference = gain_at(freq, gain, ref)
    threshold = reference - drop
    log_freq = np.log10(freq)
    indices = np.flatnonzero(freq < ref)[::-1] if downward else np.flatnonzero(freq > ref)

    # walk away from the reference until the gain falls below the threshold
    last_log, last_gain = math.log10(ref), reference
    for index in indices:
        if gain[index] < threshold:
            fraction = (threshold - last_gain) / (gain[index] - last_gain)
            return float(10 ** (last_log + fraction * (log_freq[index] - last_log)))
        last_log, last_gain = log_freq[index], gain[index]
    return math.nan


def lower_edge(freq, gain, ref=1e3, drop=3.0):
    """First frequency below ref where the gain (dB) falls drop dB under its value at ref."""
    return _edge(freq, gain, ref, drop, downward=True)


def upper_edge(freq, gain, ref=1e3, drop=3.0):
    """First frequency above ref where the gain (dB) falls drop dB under its value at ref."""
    return _edge(freq, gain, ref, drop, downward=False)


def measure_ac(freq, out, src):
    if np.any(src == 0):
        raise MeasureError("v(src) is zero at some frequency, so the gain is undefined")
    gain = gain_db(out, src)
    reference = gain_at(freq, gain)
    figures = {
        "gain_db": reference,
        "f_high_hz": upper_edge(freq, gain),
        "f_low_hz": lower_edge(freq, gain),
    }

    # explain missing edges
    notes = []
    if math.isnan(figures["f_low_hz"]):
        notes.append(f"f_low_hz: NO -3 dB POINT below 1 kHz, the gain stays within 3 dB "
                     f"of {reference:.2f} dB down to the sweep start at {freq[0]:g} Hz")
    if math.isnan(figures["f_high_hz"]):
        notes.append(f"f_high_hz: NO -3 dB POINT above 1 kHz, the gain stays within 3 dB "
                     f"of {reference:.2f} dB up to the sweep end at {freq[-1]:g} Hz")
    return figures, notes


# Noise

def _segment_power(f0, f1, p0, p1, low, high):
    # Fall back to a straight line where the PSD has a zero, because a
    # power law cannot pass through zero.
    if p0 <= 0 or p1 <= 0:
        p_low, p_high = np.interp([low, high], [f0, f1], [p0, p1])
        return (p_low + p_high) * (high - low) / 2

    # integrate the power law through both points
    slope = math.log(p1 / p0) / math.log(f1 / f0)
    p_low = p0 * (low / f0) ** slope
    span = math.log(high / low)
    exponent = (slope + 1) * span
    factor = math.expm1(exponent) / exponent if abs(exponent) > 1e-12 else 1 + exponent / 2
    return p_low * low * span * factor


def integrated_noise(freq, density, start=200.0, stop=7e3):
    """RMS value in V of a density in V/sqrt(Hz) from start to stop.

    The PSD is interpolated in log-log between points.
    """
    tolerance = 1e-6
    if freq[0] > start * (1 + tolerance) or freq[-1] < stop * (1 - tolerance):
        raise MeasureError(f"the noise sweep {freq[0]:g} to {freq[-1]:g} Hz does not "
                           f"cover {start:g} to {stop:g} Hz")
    psd = np.asarray(density) ** 2
    total = 0.0
    for index in range(len(freq) - 1):
        low = max(freq[index], start)
        high = min(freq[index + 1], stop)
        if high > low:
            total += _segment_power(freq[index], freq[index + 1],
                                    psd[index], psd[index + 1], low, high)
    return math.sqrt(total)


# local field potential band, below the action-potential band of the noise row
LFP_BAND = (1.5, 200.0)


def measure_noise(freq, density):
    return {"irn_uvrms": integrated_noise(freq, density) * 1e6,
            "lfp_uvrms": integrated_noise(freq, density, *LFP_BAND) * 1e6}, []


# Transient tone

def tone_window(time, f0, periods):
    """Start and stop of the last whole periods of f0 in the record."""
    if periods < 1 or f0 <= 0:
        raise MeasureError(f"the window needs f0 > 0 and at least one period, "
                           f"got f0 = {f0:g} Hz and {periods} periods")
    stop = time[-1]
    length = periods / f0
    start = stop - length
    if start < time[0] - 1e-9 * length:
        raise MeasureError(f"the record from {time[0]:g} to {stop:g} s is shorter than "
                           f"{periods} periods of {f0:g} Hz ({length:g} s)")
    return start, stop


def resample(time, values, start, stop, count):
    """Values on count uniform points from start, stop excluded."""
    grid = start + (stop - start) * np.arange(count) / count
    return np.interp(grid, time, values)


def harmonics(time, values, f0, periods=10, count=9):
    """Amplitudes of harmonics 1 to count of f0 over the last periods.

    Index k of the result is harmonic k, and index 0 holds the mean level.
    A straight line is fitted together with the harmonics, because a DC level
    that drifts over the window would otherwise leak into them.
    """
    start, stop = tone_window(time, f0, periods)
    length = SAMPLES_PER_PERIOD * periods
    samples = resample(time, values, start, stop, length)

    # fit a level, a slope and each harmonic by least squares
    index = np.arange(length)
    phase = 2 * np.pi * periods * index / length
    columns = [np.ones(length), (index - (length - 1) / 2) / length]
    for harmonic in range(1, count + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return np.concatenate(([fit[0]], np.hypot(fit[2::2], fit[3::2])))


def thd(amplitudes):
    """Total harmonic distortion in percent from harmonics() amplitudes."""
    if amplitudes[1] == 0:
        return math.nan
    return float(100 * math.sqrt(np.sum(amplitudes[2:] ** 2)) / amplitudes[1])


def measure_tran(time, out, src, f0=1e3, periods=10):
    out_tone = harmonics(time, out, f0, periods)
    src_tone = harmonics(time, src, f0, periods)

    # take window statistics of the output
    start, stop = tone_window(time, f0, periods)
    samples = resample(time, out, start, stop, SAMPLES_PER_PERIOD * periods)
    inside = out[time >= start]

    notes = []
    if src_tone[1] > 0 and out_tone[1] > 0:
        gain = float(20 * math.log10(out_tone[1] / src_tone[1]))
    else:
        gain = math.nan
        notes.append(f"gain_db: no {f0:g} Hz tone in v(src) or v(out)")
    fundamental = out_tone[1] if out_tone[1] > 0 else math.nan
    figures = {
        "gain_db": gain,
        "thd_pct": thd(out_tone),
        "hd2_pct": float(100 * out_tone[2] / fundamental),
        "hd3_pct": float(100 * out_tone[3] / fundamental),
        "out_min_v": float(min(samples.min(), inside.min())),
        "out_max_v": float(max(samples.max(), inside.max())),
        "out_dc_v": float(samples.mean()),
    }
    if math.isnan(fundamental):
        notes.append(f"thd_pct: v(out) carries no {f0:g} Hz tone")
    return figures, notes


# Loop gain

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from Tian's two AC runs, with closed loop = A/(1+T).

    Run 1 has 1 V AC in the series probe source and no current injection,
    run 2 has 1 A AC injected and 0 V in the series source. v is the voltage
    of the probe node and i the branch current of the probe source as ngspice
    reports it. The probe node must be the positive node of the series source
    and the current source must push its current into that node (for example
    'vprobe x y dc 0 ac 1' and 'iprobe 0 x dc 0 ac 0').
    """
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def unity_crossings(freq, loop_gain):
    """(fc_hz, pm_deg) at every crossing of |T| = 1, lowest frequency first.

    The phase is unwrapped from its principal value at the lowest frequency
    and PM = 180 + phase in degrees.
    """
    log_freq = np.log10(freq)
    with np.errstate(divide="ignore"):
        log_magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = log_magnitude > 0

    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        fc = 10 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
        pm = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(fc), float(pm)))
    return crossings


def phase_margin(freq, loop_gain):
    """(pm_deg, fc_hz) of the crossing with the smallest margin, nan if |T| never crosses 1."""
    crossings = unity_crossings(freq, loop_gain)
    if not crossings:
        return math.nan, math.nan
    fc, pm = min(crossings, key=lambda crossing: crossing[1])
    return pm, fc


def measure_loop(loops):
    """Figures of the main loop, in normal, reset and blanking modes, and of both servo loops, each given as (freq, T)."""
    figures = {}
    notes = []
    for name, prefix in LOOPS.items():
        freq, loop_gain = loops[name]
        crossings = unity_crossings(freq, loop_gain)
        pm, fc = phase_margin(freq, loop_gain)
        figures[prefix + "pm_deg"] = pm
        figures[prefix + "fc_hz"] = fc

        # report odd loops
        start_phase = math.degrees(np.angle(loop_gain[0]))
        if abs(start_phase) > 90:
            notes.append(f"{name} loop: T starts at {start_phase:.0f} deg at {freq[0]:g} Hz, "
                         f"check the sign of the loop and the probe")
        if not crossings:
            magnitude = np.abs(loop_gain)
            notes.append(f"{name} loop: |T| NEVER CROSSES 1 from {freq[0]:g} to {freq[-1]:g} Hz "
                         f"(|T| from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
        elif len(crossings) > 1:
            listed = ", ".join(f"{pm_at:.1f} deg at {fc_at:.4g} Hz" for fc_at, pm_at in crossings)
            notes.append(f"{name} loop: |T| crosses 1 {len(crossings)} times ({listed}), "
                         f"the smallest margin is reported")

    margins = [figures[prefix + "pm_deg"] for prefix in LOOPS.values()]
    figures["min_pm_deg"] = math.nan if any(map(math.isnan, margins)) else min(margins)
    return figures, notes


# Stimulation artifact

ARTIFACT_VECTORS = ["v(out)", "v(xlna.xfb.vshn)", "v(xlna.xfb.vsg)", "v(xlna.por)", "v(blank)"]
# cases of each bench, in the order of their raw files, and those that assert blank
CASES = {"artifact": ("ref", "full", "off"), "blanking": ("ref", "blank"), "artifact_long": ("ref", "blank", "full"),
         "artifact_apart": ("ref", "blank", "full"), "blank_powerup": ("ref", "blank")}
BLANKED = ("full", "blank")
PULSES = {"artifact": 10, "blanking": 3, "artifact_long": 10, "artifact_apart": 10, "blank_powerup": 3}
# the first cathodic phase where a bench starts it elsewhere than at 1 ms, after its own power-up
FIRST = {"blank_powerup": 3e-3}
# phase and gap of each artifact, in s
PHASES = {"artifact_long": (127e-6, 31e-6)}
DEFAULT_PHASE = (60e-6, 20e-6)
OFFSET_AFTER = (10, 30, 60)
# windows of the step that blank leaves, in s: before each rise of blank, and from and to after each fall
STEP_BEFORE = 100e-6
STEP_AFTER = (100e-6, 200e-6)
# por must be released this long before the first rise of blank in a power-up record
BEFORE_RESET = 1e-3


@dataclasses.dataclass(frozen=True)
class PulseTiming:
    """Times of the pulse benches, in s: the cathodic phase, the period, and blank around each pulse.

    blank follows the sequencer's order, rising lead before the cathodic phase and high for width.
    """
    first: float = 1e-3
    period: float = 7.6923e-3
    count: int = 10
    lead: float = 30e-6
    width: float = 235e-6
    grid: float = 1e-6

    def rise(self, pulse):
        return self.first + pulse * self.period - self.lead

    def fall(self, pulse):
        return self.rise(pulse) + self.width


# blank of the sequencer's longest pulse, 127 us a phase with a 31 us gap
BLANK_WIDTH = {"artifact_long": 380e-6}


def on_grid(data, timing):
    """Each case's vectors on one uniform time grid, over the whole train of pulses."""
    stop = min(case["time"][-1] for case in data.values())
    if stop < timing.fall(timing.count - 1) + 2e-3:
        raise MeasureError(f"the records stop at {stop:g} s, before the last pulse has been followed")
    grid = np.arange(0.0, stop, timing.grid)
    return grid, {case: {name: np.interp(grid, values["time"], values[name]) for name in ARTIFACT_VECTORS}
                  for case, values in data.items()}


def tone_amplitude(grid, values, start, stop, f0):
    """Amplitude of f0 over [start, stop), with an offset and a slope fitted beside it."""
    inside = (grid >= start) & (grid < stop)
    time = grid[inside] - start
    basis = np.column_stack([np.sin(2 * np.pi * f0 * time), np.cos(2 * np.pi * f0 * time),
                             np.ones_like(time), time])
    fit = np.linalg.lstsq(basis, values[inside], rcond=None)[0]
    return float(math.hypot(fit[0], fit[1]))


def window_mean_at(grid, values, start, stop):
    inside = (grid >= start) & (grid < stop)
    if not np.any(inside):
        raise MeasureError(f"no point between {start:g} and {stop:g} s")
    return float(values[inside].mean())


def recovery_time(grid, error, start, stop, band):
    """Time from start until |error| stays within band before stop, and whether it did."""
    inside = (grid >= start) & (grid < stop)
    times = grid[inside]
    outside = np.nonzero(np.abs(error[inside]) > band)[0]
    if len(outside) == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(times) - 1:
        return float(stop - start), False
    return float(times[last + 1] - start), True


def check_cases(grid, cases, timing):
    """blank must be high over every pulse of a blanked case and low in the others, and por low at the start."""
    vdd = max(values["v(blank)"].max() for values in cases.values())
    if vdd <= 0:
        raise MeasureError("blank is never high in any case")
    for case, values in cases.items():
        wanted = case in BLANKED
        for pulse in range(timing.count):
            middle = (timing.rise(pulse) + timing.fall(pulse)) / 2
            level = np.interp(middle, grid, values["v(blank)"])
            if (level > vdd / 2) != wanted:
                state = "high" if wanted else "low"
                raise MeasureError(f"blank is not {state} at pulse {pulse + 1} of the {case} case "
                                   f"({level:.3g} V at {middle:g} s)")
        por = values["v(xlna.por)"][0]
        if por > vdd / 2:
            raise MeasureError(f"por is asserted at the start of the {case} case ({por:.3g} V), "
                               f"the mark of an operating point that fell back to a transient")


def check_reset(values, timing):
    """por must be asserted after the start of a power-up record and released before the first rise of blank."""
    vdd = values["v(blank)"].max()
    time, por = values["time"], values["v(xlna.por)"]
    before = time < timing.rise(0) - BEFORE_RESET
    if not np.any(before) or por[before].max() < vdd / 2:
        raise MeasureError("por is never asserted before the first pulse, so the record holds no power-up")
    if np.interp(timing.rise(0) - BEFORE_RESET, time, por) > vdd / 2:
        raise MeasureError(f"por is still asserted {1e6 * BEFORE_RESET:g} us before the first rise of blank")


def tone_gain(grid, out, timing, f0, tone_in):
    """Midband gain from the reference's tone between the first two pulses."""
    start = timing.fall(0) + 1e-3
    return tone_amplitude(grid, out, start, start + 5 / f0, f0) / tone_in


def servo_shift_uv(cases, case):
    """Largest change of either servo output at the end of a case against the reference."""
    shifts = [cases[case][name][-1] - cases["ref"][name][-1] for name in ("v(xlna.xfb.vshn)", "v(xlna.xfb.vsg)")]
    return 1e6 * max(shifts, key=abs)


def worst_recovery(grid, error, timing, pulses, band):
    """Longest recovery over the given pulses, from each fall of blank to the next rise, and whether it ended."""
    worst, settled = 0.0, True
    for pulse in pulses:
        stop = min(timing.rise(pulse + 1), grid[-1] + timing.grid)
        time, done = recovery_time(grid, error, timing.fall(pulse), stop, band)
        if time >= worst:
            worst, settled = time, done
    return worst, settled


def blank_steps(grid, cases, timing):
    """Step that each blank pulse leaves at out, the blanking-alone case against the reference."""
    error = cases["blank"]["v(out)"] - cases["ref"]["v(out)"]
    return [window_mean_at(grid, error, timing.fall(pulse) + STEP_AFTER[0], timing.fall(pulse) + STEP_AFTER[1])
            - window_mean_at(grid, error, timing.rise(pulse) - STEP_BEFORE, timing.rise(pulse))
            for pulse in range(timing.count)]


def measure_artifact(data, timing, f0=1e3, tone_in=100e-6, band=2e-3, settle=4, off_case=True):
    """Recovery, tone error and the offset left at out around the pulses, from the reference, full and off cases.

    Recovery and tone error are taken from pulse settle + 1 on, after the steps of the first pulses have added up.
    A blanking-alone case, where the bench runs one, gives the injection as the blanking bench does. off_case
    False says that the bench never runs the case with blank held low.
    """
    grid, cases = on_grid(data, timing)
    check_cases(grid, cases, timing)
    out = {case: values["v(out)"] for case, values in cases.items()}
    later = range(settle, timing.count)
    notes = []

    # recovery against the reference, from the fifth pulse on and over the last five
    figures = {}
    for case, name, pulses in (("full", "recovery_us", later), ("off", "recovery_off_us", later),
                               ("full", "recovery_last_us", range(max(timing.count - 5, settle), timing.count))):
        if case not in out:
            if off_case:
                notes.append(f"{name}: the bench ran no case with blank held low at this supply")
            continue
        worst, settled = worst_recovery(grid, out[case] - out["ref"], timing, pulses, band)
        figures[name] = 1e6 * worst
        if not settled:
            notes.append(f"{name}: out is still more than {1e3 * band:g} mV from the reference at the next "
                         f"pulse, so {1e6 * worst:.0f} us is a lower bound")

    # offset left at out after 10, 30 and 60 pulses, over the 0.5 ms before the next rise of blank
    for count in OFFSET_AFTER:
        if count <= timing.count:
            end = min(timing.rise(count), grid[-1])
            figures[f"offset_{count}_mv"] = 1e3 * window_mean_at(grid, out["full"] - out["ref"], end - 0.5e-3, end)

    # tone between pulses, five periods from 1 ms after each fall
    errors = []
    for pulse in later:
        start = timing.fall(pulse) + 1e-3
        stop = start + 5 / f0
        full = tone_amplitude(grid, out["full"], start, stop, f0)
        ref = tone_amplitude(grid, out["ref"], start, stop, f0)
        errors.append(20 * math.log10(full / ref) if full > 0 and ref > 0 else math.nan)
    figures["tone_error_db"] = max(errors, key=lambda value: abs(value) if math.isfinite(value) else math.inf)
    figures["servo_shift_uv"] = servo_shift_uv(cases, "full")
    gain = tone_gain(grid, out["ref"], timing, f0, tone_in)
    figures["artifact_gain_db"] = 20 * math.log10(gain)

    # step that each blank leaves, referred to the input
    if "blank" in cases:
        worst = max(blank_steps(grid, cases, timing), key=abs)
        figures["injection_uv"] = 1e6 * abs(worst) / gain
        figures["injection_signed_uv"] = 1e6 * worst / gain
    return figures, notes


def measure_blanking(data, timing, f0=1e3, tone_in=100e-6):
    """Step that each blank pulse leaves at the input, from the reference and blanking cases."""
    grid, cases = on_grid(data, timing)
    check_cases(grid, cases, timing)
    gain = tone_gain(grid, cases["ref"]["v(out)"], timing, f0, tone_in)

    # Take both windows inside the bench's 5 us stretch around each pulse, because at the 10 us limit
    # between pulses the difference of the two runs wanders by a microvolt at the input (design notes, F67).
    worst = max(blank_steps(grid, cases, timing), key=abs)
    return {
        "injection_uv": 1e6 * abs(worst) / gain,
        "injection_signed_uv": 1e6 * worst / gain,
        "blanking_servo_shift_uv": servo_shift_uv(cases, "blank"),
        "blanking_gain_db": 20 * math.log10(gain),
    }, []


# Start-up

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def window_mean(time, values, span):
    """Time-weighted mean over the last span seconds of the record."""
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(f"the record from {time[0]:g} to {stop:g} s is shorter than "
                           f"the {span:g} s averaging window")
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside]))
    area = np.sum((window_values[1:] + window_values[:-1]) * np.diff(window_time)) / 2
    return float(area / span)


def band_entry(time, values, center, band):
    """Earliest time after which values stay within band of center to the end, nan if never."""
    outside = np.abs(values - center) > band
    if outside[-1]:
        return math.nan
    if not outside.any():
        return float(time[0])

    # interpolate where the trace last enters the band
    last = np.flatnonzero(outside)[-1]
    edge = center + math.copysign(band, values[last] - center)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def settle_time(time, values, final, tolerance=0.1):
    """Earliest time after which values stay within tolerance*|final| of final, nan if never."""
    return band_entry(time, values, final, tolerance * abs(final))


def measure_startup(data, k=4.0, temp_c=27.0):
    """Start-up figures from a dict with time, iref, iinj, vr, pvdd, v(out), v(vcm)."""
    if k <= 1:
        raise MeasureError(f"the beta multiplier ratio K must exceed 1, got {k:g}")
    time = data["time"]
    iref_final = window_mean(time, data["iref"], 20e-6)
    vr_final = window_mean(time, data["vr"], 20e-6)
    ratio = vr_final / (thermal_voltage(temp_c) * math.log(k))
    injector = window_mean(time, np.abs(data["iinj"]), 20e-6)
    settle = settle_time(time, data["iref"], iref_final)

    # judge the start-up
    # Report a start-up that never settles, or that ends wrong, as not settled within the
    # record (its length), so that the figure fails its limit instead of voiding the run.
    notes = []
    record_end = float(time[-1])
    if math.isnan(settle):
        settle = record_end
        notes.append("settle_us: iref never stays within 10 % of its final value, "
                     "reported as the record length")
    if abs(ratio - 1) > 0.25:
        settle = record_end
        notes.append(f"settle_us: the reference is off its formula by {100 * (ratio - 1):+.0f} % "
                     f"(vr = {vr_final * 1e3:.2f} mV, Ut*ln K at {temp_c:g} C), "
                     f"so it did not start properly, reported as the record length")
    if injector > 10e-9:
        settle = record_end
        notes.append(f"settle_us: the injector still carries {injector * 1e9:.1f} nA, "
                     f"more than 10 nA, reported as the record length")

    figures = {
        "iref_ua": iref_final * 1e6,
        "iref_formula_ratio": ratio,
        "injector_na": injector * 1e9,
        "settle_us": settle * 1e6,
        "power_uw": window_mean(time, data["pvdd"], 200e-6) * 1e6,
        "out_v": float(data["v(out)"][-1]),
        "out_vcm_mv": float(data["v(out)"][-1] - data["v(vcm)"][-1]) * 1e3,
    }
    return figures, notes


# Command line

# The artifact bench leaves out its case with blank held low away from the nominal supply, and says so in its log.
OPTIONAL_CASES = {"artifact": ("artifact_off.raw", "artifact: no case with blank held low at this supply")}


def raw_paths(bench, given):
    names = RAW_FILES[bench]
    if not given and bench in OPTIONAL_CASES and os.environ.get("SIGNOFF_DIR"):
        name, marker = OPTIONAL_CASES[bench]
        folder = os.environ["SIGNOFF_DIR"]
        log = os.path.join(folder, "run.log")
        left_out = os.path.isfile(log) and marker in open(log, errors="replace").read()
        if left_out and not os.path.isfile(os.path.join(folder, name)):
            names = [other for other in names if other != name]
    if given:
        if len(given) != len(names):
            raise MeasureError(f"{bench} needs {len(names)} raw file(s) "
                               f"({' '.join(names)}), got {len(given)}")
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no raw file given and SIGNOFF_DIR is not set")
    return [os.path.join(folder, name) for name in names]


def signoff_temp():
    text = os.environ.get("SIGNOFF_TEMP", "27")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: '{text}'") from None


def bench_figures(bench, paths, args):
    if bench == "ac":
        data = read_raw(paths[0], "ac", ["v(out)", "v(src)"])
        return measure_ac(data["frequency"], data["v(out)"], data["v(src)"])
    if bench == "noise":
        data = read_raw(paths[0], "noise", ["inoise_spectrum"])
        figures, notes = measure_noise(data["frequency"], data["inoise_spectrum"])
        if args.parts:
            folder = os.path.dirname(paths[0])
            listing = os.path.join(folder, "listing.txt")
            figures.update(channel_noise_parts(listing, os.path.join(folder, "noise_parts.txt")))
            figures.update(band_noise_parts(listing, os.path.join(folder, "noise_parts_lfp.txt"), "lfp_"))
        return figures, notes
    if bench == "tran":
        data = read_raw(paths[0], "tran", ["v(out)", "v(src)"])
        return measure_tran(data["time"], data["v(out)"], data["v(src)"], args.f0, args.periods)
    if bench == "loop":
        loops = {}
        for name, path in zip(LOOPS, paths):
            data = read_raw(path, "ac", ["tloop"])
            loops[name] = data["frequency"], data["tloop"]
        return measure_loop(loops)
    if bench == "startup":
        data = read_raw(paths[0], "tran", ["iref", "iinj", "vr", "pvdd", "v(out)", "v(vcm)"])
        return measure_startup(data, args.k, args.temp)
    if bench in CASES:
        cases = [case for case in CASES[bench] if case != "off"] if len(paths) < len(CASES[bench]) else CASES[bench]
        data = {case: read_raw(path, "tran", ARTIFACT_VECTORS) for case, path in zip(cases, paths)}
        timing = PulseTiming(first=args.first if args.first is not None else FIRST.get(bench, PulseTiming.first),
                             period=args.period, count=getattr(args, "pulses", None) or PULSES[bench],
                             width=BLANK_WIDTH.get(bench, PulseTiming.width))
        if bench == "blanking":
            figures, notes = measure_blanking(data, timing, tone_in=args.tone)
            figures.update(kick_figures(paths[1], data["blank"], timing))
            return figures, notes
        if bench == "blank_powerup":
            figures, notes = measure_blanking(data, timing, tone_in=args.tone)
            check_reset(data["blank"], timing)
            figures.update(hold_figures(read_raw(paths[1], "tran", HOLD_VECTORS), timing))
            return figures, notes
        figures, notes = measure_artifact(data, timing, tone_in=args.tone, off_case="off" in CASES[bench])
        full = paths[list(cases).index("full")]
        if bench == "artifact_apart":
            figures.update(hold_figures(read_raw(paths[list(cases).index("blank")], "tran", HOLD_VECTORS), timing))
        else:
            figures.update(kick_figures(full, data["full"], timing))
            figures.update(pin_currents(read_raw(full, "tran", PIN_VECTORS), timing, *PHASES.get(bench, DEFAULT_PHASE)))
        return figures, notes
    raise MeasureError(f"unknown bench '{bench}'")


def kick_figures(path, case, timing):
    """The kicked series gate's level where the kick starts and its highest over each blank, from a blanked case."""
    extra = read_raw(path, "tran", KICK_VECTORS)
    pulled, highest = kick_levels(extra["time"], extra["v(xlna.xfb.xblank.sw)"], extra["v(xlna.xfb.xblank.kick)"],
                                  timing, float(case["v(blank)"].max()))
    return {"kick_pulled_v": pulled, "kick_highest_v": highest}


def run_bench(bench, paths, args):
    """Read the raw files of a bench and return (figures, notes)."""
    paths = [os.fspath(path) for path in paths]
    try:
        return bench_figures(bench, paths, args)
    except MeasureError as error:
        if any(str(error).startswith(path) for path in paths):
            raise

        # name the file in errors found after reading it
        raise MeasureError(f"{' '.join(paths)}: {error}") from None


def format_number(value):
    return np.format_float_positional(value, precision=6, unique=False,
                                      fractional=False, trim="-")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m model.measure",
                                  description="Print bench figures from ngspice raw files.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")
    helps = {
        "ac": "gain and -3 dB edges",
        "noise": "input-referred noise from 200 Hz to 7 kHz and from 1.5 Hz to 200 Hz",
        "tran": "gain and distortion of a tone",
        "loop": "phase margins of the main, reset and servo loops",
        "startup": "reference start-up and supply power",
        "artifact": "recovery, tone error and the offset left at out around a train of stimulation pulses",
        "blanking": "step that each of three blank pulses leaves at the input",
        "artifact_long": "the artifact's figures and the step that each blank leaves, at the longest blank",
        "artifact_apart": "the artifact's figures, the step that each blank leaves and the hold nodes' distance "
                          "from their plates, with the pins' DC levels apart",
        "blank_powerup": "the step that each of three blank pulses leaves after a power-up with the pins apart, "
                         "and the hold nodes' distance from their plates",
    }
    for bench, names in RAW_FILES.items():
        sub = benches.add_parser(bench, help=helps[bench])
        sub.add_argument("raw", nargs="*", metavar="RAW",
                         help=f"raw file(s), default {' '.join(names)} in $SIGNOFF_DIR")
        if bench == "tran":
            sub.add_argument("--f0", type=float, default=1e3, help="tone frequency in Hz")
            sub.add_argument("--periods", type=int, default=10,
                             help="whole periods at the end of the record to analyse")
        if bench == "noise":
            sub.add_argument("--parts", action="store_true",
                             help="also the channel's pair and shunt parts, from listing.txt and "
                                  "noise_parts.txt beside the raw file, and each block's part of "
                                  "the 1.5 Hz to 200 Hz band from noise_parts_lfp.txt")
        if bench in CASES:
            sub.add_argument("--first", type=float, default=None,
                             help=f"start of the first cathodic phase in s, default {FIRST.get(bench, PulseTiming.first):g}")
            sub.add_argument("--period", type=float, default=PulseTiming.period, help="pulse period in s")
            sub.add_argument("--tone", type=float, default=100e-6, help="amplitude of the input tone in V")
        if bench in ("artifact", "artifact_long", "artifact_apart"):
            sub.add_argument("--pulses", type=int, default=None,
                             help=f"pulses in the record, default {PULSES[bench]}; set the deck's pulses "
                                  "parameter to the same count")
        if bench == "startup":
            sub.add_argument("--k", type=float, default=4.0, help="beta multiplier ratio K")
            sub.add_argument("--temp", type=float, default=None,
                             help="temperature in C, default $SIGNOFF_TEMP or 27")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.bench == "startup" and args.temp is None:
            args.temp = signoff_temp()
        figures, notes = run_bench(args.bench, raw_paths(args.bench, args.raw), args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2

    # Print nan for any value that is not finite, because signoff reads
    # nan as a failed figure.
    for name, value in figures.items():
        if not math.isfinite(value):
            if not math.isnan(value):
                notes.append(f"{name} is {value}, reported as nan")
            figures[name] = math.nan

    for note in notes:
        print(f"measure: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {format_number(value)}")
    return 1 if any(math.isnan(value) for value in figures.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
