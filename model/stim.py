"""Stimulator bench figures from ngspice raw files."""

import argparse
import math
import os
import sys

import numpy as np

from model.errors import MeasureError
from model.measure import (ARTIFACT_VECTORS, PulseTiming, check_cases, format_number, on_grid, phase_margin, read_raw,
                           recovery_time, tian_loop_gain, tone_amplitude)

# current into the load from stim, the sequencer's outputs at the level's pins, the pump's drive and the supply
PHASE_VECTORS = ["i(vload)", "v(cath)", "v(anod)", "v(dis)", "v(wake)", "v(vdd)"]
DRIVE = "v(xstim.xpump.drive)"
# the null's input, drive against stim, is read at the fall of az over this span
NULL_VECTORS = ["v(az)", "v(stim)"]
NULL_READ = 0.5e-6

# Each phase's charge is integrated from its rise to this long after its fall, so that the current's fall
# is counted and the discharge, which closes 5 us after the anodic phase, is not. The sequencer keeps the
# amplifiers awake this long after the anodic phase, so both phases' falls are driven alike. The cathodic
# fall is searched over most of the 20 us gap, the anodic one until wake falls.
TAIL = 3e-6
FALL_SPAN = {"cath": 15e-6, "anod": 3e-6}
# the current before a rise is its mean over this span
BEFORE = 1e-6
# the current at the end of a phase is read this long before its fall
END_READ = 0.5e-6
# the residual is read this long after the last discharge
RESIDUAL_AFTER = 1e-3
# the DAC bench's current at each code is its mean over this span at the end of the code's hold
DAC_READ = 2e-6
# The sequencer's tick, and how far a phase's or the gap's length at the level's pins may lie from a whole
# number of ticks. The two phases share one width.
TICK = 1e-6
TICK_TOLERANCE = 20e-9
# the pulse rate at which a pulse's net charge is read as a DC current
PULSE_RATE_HZ = 130

# the loop bench's loops and their loads in Ohm, each with a run of the probe's voltage (v) and of its current (i):
# each amplifier in the cathodic phase, and the null while az is high with the load shorted as the wake keeper
# shorts it at tt and at slow_cold
LOOP_CASES = {"pump": (0, 250, 1200), "bufp": (0, 250, 1200), "bufn": (0, 250, 1200), "ret": (0, 250, 1200),
              "null": (13, 100)}
LOOP_RUNS = [(loop, load, run) for loop, loads in LOOP_CASES.items() for load in loads for run in ("v", "i")]

RAW_FILES = {
    "pulse": ["stim_pulse.raw"],
    "load": ["stim_load.raw"],
    "train": ["stim_train.raw"],
    "dac": ["stim_dac.raw"],
    "power": ["stim_power.raw"],
    "closedloop": ["closedloop.raw"],
    "loop": [f"stim_loop_{amp}_{load}_{run}.raw" for amp, load, run in LOOP_RUNS],
}
# the closed-loop bench's levels between pulses are read over this span before the last rise of blank
BETWEEN = 1e-3
# its pulses, each of which counts in its recovery, tone error and step, and the tone periods read after each
CLOSEDLOOP_PULSES = 2
CLOSEDLOOP_TONE_PERIODS = 1.5
# each pulse's reference is the record over this span before its rise of blank, a tone period, and the step
# it leaves is the level over the same span from STEP_AFTER after its fall of blank against the level before
STEP_WINDOW = 1e-3
STEP_AFTER = 0.2e-3


# Logic waveforms

def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_windows(time, logic, vdd):
    """(rise, fall) of every complete interval in which a logic waveform is above vdd/2."""
    level = vdd / 2
    rises = crossings(time, logic, level, True)
    falls = crossings(time, logic, level, False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((float(rise), float(later[0])))
    return windows


def supply_level(data):
    """The supply at the level's pin, from its median over the record."""
    vdd = float(np.median(data["v(vdd)"]))
    if vdd <= 0:
        raise MeasureError(f"the supply reads {vdd:g} V")
    return vdd


# Phase current

def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def plateau(time, current, rise, fall):
    """Mean current over the middle half of a phase."""
    span = fall - rise
    grid = np.linspace(rise + span / 4, fall - span / 4, 501)
    return float(np.interp(grid, time, current).mean())


def edge_time(time, current, start, stop, low, high):
    """10 to 90 % time of a current that moves from low to high after start, and whether it got there before stop.

    An edge that does not reach 90 % before stop gives the span from its 10 % point, or from start, to stop.
    """
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], current[inside]
    if len(times) < 2:
        raise MeasureError(f"no points between {start:g} and {stop:g} s")
    share = (values - low) / (high - low)
    ten = crossings(times, share, 0.1, True)
    ninety = crossings(times, share, 0.9, True)
    begin = ten[0] if len(ten) else start
    if not len(ninety) or ninety[-1] < begin:
        return float(stop - begin), False
    return float(ninety[ninety >= begin][0] - begin), True


def pulses(data):
    """Every complete pulse, as its cathodic and anodic windows, in order, each on the sequencer's ticks."""
    time = data["time"]
    vdd = supply_level(data)
    cathodic = high_windows(time, data["v(cath)"], vdd)
    anodic = high_windows(time, data["v(anod)"], vdd)
    found = []
    for cath in cathodic:
        after = [anod for anod in anodic if anod[0] >= cath[1]]
        if after:
            found.append((cath, after[0]))
    if not found:
        raise MeasureError("no complete pulse: cath never rises before anod")
    for cath, anod in found:
        phase_lengths(cath, anod)
    return found


def phase_figures(data, cath, anod):
    """Charges, plateau and end currents, and edge times of one pulse.

    Each phase's figures are signed in its own direction, so a phase that flows the wrong way reads negative
    and fails the full-scale row, while the figures that do not rest on the phases' signs, as I0, still read.
    """
    time, current = data["time"], data["i(vload)"]
    figures, settled = {}, True
    for name, (rise, fall), sign in (("cath", cath, -1), ("anod", anod, 1)):
        level = plateau(time, current, rise, fall)
        figures[f"{name}_q"] = sign * charge(time, current, rise, fall + TAIL)
        figures[f"{name}_ua"] = 1e6 * sign * level
        figures[f"{name}_end_ua"] = 1e6 * sign * float(np.interp(fall - END_READ, time, current))

        # each edge from and back to the current before the phase, which an offset can keep off zero
        before = float(np.interp(np.linspace(rise - BEFORE, rise, 51), time, current).mean())
        rise_time, rose = edge_time(time, current, rise, rise + (fall - rise) / 2, before, level)
        fall_time, fell = edge_time(time, current, fall, fall + FALL_SPAN[name], level, before)
        figures[f"{name}_rise_us"], figures[f"{name}_fall_us"] = 1e6 * rise_time, 1e6 * fall_time
        settled = settled and rose and fell
    figures["edges_settled"] = settled
    return figures


def phase_lengths(cath, anod):
    """The lengths of the two phases and of the gap between them, in s, each checked against the ticks."""
    lengths = {"cath": cath[1] - cath[0], "gap": anod[0] - cath[1], "anod": anod[1] - anod[0]}
    for name, length in lengths.items():
        off = length - TICK * round(length / TICK)
        if abs(off) > TICK_TOLERANCE:
            raise MeasureError(f"the {name} window from {1e6 * (cath[0] if name == 'cath' else cath[1] if name == 'gap' else anod[0]):.3f} us "
                               f"lasts {1e6 * length:.4f} us, {1e9 * off:+.1f} ns off the sequencer's ticks")
    if abs(lengths["anod"] - lengths["cath"]) > TICK_TOLERANCE:
        raise MeasureError(f"the anodic phase lasts {1e6 * lengths['anod']:.4f} us against the cathodic phase's "
                           f"{1e6 * lengths['cath']:.4f} us")
    return lengths


def net_charge_terms(data, cath, anod, i0, cathodic_charge):
    """The net charge's three terms, in % of the cathodic phase's charge: I0 over the window from the rise of
    cath to the rise of dis, the plateaus' sum beyond I0 over a phase, and the rest, which the edges leave."""
    time, current = data["time"], data["i(vload)"]
    window = discharge_rise(data, anod[1]) - cath[0]
    width = (cath[1] - cath[0] + anod[1] - anod[0]) / 2
    beyond = plateau(time, current, *cath) + plateau(time, current, *anod) - 2 * i0
    total = net_charge_pct(data, cath, anod, cathodic_charge)
    terms = {"net_i0_pct": 100 * i0 * window / cathodic_charge,
             "net_plateaus_pct": 100 * beyond * width / cathodic_charge}
    terms["net_edges_pct"] = total - terms["net_i0_pct"] - terms["net_plateaus_pct"]
    return terms


def gap_current(time, current, cath, anod):
    """I0, the mean load current over the second half of the gap, to END_READ before the anodic phase."""
    start, stop = (cath[1] + anod[0]) / 2, anod[0] - END_READ
    if stop <= start:
        raise MeasureError(f"the pulse from {cath[0]:g} s has no gap between its phases")
    grid = np.linspace(start, stop, 501)
    return float(np.interp(grid, time, current).mean())


def discharge_rise(data, after):
    """The first rise of dis after a time, which a record may end just after."""
    rises = crossings(data["time"], data["v(dis)"], supply_level(data) / 2, True)
    later = rises[rises >= after]
    if not len(later):
        raise MeasureError(f"dis does not rise after {after:g} s")
    return float(later[0])


def net_charge_pct(data, cath, anod, cathodic_charge):
    """Charge into the load from the rise of cath to the rise of dis, in % of the cathodic phase's charge.

    The load current is positive from stim into the load, so a pulse whose cathodic phase outweighs the rest
    reads negative.
    """
    dis_rise = discharge_rise(data, anod[1])
    return 100 * charge(data["time"], data["i(vload)"], cath[0], dis_rise) / cathodic_charge


def net_charges(data):
    """The net charge of every complete pulse, in % of its cathodic phase's charge, in order."""
    return [net_charge_pct(data, cath, anod, phase_figures(data, cath, anod)["cath_q"]) for cath, anod in pulses(data)]


def null_error(data, cath):
    """drive - stim at the last fall of az before the cathodic phase, in uV, or None without az."""
    if any(name not in data for name in [DRIVE, *NULL_VECTORS]):
        return None
    time = data["time"]
    falls = crossings(time, data["v(az)"], supply_level(data) / 2, False)
    falls = falls[falls <= cath[0]]
    if not len(falls):
        raise MeasureError(f"az does not fall before the cathodic phase at {cath[0]:g} s")
    grid = np.linspace(falls[-1] - NULL_READ, falls[-1], 51)
    return 1e6 * float(np.interp(grid, time, data[DRIVE] - data["v(stim)"]).mean())


def measure_pulse(data):
    """Full-scale current, net charge, I0, edges and the wake-to-discharge gap of the first pulse."""
    cath, anod = pulses(data)[0]
    lengths = phase_lengths(cath, anod)
    phase = phase_figures(data, cath, anod)
    time, vdd = data["time"], supply_level(data)
    i0 = gap_current(time, data["i(vload)"], cath, anod)
    net_pct = net_charge_pct(data, cath, anod, phase["cath_q"])

    # the amplifiers must be off before the discharge switch closes
    wake_falls = [fall for _, fall in high_windows(time, data["v(wake)"], vdd) if fall >= anod[1] - 1e-6]
    if not wake_falls:
        raise MeasureError("wake does not fall after the anodic phase")
    figures = {
        "fullscale_ua": (phase["cath_ua"] + phase["anod_ua"]) / 2,
        "cath_ua": phase["cath_ua"],
        "anod_ua": phase["anod_ua"],
        "net_charge_pct": net_pct,
        "net_current_na": 1e9 * PULSE_RATE_HZ * net_pct / 100 * phase["cath_q"],
        **net_charge_terms(data, cath, anod, i0, phase["cath_q"]),
        "i0_ua": 1e6 * i0,
        **{f"{name}_us": 1e6 * length for name, length in lengths.items()},
        "edge_us": max(phase[f"{name}_{edge}_us"] for name in ("cath", "anod") for edge in ("rise", "fall")),
        "edges_settled": float(phase["edges_settled"]),
        "wake_dis_us": 1e6 * (discharge_rise(data, anod[1]) - wake_falls[0]),
    }
    error = null_error(data, cath)
    if error is not None:
        figures["null_error_uv"] = error
    if DRIVE in data:
        figures.update(drive_margins(data, cath, anod, vdd))
    return figures


def drive_margins(data, cath, anod, vdd):
    """Least distance of the pump amplifier's output from each rail over both phases, in mV."""
    time = data["time"]
    inside = ((time >= cath[0]) & (time <= cath[1])) | ((time >= anod[0]) & (time <= anod[1]))
    drive = data[DRIVE][inside]
    supply = data["v(vdd)"][inside]
    return {"margin_low_mv": 1e3 * float(drive.min()), "margin_high_mv": 1e3 * float((supply - drive).min())}


def output_conductance(data, short_pulse, long_pulse, short, long):
    """The pump's output conductance, the current lost per volt across the load at the end of each phase, in uS.

    The larger of the two phases, by magnitude, from the pulses into a short and into 1.2 kOhm.
    """
    time, across = data["time"], data["v(stim)"] - data["v(ret)"]
    found = []
    for index, name in enumerate(("cath", "anod")):
        v_short = float(np.interp(short_pulse[index][1] - END_READ, time, across))
        v_long = float(np.interp(long_pulse[index][1] - END_READ, time, across))
        if abs(v_long - v_short) < 1e-3:
            raise MeasureError(f"the {name} phase's load voltage moves {1e3 * (v_long - v_short):.3g} mV "
                               "between the short and 1.2 kOhm")
        lost = short[f"{name}_end_ua"] - long[f"{name}_end_ua"]
        found.append(lost / abs(v_long - v_short))
    return max(found, key=abs)


def measure_load(data):
    """Phase current at the end of each phase into 1.2 kOhm against 0 Ohm, and the pulse after an open load.

    The record holds four pulses: into a short, into 1.2 kOhm, into an open load and into 1 kOhm.
    """
    found = pulses(data)
    if len(found) < 4:
        raise MeasureError(f"the load record holds {len(found)} pulses, 4 are needed")
    short, long = (phase_figures(data, *found[index]) for index in (0, 1))
    figures = {"short_ua": (short["cath_end_ua"] + short["anod_end_ua"]) / 2,
               "long_ua": (long["cath_end_ua"] + long["anod_end_ua"]) / 2}
    errors = [100 * (long[f"{name}_end_ua"] / short[f"{name}_end_ua"] - 1) for name in ("cath", "anod")]
    figures["load_error_pct"] = max(errors, key=abs)
    figures["output_conductance_us"] = output_conductance(data, found[0], found[1], short, long)
    if DRIVE in data:
        figures.update(drive_margins(data, *found[1], supply_level(data)))

    # the pulse after the open load must be whole
    after = phase_figures(data, *found[3])
    figures["after_open_ua"] = (after["cath_ua"] + after["anod_ua"]) / 2
    figures["after_open_pct"] = 100 * (figures["after_open_ua"] / ((short["cath_ua"] + short["anod_ua"]) / 2) - 1)
    return figures


def measure_train(data):
    """Voltage left on the load after the discharge of the last pulse, and the worst pulse's net charge."""
    time, vdd = data["time"], supply_level(data)
    found = pulses(data)
    discharges = [fall for rise, fall in high_windows(time, data["v(dis)"], vdd) if rise > found[-1][1][1]]
    if not discharges:
        raise MeasureError("dis does not rise after the last pulse")
    read = discharges[0] + RESIDUAL_AFTER
    if read > time[-1]:
        raise MeasureError(f"the record stops at {time[-1]:g} s, before {read:g} s")
    residual = np.interp(read, time, data["v(stim)"] - data["v(ret)"])
    nets = net_charges(data)
    return {"pulses": float(len(found)), "residual_mv": 1e3 * float(residual),
            "train_net_charge_pct": max(nets, key=abs)}


def code_holds(data, phase, codes=32):
    """The load current held at each code in one phase, read over the last DAC_READ of each hold.

    The code is read from the five bits at the level's pins, and a hold is a span over which it stays with
    the phase's own logic input high and the other low.
    """
    time, vdd = data["time"], supply_level(data)
    code = sum((data[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(5))
    other = "anod" if phase == "cath" else "cath"
    held = (data[f"v({phase})"] > vdd / 2) & (data[f"v({other})"] < vdd / 2)
    levels = {}
    state = 2 * code + held
    changes = np.flatnonzero(np.diff(state) != 0) + 1
    for start, stop in zip(np.concatenate([[0], changes]), np.concatenate([changes, [len(time)]])):
        if not held[start] or time[stop - 1] - time[start] < 2 * DAC_READ:
            continue
        end = time[stop - 1]
        grid = np.linspace(end - DAC_READ, end, 51)
        value = int(code[start])
        if value in levels:
            raise MeasureError(f"code {value} is held twice in the {phase} phase")
        levels[value] = float(np.interp(grid, time, data["i(vload)"]).mean())
    missing = [value for value in range(codes) if value not in levels]
    if missing:
        raise MeasureError(f"the {phase} phase holds {codes - len(missing)} of the {codes} codes; "
                           f"{', '.join(map(str, missing[:5]))} are missing")
    return np.array([levels[value] for value in range(codes)])


def dac_steps(levels):
    """Steps of one phase's current magnitudes against the endpoint line."""
    codes = len(levels)
    lsb = (levels[-1] - levels[0]) / (codes - 1)
    if lsb <= 0:
        raise MeasureError(f"the current at code {codes - 1} is not above that at code 0")
    steps = np.diff(levels) / lsb
    line = levels[0] + lsb * np.arange(codes)
    return {"lsb_ua": 1e6 * lsb, "zero_ua": 1e6 * levels[0], "dnl_lsb": float(np.abs(steps - 1).max()),
            "inl_lsb": float(np.abs((levels - line) / lsb).max()), "monotonic": float(np.all(steps > 0))}


def measure_dac(data, codes=32):
    """Steps of the cathodic phase's current from code 0 to 31, each code held at DC."""
    return dac_steps(-code_holds(data, "cath", codes))


def measure_power(data):
    """Mean supply power over one whole period of the pulse train, from the wake of one pulse to the next."""
    time, vdd = data["time"], supply_level(data)
    wakes = crossings(time, data["v(wake)"], vdd / 2, True)
    if len(wakes) < 2:
        raise MeasureError("the record holds fewer than two rises of wake")
    grid = np.linspace(wakes[0], wakes[1], 200001)
    power = np.interp(grid, time, data["v(supply)"] * data["i(vsup)"])
    return {"power_uw": -1e6 * float(np.trapezoid(power, grid)) / (wakes[1] - wakes[0]),
            "period_us": 1e6 * (wakes[1] - wakes[0])}


# Loops

def loop_vectors(amp):
    """The probe node and the probe source's current of one amplifier, as the loop bench writes them."""
    return [f"v(xloop.a_{amp})", f"i(v.xloop.vp_{amp})"]


def measure_loops(runs):
    """Phase margin of each amplifier at each load, the least of each over the loads, and the least of all.

    runs maps (amp, load) to (freq, v1, i1, v2, i2), the probe node and current of the voltage run (1) and
    of the current run (2).
    """
    figures, notes = {}, []
    for amp, loads in LOOP_CASES.items():
        margins = []
        for load in loads:
            freq, v1, i1, v2, i2 = runs[(amp, load)]
            pm, fc = phase_margin(freq, tian_loop_gain(v1, i1, v2, i2))
            if math.isnan(pm):
                notes.append(f"the {amp} loop at {load} Ohm never crosses unity from {freq[0]:g} to {freq[-1]:g} Hz")
            figures[f"{amp}_{load}_pm_deg"] = pm
            figures[f"{amp}_{load}_fc_hz"] = fc
            margins.append(pm)
        figures[f"{amp}_pm_deg"] = math.nan if any(map(math.isnan, margins)) else min(margins)
    least = [figures[f"{amp}_pm_deg"] for amp in LOOP_CASES]
    figures["min_pm_deg"] = math.nan if any(map(math.isnan, least)) else min(least)
    return figures, notes


def read_loops(paths):
    """The loop bench's runs from its raw files, in the order of RAW_FILES["loop"]."""
    if len(paths) != len(LOOP_RUNS):
        raise MeasureError(f"the loop bench needs {len(LOOP_RUNS)} raw files, got {len(paths)}")
    read = {}
    for (amp, load, run), path in zip(LOOP_RUNS, paths):
        node, current = loop_vectors(amp)
        data = read_raw(path, "ac", [node, current])
        read[(amp, load, run)] = data["frequency"], data[node], data[current]
    runs = {}
    for amp, loads in LOOP_CASES.items():
        for load in loads:
            freq, v1, i1 = read[(amp, load, "v")]
            freq_i, v2, i2 = read[(amp, load, "i")]
            if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
                raise MeasureError(f"the {amp} loop's two runs at {load} Ohm have different frequencies")
            runs[(amp, load)] = freq, v1, i1, v2, i2
    return runs


# Channel beside the stimulator

def closedloop_timing(full):
    """Pulse timing of the closed-loop bench from its full case: the blank windows that hold a cathodic phase."""
    time, vdd = full["time"], supply_level(full)
    cath_rises = [rise for rise, _ in high_windows(time, full["v(cath)"], vdd)]
    blanks = [(rise, fall) for rise, fall in high_windows(time, full["v(blank)"], vdd)
              if any(rise < cath < fall for cath in cath_rises)]
    if len(blanks) < CLOSEDLOOP_PULSES:
        raise MeasureError(f"the full case holds {len(blanks)} complete blanked pulses, "
                           f"at least {CLOSEDLOOP_PULSES} are needed")
    firsts = [min(cath for cath in cath_rises if rise < cath < fall) for rise, fall in blanks]
    return PulseTiming(first=firsts[0], period=float(np.mean(np.diff(firsts))), count=len(blanks),
                       lead=firsts[0] - blanks[0][0], width=blanks[0][1] - blanks[0][0])


def tone_fit(grid, values, start, stop, f0):
    """Fit of values over [start, stop) by a tone of f0 on a level.

    Returns the fit as a function of time, its level and the tone's amplitude. Over whole periods of f0 the tone
    and the level are orthogonal, so the level holds none of the tone.
    """
    inside = (grid >= start) & (grid < stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than eight points between {start:g} and {stop:g} s")

    def basis(time):
        time = np.asarray(time, dtype=float) - start
        return np.column_stack([np.sin(2 * np.pi * f0 * time), np.cos(2 * np.pi * f0 * time), np.ones_like(time)])
    fit = np.linalg.lstsq(basis(grid[inside]), values[inside], rcond=None)[0]
    return (lambda time: basis(np.atleast_1d(time)) @ fit), float(fit[2]), float(math.hypot(fit[0], fit[1]))


def measure_closedloop(data, f0=1e3, tone_in=100e-6, band=2e-3):
    """The channel's recovery, tone error and injection with the stimulator driving its tissue and blank.

    The reference of each pulse is the channel's own record over the tone period before its blank, fitted by the
    tone on a level and carried on: recovery until out stays within band of it until the next rise of blank, the
    tone over CLOSEDLOOP_TONE_PERIODS from 1 ms after the fall against the tone before, and the step from the
    level over a tone period from STEP_AFTER after the fall against the level before the pulse, which holds the
    record's own drift over the 1.4 ms between the two.
    """
    timing = closedloop_timing(data)
    cases = {"full": {"time": data["time"], **{name: data[name] for name in ARTIFACT_VECTORS}}}
    grid, values = on_grid(cases, timing)
    check_cases(grid, values, timing)
    out = values["full"]["v(out)"]
    ends = [timing.rise(pulse) for pulse in range(timing.count)] + [grid[-1]]
    if ends[0] < STEP_WINDOW:
        raise MeasureError(f"the first rise of blank at {ends[0]:g} s leaves no {STEP_WINDOW:g} s window before it")
    fits = [tone_fit(grid, out, end - STEP_WINDOW, end, f0) for end in ends[:-1]]
    gain = fits[0][2] / tone_in

    recoveries, errors, steps, notes = [], [], [], []
    for pulse in range(timing.count):
        reference, level, tone = fits[pulse]
        stop = min(ends[pulse + 1], grid[-1] + timing.grid)
        time, settled = recovery_time(grid, out - reference(grid), timing.fall(pulse), stop, band)
        recoveries.append(time)
        if not settled:
            notes.append(f"recovery_us: out is still more than {1e3 * band:g} mV from its record before pulse "
                         f"{pulse + 1} at the next pulse or the record's end, so {1e6 * time:.0f} us is a lower bound")
        start = timing.fall(pulse) + 1e-3
        stop = start + CLOSEDLOOP_TONE_PERIODS / f0
        if stop > min(ends[pulse + 1], grid[-1] + timing.grid):
            raise MeasureError(f"the tone's window after pulse {pulse + 1}, {start:g} to {stop:g} s, "
                               f"runs past the next rise of blank or the record's end")
        after = tone_amplitude(grid, out, start, stop, f0)
        errors.append(20 * math.log10(after / tone) if after > 0 and tone > 0 else math.nan)
        settle = timing.fall(pulse) + STEP_AFTER
        settled_level = tone_fit(grid, out, settle, settle + STEP_WINDOW, f0)[1]
        steps.append((settled_level - level) / gain)

    worst = max(steps, key=abs)
    figures = {"recovery_us": 1e6 * max(recoveries),
               "tone_error_db": max(errors, key=lambda value: abs(value) if math.isfinite(value) else math.inf),
               "injection_uv": 1e6 * abs(worst), "injection_signed_uv": 1e6 * worst,
               "gain_db": 20 * math.log10(gain)}

    # the supply's dip at the channel's pin during each pulse, against the 100 us before its blank
    time = data["time"]
    dips = []
    for pulse in range(timing.count):
        rise, fall = timing.rise(pulse), timing.fall(pulse)
        before = (time >= rise - 100e-6) & (time < rise)
        during = (time >= rise) & (time <= fall)
        dips.append(data["v(vdd)"][before].mean() - data["v(vdd)"][during].min())
    figures["vdd_dip_mv"] = 1e3 * float(max(dips))

    # the tissue and ret between pulses, over the millisecond before the last blank
    end = timing.rise(timing.count - 1)
    between = (time >= end - BETWEEN) & (time < end)
    figures["tissue_mv"] = 1e3 * float(data["v(tapn)"][between].mean())
    figures["ret_mv"] = 1e3 * float((data["v(ret)"] - data["v(xstim.vmid)"])[between].mean())

    # each pulse's net charge, and the worst
    nets = net_charges(data)
    for number, net in enumerate(nets, start=1):
        figures[f"net_charge_{number}_pct"] = net
    if len(nets) != timing.count:
        raise MeasureError(f"the record holds {timing.count} blank pulses and {len(nets)} stimulation pulses")
    figures["net_charge_pct"] = max(nets, key=abs)
    figures["pulses"] = float(timing.count)
    return figures, notes


# Command line

VECTORS = {
    "pulse": PHASE_VECTORS + NULL_VECTORS,
    "load": PHASE_VECTORS + ["v(stim)", "v(ret)"],
    "train": PHASE_VECTORS + ["v(stim)", "v(ret)"],
    "dac": ["i(vload)", *[f"v(code{bit})" for bit in range(5)], "v(cath)", "v(anod)", "v(vdd)"],
    "power": ["v(wake)", "v(vdd)", "v(supply)", "i(vsup)"],
    "closedloop": ["v(out)", "v(xlna.xfb.vshn)", "v(xlna.xfb.vsg)", "v(xlna.por)", "v(blank)", "v(cath)", "v(vdd)",
                   "v(ret)", "v(xstim.vmid)", "v(tapn)", "i(vload)", "v(anod)", "v(dis)"],
}


def read_optional(path, vectors, optional):
    """read_raw with one more vector when the file has it."""
    try:
        return read_raw(path, "tran", vectors + optional)
    except MeasureError as error:
        if not optional or "is missing" not in str(error):
            raise
        return read_raw(path, "tran", vectors)


def bench_figures(bench, paths):
    if bench == "loop":
        figures, notes = measure_loops(read_loops(paths))
        for note in notes:
            print(f"stim: {note}", file=sys.stderr)
        return figures
    optional = [DRIVE] if bench in ("pulse", "load") else []
    data = [read_optional(path, VECTORS[bench], optional) for path in paths]
    if bench == "pulse":
        return measure_pulse(data[0])
    if bench == "load":
        return measure_load(data[0])
    if bench == "train":
        return measure_train(data[0])
    if bench == "dac":
        return measure_dac(data[0])
    if bench == "power":
        return measure_power(data[0])
    if bench == "closedloop":
        figures, notes = measure_closedloop(data[0])
        for note in notes:
            print(f"stim: {note}", file=sys.stderr)
        return figures
    raise MeasureError(f"unknown bench '{bench}'")


def raw_paths(bench, given):
    names = RAW_FILES[bench]
    if given:
        if len(given) != len(names):
            raise MeasureError(f"{bench} needs {len(names)} raw file(s) ({' '.join(names)}), got {len(given)}")
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no raw file given and SIGNOFF_DIR is not set")
    return [os.path.join(folder, name) for name in names]


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m model.stim",
                                  description="Print stimulator bench figures from ngspice raw files.")
    top.add_argument("bench", choices=sorted(RAW_FILES))
    top.add_argument("raw", nargs="*", help="raw file(s), default the bench's own in $SIGNOFF_DIR")
    args = top.parse_args(argv)
    try:
        figures = bench_figures(args.bench, raw_paths(args.bench, args.raw))
    except MeasureError as error:
        print(f"stim: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {format_number(value) if math.isfinite(value) else 'nan'}")
    return 1 if any(not math.isfinite(value) for value in figures.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
