"""Tests of the blanking cell's figures: the kicked series gate, the pins' currents and the hold nodes."""

import numpy as np
import pytest

from model import blanking, measure
from model.errors import MeasureError

TIMING = measure.PulseTiming(count=3)
VDD = 1.08
PHASE, GAP = 60e-6, 20e-6


def kick_record(pulled, landed, drift=0.02, kick_at=1.5e-6):
    """sw pulled down to pulled[k] within a microsecond of each rise of blank, kicked by a volt at kick_at after
    it, and rising by drift until the fall of blank; the driver falls from vdd in 5 ns at the kick."""
    time = np.arange(0.0, TIMING.fall(TIMING.count - 1) + 1e-3, 5e-9)
    sw = np.full_like(time, VDD)
    kick = np.full_like(time, VDD)
    for pulse, (level, low) in enumerate(zip(pulled, landed)):
        rise, fall = TIMING.rise(pulse), TIMING.fall(pulse)
        start = rise + kick_at
        pulling = (time >= rise) & (time < start)
        sw[pulling] = level + (VDD - level) * np.exp(-(time[pulling] - rise) / 0.2e-6)
        landing = start + 5e-9
        held = (time >= landing) & (time < fall)
        sw[held] = low + drift * (time[held] - landing) / (fall - landing)
        edge = (time >= start) & (time < landing)
        kick[edge] = VDD * (1 - (time[edge] - start) / 5e-9)
        sw[edge] = level + (low - level) * (time[edge] - start) / 5e-9
        kick[held] = 0.0
    return time, sw, kick


def test_kick_levels_read_before_and_after_the_kick():
    time, sw, kick = kick_record([0.5, 0.5, 0.5], [-0.6, -0.6, -0.6])
    pulled, highest = blanking.kick_levels(time, sw, kick, TIMING, VDD)
    assert pulled == pytest.approx(0.5 + (VDD - 0.5) * np.exp(-1.5e-6 / 0.2e-6), abs=0.02)
    assert highest == pytest.approx(-0.58, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_kick_levels_take_the_highest_pulse_in_either_order(order):
    pulled = [0.45, 0.62, 0.55][::order]
    landed = [-0.7, -0.41, -0.55][::order]
    time, sw, kick = kick_record(pulled, landed, drift=0.0)
    high_pulled, highest = blanking.kick_levels(time, sw, kick, TIMING, VDD)
    assert high_pulled == pytest.approx(0.62, abs=2e-3)
    assert highest == pytest.approx(-0.41, abs=1e-3)


def test_kick_levels_follow_a_late_kick():
    # a kick 8 us after the rise, as at a slow corner, is still found, and the level is the one before it
    time, sw, kick = kick_record([0.5] * 3, [-0.5] * 3, kick_at=8e-6)
    pulled, _ = blanking.kick_levels(time, sw, kick, TIMING, VDD)
    assert pulled == pytest.approx(0.5, abs=2e-3)


def test_kick_levels_pass_over_the_pull_downs_dip():
    # the pull-down's edge dips the driver by 5 % through the kick capacitor half a microsecond after the rise
    time, sw, kick = kick_record([0.5] * 3, [-0.5] * 3)
    for pulse in range(TIMING.count):
        dip = (time >= TIMING.rise(pulse) + 0.5e-6) & (time < TIMING.rise(pulse) + 0.55e-6)
        kick[dip] = 0.95 * VDD
    pulled, _ = blanking.kick_levels(time, sw, kick, TIMING, VDD)
    assert pulled == pytest.approx(0.5 + (VDD - 0.5) * np.exp(-1.5e-6 / 0.2e-6), abs=0.02)


def test_kick_that_never_falls_fails():
    time, sw, kick = kick_record([0.5] * 3, [-0.5] * 3)
    with pytest.raises(MeasureError, match="does not fall"):
        blanking.kick_levels(time, sw, np.full_like(time, VDD), TIMING, VDD)


def pin_record(currents, order=1):
    """Electrode source currents for known pin currents: currents[pin][sign] in A, the second pulse's doubled."""
    time = np.arange(0.0, TIMING.first + TIMING.count * TIMING.period, 0.5e-6)
    shape = np.zeros_like(time)
    pins = {"p": np.zeros_like(time), "n": np.zeros_like(time)}
    for pulse in range(TIMING.count):
        scale = [1.0, 2.0, 1.5][::order][pulse]
        windows = blanking.phase_windows(TIMING, pulse, PHASE, GAP)
        for sign, level in (("pos", 1.0), ("neg", -1.0)):
            start, stop = windows[sign]
            inside = (time >= start - PHASE / 2) & (time < stop)
            shape[inside] = level
            for pin in pins:
                pins[pin][inside] = scale * currents[pin][sign]
    inp, inn = 0.33 * shape, 0.3 * shape
    recording = pins["p"] + inp / blanking.BLEED_OHM
    reference = pins["n"] + inn / blanking.BLEED_OHM
    return {"time": time, "v(inp)": inp, "v(inn)": inn, "i(vapart)": -recording, "i(ecm)": -(recording + reference)}


@pytest.mark.parametrize("order", [1, -1])
def test_pin_currents_in_each_phase_take_the_largest_pulse(order):
    currents = {"p": {"pos": 2e-12, "neg": -20e-12}, "n": {"pos": 1e-12, "neg": -7e-12}}
    figures = blanking.pin_currents(pin_record(currents, order), TIMING, PHASE, GAP)
    assert figures["pin_p_pos_pa"] == pytest.approx(4.0, abs=0.01)
    assert figures["pin_p_neg_pa"] == pytest.approx(-40.0, abs=0.01)
    assert figures["pin_n_pos_pa"] == pytest.approx(2.0, abs=0.01)
    assert figures["pin_n_neg_pa"] == pytest.approx(-14.0, abs=0.01)


def test_pin_currents_without_their_bleed():
    # the bleed's 0.33 pA at the peak is taken off, which a pin of 0.2 pA shows
    currents = {"p": {"pos": 0.1e-12, "neg": -0.1e-12}, "n": {"pos": 0.0, "neg": 0.0}}
    figures = blanking.pin_currents(pin_record(currents), TIMING, PHASE, GAP)
    assert figures["pin_p_pos_pa"] == pytest.approx(0.2, abs=1e-3)
    assert figures["pin_n_neg_pa"] == pytest.approx(0.0, abs=1e-3)


def hold_record(distance_p, distance_n):
    """Plates at their pins, 10 mV apart, and hold nodes at the given distances before each rise of blank."""
    time = np.arange(0.0, TIMING.fall(TIMING.count - 1) + 1e-3, 1e-6)
    inp, inn = np.full_like(time, 10e-3), np.zeros_like(time)
    bp, bn = inp.copy(), inn.copy()
    for pulse in range(TIMING.count):
        before = (time >= TIMING.rise(pulse) - blanking.BEFORE) & (time < TIMING.rise(pulse))
        bp[before] += distance_p[pulse]
        bn[before] += distance_n[pulse]
    return {"time": time, "v(inp)": inp, "v(inn)": inn, "v(xlna.xfb.ep)": inp, "v(xlna.xfb.en)": inn,
            "v(xlna.xfb.xblank.bp)": bp, "v(xlna.xfb.xblank.bn)": bn}


@pytest.mark.parametrize("order", [1, -1])
def test_hold_distances_take_the_largest_in_either_order(order):
    figures = blanking.hold_figures(hold_record([-10e-3, 1e-3, 0.5e-3][::order], [2e-3, -3e-3, 0.0][::order]),
                                    TIMING)
    assert figures["pins_apart_mv"] == pytest.approx(10.0)
    assert figures["hold_p_mv"] == pytest.approx(-10.0)
    assert figures["hold_n_mv"] == pytest.approx(-3.0)


def test_hold_distance_outside_its_window_is_not_read():
    record = hold_record([0.0] * 3, [0.0] * 3)
    record["v(xlna.xfb.xblank.bp)"] = record["v(xlna.xfb.xblank.bp)"] + 5e-3 * (record["time"] > TIMING.rise(0))
    figures = blanking.hold_figures(record, TIMING)
    assert figures["hold_p_mv"] == pytest.approx(5.0)
    assert figures["pins_apart_mv"] == pytest.approx(10.0)


def test_short_record_fails():
    record = hold_record([0.0] * 3, [0.0] * 3)
    short = {name: values[:1000] for name, values in record.items()}
    with pytest.raises(MeasureError, match="no point"):
        blanking.hold_figures(short, TIMING)


# Sampled noise of the hold path

KT = blanking.BOLTZMANN * 300.15


def lorentzian(resistance, capacitance, scale=1.0):
    """Density of a resistor's noise on a capacitor, scaled, over a sweep that holds its whole band."""
    frequency = np.logspace(-3, 10, 400)
    density = scale * np.sqrt(4 * KT * resistance) / np.hypot(1, 2 * np.pi * frequency * resistance * capacitance)
    return frequency, density


def test_total_noise_of_a_resistor_on_a_capacitor_is_kt_over_c():
    assert blanking.total_noise(*lorentzian(50e6, 29e-12)) == pytest.approx(np.sqrt(KT / 29e-12), rel=0.01)


def test_corner_time_is_rc():
    assert blanking.corner_time(*lorentzian(50e6, 29e-12)) == pytest.approx(50e6 * 29e-12, rel=0.02)


def test_sampled_noise_recovers_both_capacitances():
    hold, series = 29e-12, 20e-12
    # with blank high the node holds kT times the series capacitance over the hold capacitor squared
    held = lorentzian(5e3, series, scale=series / hold)
    figures = blanking.sampled_noise(lorentzian(50e6, hold), held, 27.0)
    assert figures["sampled_hold_pf"] == pytest.approx(29.0, rel=0.02)
    assert figures["sampled_series_pf"] == pytest.approx(20.0, rel=0.03)
    charge = np.hypot(series * np.sqrt(KT / hold), np.sqrt(KT * series))
    assert figures["sampled_fc"] == pytest.approx(1e15 * charge, rel=0.03)
    assert figures["sampled_uv"] == pytest.approx(1e6 * np.sqrt(2) * charge / blanking.HELD_PLATE_F, rel=0.03)
    assert figures["sampled_tau_ms"] == pytest.approx(1e3 * 50e6 * hold, rel=0.02)


def test_train_noise_against_its_density_summed():
    step, tau, band = 0.3e-6, 1.5e-3, (200.0, 7e3)
    frequency = np.linspace(*band, 200001)
    density = 2 * blanking.PULSE_RATE_HZ * step ** 2 * tau ** 2 / (1 + (2 * np.pi * frequency * tau) ** 2)
    summed = np.sqrt(np.sum((density[1:] + density[:-1]) * np.diff(frequency)) / 2)
    assert blanking.train_noise(step, tau, band) == pytest.approx(summed, rel=1e-4)
    # a train twice as fast carries twice the power
    assert blanking.train_noise(step, tau, band, rate=260.0) == pytest.approx(np.sqrt(2) * summed, rel=1e-4)


def test_hold_noise_without_a_corner_fails():
    frequency = np.logspace(-3, 1, 50)
    with pytest.raises(MeasureError, match="no corner"):
        blanking.corner_time(frequency, np.ones_like(frequency))


def test_sampled_noise_cli_fails_on_a_missing_or_garbled_file(tmp_path):
    from conftest import ROOT
    import subprocess
    import sys
    garbled = tmp_path / "blank_sampled_held.raw"
    garbled.write_bytes(np.random.default_rng(3).bytes(3000))
    for paths in ([tmp_path / "none.raw", garbled], [garbled, garbled]):
        result = subprocess.run([sys.executable, "-m", "model.blanking", *map(str, paths)], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 2
        assert "blanking:" in result.stderr
