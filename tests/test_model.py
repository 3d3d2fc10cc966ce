"""Tests of the channel model, its fits and its bench."""

import dataclasses
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from model import bench, channel, fit
from model.devices import capacitance_between, parse_capacitors, spice_number
from model.measure import CHARGE, MeasureError

CASES = ROOT / "tests" / "cases" / "model"
BOLTZMANN = 1.380649e-23
ROOM_KELVIN = 300.15


def ideal_channel(**changes):
    """A channel with a near-ideal OTA and round numbers."""
    values = dict(c1_p=60e-12, c1_n=60e-12, c2_p=0.6e-12, c2_n=0.6e-12, c_p=0.2e-12, c_n=0.2e-12,
                  c_pn=1e-12, c_po=0.0, g_p=20e-12, g_n=20e-12, a0=1e9, gbw_hz=1.5e6, p2_hz=1e12,
                  white=0.0, flicker=0.0, slope=1.0, shot_p=0.0, shot_n=0.0, temp_k=ROOM_KELVIN,
                  r_electrode=0.0)
    values.update(changes)
    return channel.Channel(**values)


def series(first, second):
    return first * second / (first + second)


# Noise fit

@pytest.mark.parametrize("slope", [0.85, 1.0, 1.2])
def test_fit_recovers_white_and_flicker_of_a_synthetic_spectrum(slope):
    freq = np.logspace(2, 4, 101)
    psd = 7e-16 + 1.8e-12 / freq ** slope
    white, flicker, fitted, residual = fit.fit_flicker(freq, psd)
    assert white == pytest.approx(7e-16, rel=0.01)
    assert flicker == pytest.approx(1.8e-12, rel=0.02)
    assert fitted == pytest.approx(slope, abs=0.005)
    assert residual < 1e-3


def test_fit_tells_a_doubled_flicker_term():
    freq = np.logspace(2, 4, 101)
    _, single, _, _ = fit.fit_flicker(freq, 7e-16 + 1.8e-12 / freq)
    _, double, _, _ = fit.fit_flicker(freq, 7e-16 + 3.6e-12 / freq)
    assert double / single == pytest.approx(2, rel=0.01)


def test_fit_rejects_a_spectrum_it_cannot_follow():
    freq = np.logspace(2, 4, 101)
    with pytest.raises(MeasureError, match="misses the spectrum"):
        fit.fit_flicker(freq, 1e-16 * (1 + 0.5 * np.sin(8 * np.log(freq))))
    with pytest.raises(MeasureError, match="positive"):
        fit.fit_flicker(freq, np.full_like(freq, -1e-16))
    with pytest.raises(MeasureError, match="4 points"):
        fit.fit_flicker(freq[:3], freq[:3])


def test_fit_of_a_diode_raw_file(tmp_path):
    # noise of a diode at 1 uA: (2qI + kf I / f) (Ut / I)^2
    result = subprocess.run(["ngspice", "-b", str(CASES / "flicker.sp")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    white, flicker, slope, _ = bench.fit_ota_noise(tmp_path / "flicker.raw")
    current, resistance = 1e-6, BOLTZMANN * ROOM_KELVIN / CHARGE / 1e-6
    assert white == pytest.approx(2 * CHARGE * current * resistance ** 2, rel=0.01)
    assert flicker == pytest.approx(3.2e-16 * current * resistance ** 2, rel=0.01)
    assert slope == pytest.approx(1.0, abs=0.005)


def test_fit_of_a_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.fit_ota_noise(tmp_path / "ota_noise.raw")
    (tmp_path / "ota_noise.raw").write_bytes(b"Title: garbled\nPlotname: \x00\x13 not a raw file\n")
    with pytest.raises(MeasureError):
        bench.fit_ota_noise(tmp_path / "ota_noise.raw")


# Gain and edges

def test_midband_gain_is_the_capacitor_ratio_through_the_electrode():
    model = ideal_channel(gbw_hz=1e12)
    expected = 20 * math.log10(series(60e-12, 1e-9) / 0.6e-12)
    assert model.gain_db() == pytest.approx(expected, abs=0.01)


def test_doubled_c2_costs_6_db():
    doubled = ideal_channel(gbw_hz=1e12, c2_p=1.2e-12, c2_n=1.2e-12)
    assert ideal_channel(gbw_hz=1e12).gain_db() - doubled.gain_db() == pytest.approx(
        20 * math.log10(2), abs=0.01)


def test_edges_follow_their_equations_and_do_not_swap():
    model = ideal_channel()
    f_low, f_high = model.edges()
    c1 = series(60e-12, 1e-9)
    beta = 0.6e-12 / (c1 + 0.6e-12 + 0.2e-12 + 1e-12 * 0.5)
    assert f_low == pytest.approx(20e-12 / (2 * math.pi * 0.6e-12), rel=0.03)
    assert f_high == pytest.approx(beta * 1.5e6, rel=0.05)
    assert f_low < f_high

    # a doubled C2 halves the lower edge
    assert ideal_channel(c2_n=1.2e-12).edges()[0] == pytest.approx(f_low / 2, rel=0.03)


def test_finite_loop_gain_lowers_the_gain():
    assert ideal_channel(a0=1e3).gain_db() < ideal_channel().gain_db() - 0.05


# Noise

def test_white_ota_noise_times_the_noise_gain():
    model = ideal_channel(white=1e-15, c_p=0.0, c_n=0.0, c_pn=0.0)
    total, parts = model.noise_vrms()
    c1 = series(60e-12, 1e-9)
    gain = (c1 + 0.6e-12) / c1

    # capacitance between the inputs carries the OTA noise at both of them
    assert ideal_channel(white=1e-15, c_p=0.0, c_n=0.0, c_pn=1e-12).noise_vrms()[0] == pytest.approx(
        total * (c1 + 2.6e-12) / (c1 + 0.6e-12), rel=0.01)
    assert total == pytest.approx(math.sqrt(1e-15 * 6800) * gain, rel=0.01)
    assert parts["input_p"] == 0 and parts["input_n"] == 0


def test_current_noise_at_xn_integrates_on_c1():
    model = ideal_channel(shot_n=1e-29)
    total, parts = model.noise_vrms()
    c1 = series(60e-12, 1e-9)
    expected = math.sqrt(1e-29 / (2 * math.pi * c1) ** 2 * (1 / 200 - 1 / 7000))
    assert total == pytest.approx(expected, rel=0.02)
    assert parts["input_n"] == pytest.approx(total)


def test_series_switches_add_their_thermal_noise_at_the_input():
    # 3 kOhm on xp's side and 6 kOhm on xn's, each 4kTR over the band, referred to the input
    model = ideal_channel(r_series_p=3e3, r_series_n=6e3)
    total, parts = model.noise_vrms()
    unit = 4 * BOLTZMANN * ROOM_KELVIN * 6800
    assert parts["switch_p"] == pytest.approx(math.sqrt(unit * 3e3), rel=0.01)
    assert parts["switch_n"] == pytest.approx(math.sqrt(unit * 6e3), rel=0.01)
    assert total == pytest.approx(math.sqrt(unit * 9e3), rel=0.01)
    # and leave the gain alone, since they are far below C1's impedance in the band
    assert model.gain_db() == pytest.approx(ideal_channel().gain_db(), abs=0.01)


def test_shot_noise_sums_magnitudes_not_the_net():
    noise = channel.shot_noise([30e-12, -25e-12], [5e-12], 0.0, ROOM_KELVIN)
    assert noise == pytest.approx(2 * CHARGE * 60e-12)
    thermal = channel.shot_noise([], [], 1e-11, ROOM_KELVIN)
    assert thermal == pytest.approx(4 * BOLTZMANN * ROOM_KELVIN * 1e-11)


def test_snr_and_nef():
    assert channel.snr_db(2e-6) == pytest.approx(40.0)
    thermal = BOLTZMANN * ROOM_KELVIN / CHARGE
    bandwidth = 6800.0

    # the current at which 3 uVrms gives an NEF of one, by equation (4) of the 65 nm paper
    current = math.pi * thermal * 4 * BOLTZMANN * ROOM_KELVIN * bandwidth / (2 * 3e-6 ** 2)
    assert channel.nef(3e-6, current, ROOM_KELVIN) == pytest.approx(1.0)
    assert channel.nef(3e-6, 4 * current, ROOM_KELVIN) == pytest.approx(2.0)


# Bench parts

def test_capacitors_read_through_series_resistors_and_the_substrate_tie():
    capacitors = parse_capacitors((CASES / "listing.txt").read_text())
    assert capacitors["c.xlna.xfb.xcap.x1.c1"] == ("xlna.xp", "inp")
    assert capacitors["c.xlna.xfb.xcap.cw20"] == ("0", "xlna.xn")
    values = {f"{name}[capacitance]": 1e-15 * (index + 1) for index, name in enumerate(capacitors)}
    c1 = values["c.xlna.xfb.xcap.x1.c1[capacitance]"] + values["c.xlna.xfb.xcap.x2.c1[capacitance]"]
    assert capacitance_between(capacitors, values, "inp", "xlna.xp") == pytest.approx(c1)
    assert capacitance_between(capacitors, values, "xlna.xp", "inp") == pytest.approx(c1)
    c2 = values["c.xlna.xfb.xcap.x3.c1[capacitance]"] + values["c.xlna.xfb.xcap.cw16[capacitance]"]
    assert capacitance_between(capacitors, values, "xlna.xn", "out") == pytest.approx(c2)


def test_capacitors_missing_from_a_listing_or_unprinted_fail():
    with pytest.raises(MeasureError, match="no capacitor"):
        parse_capacitors("     1 : title\n   2 : vdd vdd 0 1.2\n")
    capacitors = parse_capacitors((CASES / "listing.txt").read_text())
    with pytest.raises(MeasureError, match="no value printed"):
        capacitance_between(capacitors, {}, "inp", "xlna.xp")


def test_spice_numbers():
    assert spice_number("55m") == pytest.approx(0.055)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("20p") == pytest.approx(20e-12)
    assert spice_number("1e15") == pytest.approx(1e15)
    assert spice_number("cmim_core") is None


def test_star_at_the_common_source():
    assert bench.star_to_delta(2.0, 2.0, 0.0) == pytest.approx((1.0, 0.0, 0.0))
    assert bench.star_to_delta(1.0, 1.0, 2.0) == pytest.approx((0.25, 0.5, 0.5))


def test_bench_needs_the_signoff_environment():
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


def test_wiring_figures_keep_the_array_units_out_of_the_routes():
    # C2n's unit and a route both lie between xn and out; only the route counts as wiring across C2
    capacitors = {"c.xlna.xfb.xcap.x10.c1": (bench.XN, bench.OUT), "c.xlna.cw0": (bench.XN, bench.OUT),
                  "c.xlna.cw1": (bench.OUT, bench.XN), "c.xlna.cw2": (bench.XP, bench.XN)}
    values = {"c.xlna.xfb.xcap.x10.c1[capacitance]": 615e-15, "c.xlna.cw0[capacitance]": 2e-15,
              "c.xlna.cw1[capacitance]": 0.5e-15, "c.xlna.cw2[capacitance]": 3e-15}
    caps = {"c_pn_wire": 3e-15, "c1_p": 40.01e-12, "c1_n": 40.00e-12, "c_p_wire": 20e-15, "c_n_wire": 22e-15}
    figures = bench.wiring_figures(capacitors, values, caps)
    assert figures["c_xn_out_ff"] == pytest.approx(2.5)
    assert figures["c_xp_xn_ff"] == pytest.approx(3.0)
    # the differences keep their sign: xp's path is the larger, xn's load the larger
    assert figures["c1_path_diff_ff"] == pytest.approx(10.0)
    assert figures["c_input_diff_ff"] == pytest.approx(-2.0)


def test_wiring_figures_fail_on_a_capacitor_not_printed():
    capacitors = {"c.xlna.cw0": (bench.XN, bench.OUT)}
    caps = {"c_pn_wire": 0.0, "c1_p": 0.0, "c1_n": 0.0, "c_p_wire": 0.0, "c_n_wire": 0.0}
    with pytest.raises(MeasureError, match="no value printed"):
        bench.wiring_figures(capacitors, {}, caps)
