"""Measurement module tests."""

import math
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT, deck_params, printed_figures, run_cli
from model import measure
from model.measure import MeasureError

BOLTZMANN = 1.380649e-23
ROOM_KELVIN = 300.15


# Analytic responses

def band_pass(freq, low, high, gain=100.0):
    s = 1j * np.asarray(freq, dtype=float)
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def exact_edges(response, start, stop, ref=1e3):
    """-3 dB points of an analytic response relative to its gain at ref."""
    target = 20 * math.log10(abs(response(ref))) - 3

    def excess(log_freq):
        return 20 * math.log10(abs(response(10 ** log_freq))) - target

    low = 10 ** brentq(excess, math.log10(start), math.log10(ref), xtol=1e-12)
    high = 10 ** brentq(excess, math.log10(ref), math.log10(stop), xtol=1e-12)
    return low, high


def two_pole_loop(freq, fc, pm):
    """T with a DC gain, a dominant pole and a second pole placed for pm at fc."""
    p1 = fc / 1e3
    p2 = fc / math.tan(math.radians(180 - pm - math.degrees(math.atan(1e3))))
    t0 = abs((1 + 1j * fc / p1) * (1 + 1j * fc / p2))
    return t0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def two_stage_loop(freq, params, gm1):
    """Loop gain of the two-stage loop in loop.sp."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z1 = params["r1"] / (1 + s * params["r1"] * params["c1"])
    z2 = params["r2"] / (1 + s * params["r2"] * params["c2"])
    divider = params["rf"] + params["rg"]
    load = 1 / (1 / z2 + 1 / divider)
    return gm1 * z1 * params["gm2"] * load * params["rg"] / divider


def analytic_crossing(response, start, stop):
    """(fc, pm) of an analytic loop whose phase stays within +/-180 degrees."""
    log_fc = brentq(lambda x: math.log10(abs(response(10 ** x))),
                    math.log10(start), math.log10(stop), xtol=1e-12)
    fc = 10 ** log_fc
    return fc, 180 + math.degrees(np.angle(response(fc)))


def relative(value, expected):
    return abs(value / expected - 1)


# AC edges

@pytest.mark.parametrize("low, start", [(0.02, 1e-3), (25.0, 1e-1)])
def test_band_pass_edges(low, start):
    freq = np.logspace(math.log10(start), 6, 20 * round(6 - math.log10(start)) + 1)
    response = lambda f: band_pass(f, low, 1e4)
    gain = measure.gain_db(response(freq), np.ones_like(freq))
    expected_low, expected_high = exact_edges(response, start, 1e6)

    assert abs(measure.gain_at(freq, gain) - 20 * math.log10(abs(response(1e3)))) < 0.05
    assert relative(measure.lower_edge(freq, gain), expected_low) < 0.02
    assert relative(measure.upper_edge(freq, gain), expected_high) < 0.02


def test_flat_response_has_no_lower_edge():
    freq = np.logspace(-3, 6, 181)
    out = 100 / (1 + 1j * freq / 1e4)
    figures, notes = measure.measure_ac(freq, out, np.ones_like(out))

    assert math.isnan(figures["f_low_hz"])
    assert relative(figures["f_high_hz"], 1e4) < 0.02
    assert any("f_low_hz" in note for note in notes)


def test_lower_edge_below_sweep_start_is_nan():
    freq = np.logspace(-1, 6, 141)
    gain = measure.gain_db(band_pass(freq, 0.02, 1e4), np.ones_like(freq))

    assert math.isnan(measure.lower_edge(freq, gain))
    assert relative(measure.upper_edge(freq, gain), 1e4) < 0.02


def test_sweep_without_1khz_fails():
    freq = np.logspace(3.5, 6, 51)
    with pytest.raises(MeasureError, match="does not contain"):
        measure.gain_at(freq, np.zeros_like(freq))


# Transient distortion

def jittered_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_thd_on_uneven_grid():
    time = jittered_time(12e-3, 6000)
    phase = 2 * np.pi * 1e3 * time
    out = (0.5 + 0.2 * np.sin(phase) + 0.002 * np.sin(2 * phase + 0.3)
           + 0.001 * np.sin(3 * phase + 1.1))
    src = 0.002 * np.sin(phase)
    amplitudes = measure.harmonics(time, out, 1e3)
    figures, notes = measure.measure_tran(time, out, src)

    assert abs(amplitudes[0] - 0.5) < 1e-4
    assert relative(amplitudes[1], 0.2) < 0.005
    assert relative(amplitudes[2], 0.002) < 0.02
    assert amplitudes[4:].max() < 1e-5

    assert relative(figures["thd_pct"], 100 * math.hypot(0.01, 0.005)) < 0.02
    assert relative(figures["hd2_pct"], 1.0) < 0.02
    assert relative(figures["hd3_pct"], 0.5) < 0.02
    assert abs(figures["gain_db"] - 40) < 0.01
    assert abs(figures["out_dc_v"] - 0.5) < 1e-3
    assert not notes


def test_thd_ignores_a_drifting_level():
    # a 2 mV ramp of the level over the 10 ms window, larger than the 0.1 % HD3 it sits beside
    time = jittered_time(12e-3, 6000)
    phase = 2 * np.pi * 1e3 * time
    out = (0.5 + 0.2 * time + 0.2 * np.sin(phase) + 0.002 * np.sin(2 * phase + 0.3)
           + 0.0002 * np.sin(3 * phase + 1.1))
    amplitudes = measure.harmonics(time, out, 1e3)

    assert abs(amplitudes[0] - (0.5 + 0.2 * 7e-3)) < 1e-4
    # a plain DFT of the window reads HD3 4 % high and HD2 1.5 % low here
    assert relative(amplitudes[2], 0.002) < 0.002
    assert relative(amplitudes[3], 0.0002) < 0.005
    assert amplitudes[4:].max() < 1e-5


def test_record_shorter_than_window_fails():
    time = np.linspace(0, 5e-3, 1001)
    with pytest.raises(MeasureError, match="shorter"):
        measure.harmonics(time, np.sin(2 * np.pi * 1e3 * time), 1e3, periods=10)


# Noise

def test_white_noise():
    freq = np.logspace(0, 5, 51)
    density = np.full_like(freq, 40e-9)
    assert relative(measure.integrated_noise(freq, density), 40e-9 * math.sqrt(6800)) < 0.01


def test_flicker_noise():
    freq = np.logspace(0, 5, 51)
    density = 100e-9 / np.sqrt(freq)
    expected = 100e-9 * math.sqrt(math.log(7000 / 200))
    assert relative(measure.integrated_noise(freq, density), expected) < 0.01


def test_white_and_flicker_noise():
    freq = np.logspace(0, 5, 51)
    density = 20e-9 * np.sqrt(1 + 1e3 / freq)
    expected = 20e-9 * math.sqrt(6800 + 1e3 * math.log(7000 / 200))
    assert relative(measure.integrated_noise(freq, density), expected) < 0.01


def test_noise_sweep_must_cover_band():
    freq = np.logspace(3, 5, 41)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.integrated_noise(freq, np.full_like(freq, 1e-9))


# Loop gain

def test_two_pole_phase_margin():
    freq = np.logspace(0, 9, 181)
    pm, fc = measure.phase_margin(freq, two_pole_loop(freq, 1.3e6, 60))
    assert abs(pm - 60) < 1
    assert relative(fc, 1.3e6) < 0.01


def test_two_unity_crossings():
    def response(f):
        s = 1j * np.asarray(f, dtype=float)
        return 100 * (s / 10) / ((1 + s / 10) * (1 + s / 1e6) * (1 + s / 3e6))

    freq = np.logspace(-3, 9, 241)
    low = analytic_crossing(response, 1e-3, 10)
    high = analytic_crossing(response, 1e3, 1e9)
    crossings = measure.unity_crossings(freq, response(freq))
    pm, fc = measure.phase_margin(freq, response(freq))

    assert len(crossings) == 2
    for (fc_found, pm_found), (fc_known, pm_known) in zip(crossings, [low, high]):
        assert relative(fc_found, fc_known) < 0.01
        assert abs(pm_found - pm_known) < 1
    assert abs(pm - high[1]) < 1
    assert relative(fc, high[0]) < 0.01


def test_loop_without_crossing_is_nan():
    freq = np.logspace(0, 9, 181)
    pm, fc = measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))
    assert math.isnan(pm) and math.isnan(fc)


def five_loops(main=70, servo=75, blank=72):
    """The bench's five loops as two-pole loops with the given margins, in degrees."""
    freq = np.logspace(0, 9, 181)
    return {
        "main": (freq, two_pole_loop(freq, 1e6, main)),
        "reset": (freq, two_pole_loop(freq, 2e5, 80)),
        "servo": (freq, two_pole_loop(freq, 3e3, servo)),
        "centre": (freq, two_pole_loop(freq, 1e3, 75)),
        "blank": (freq, two_pole_loop(freq, 1e6, blank)),
    }


@pytest.mark.parametrize("main, servo", [(70, 65), (65, 70)])
def test_min_pm_picks_worst_loop(main, servo):
    figures, _ = measure.measure_loop(five_loops(main=main, servo=servo))

    assert abs(figures["pm_deg"] - main) < 1
    assert abs(figures["servo_pm_deg"] - servo) < 1
    assert abs(figures["min_pm_deg"] - 65) < 1
    assert relative(figures["servo_fc_hz"], 3e3) < 0.01


@pytest.mark.parametrize("main, blank", [(70, 62), (62, 70)])
def test_min_pm_takes_the_blanking_loop(main, blank):
    figures, _ = measure.measure_loop(five_loops(main=main, blank=blank))

    assert abs(figures["blank_pm_deg"] - blank) < 1
    assert abs(figures["min_pm_deg"] - 62) < 1


def test_min_pm_is_nan_when_a_loop_has_no_crossing():
    loops = five_loops(servo=65)
    freq = loops["reset"][0]
    loops["reset"] = (freq, 0.5 / (1 + 1j * freq / 1e3))
    figures, notes = measure.measure_loop(loops)

    assert math.isnan(figures["reset_pm_deg"])
    assert math.isnan(figures["min_pm_deg"])
    assert any("reset loop" in note for note in notes)


def test_tian_loop_gain_against_ngspice(raw_dir):
    params = deck_params("loop.sp")
    data = measure.read_raw(raw_dir / "tian.raw", "ac", ["v1", "i1", "v2", "i2"])
    found = measure.tian_loop_gain(data["v1"], data["i1"], data["v2"], data["i2"])
    expected = two_stage_loop(data["frequency"], params, params["gm1_main"])

    assert np.max(np.abs(found / expected - 1)) < 0.01
    assert found[0].real > 0.99 * expected[0].real > 0


# Start-up

def startup_record(ratio=1.05, injector=2e-9, temp_c=27.0):
    time = np.linspace(0, 500e-6, 2501)
    iref = 1e-6 * (1 - np.exp(-np.maximum(time - 10e-6, 0) / 20e-6))
    volts = ratio * measure.thermal_voltage(temp_c) * math.log(4)
    return {
        "time": time,
        "iref": iref,
        "iinj": -(1e-6 * np.exp(-time / 5e-6) + injector),
        "vr": iref / 1e-6 * volts,
        "pvdd": 12e-6 + 8e-6 * (time < 400e-6),
        "v(out)": np.full_like(time, 0.61),
        "v(vcm)": np.full_like(time, 0.6),
    }


def test_settle_time_of_exponential():
    time = np.linspace(0, 500e-6, 2501)
    iref = 1e-6 * (1 - np.exp(-np.maximum(time - 10e-6, 0) / 20e-6))
    expected = 10e-6 + 20e-6 * math.log(10)
    assert relative(measure.settle_time(time, iref, 1e-6), expected) < 0.005


def test_settle_time_of_ramp_is_nan():
    time = np.linspace(0, 500e-6, 2501)
    assert math.isnan(measure.settle_time(time, time * 1e-2, 1e-6))


def test_startup_figures():
    figures, notes = measure.measure_startup(startup_record())

    assert relative(figures["iref_ua"], 1) < 1e-3
    assert relative(figures["iref_formula_ratio"], 1.05) < 1e-3
    assert relative(figures["injector_na"], 2) < 1e-3
    assert relative(figures["settle_us"], 10 + 20 * math.log(10)) < 0.005
    assert relative(figures["power_uw"], 16) < 1e-3
    assert relative(figures["out_vcm_mv"], 10) < 1e-6
    assert not notes


@pytest.mark.parametrize("record, reason", [
    (startup_record(injector=20e-9), "injector"),
    (startup_record(ratio=1.3), "formula"),
    (startup_record(ratio=0.7), "formula"),
])
def test_bad_startup_reports_the_record_length(record, reason):
    figures, notes = measure.measure_startup(record)
    assert relative(figures["settle_us"], 500) < 1e-9
    assert any(reason in note for note in notes)


def test_unsettled_startup_reports_the_record_length():
    record = startup_record()
    record["iref"] = 1e-6 * (1 + 0.5 * np.cos(2 * math.pi * record["time"] / 20e-6))
    record["vr"] = record["iref"] / 1e-6 * 1.05 * measure.thermal_voltage(27.0) * math.log(4)
    figures, notes = measure.measure_startup(record)
    assert relative(figures["settle_us"], 500) < 1e-9
    assert any("never" in note for note in notes)


# Raw-file input

GOOD_FILES = {
    "ac": ["ac.raw"],
    "noise": ["noise.raw"],
    "tran": ["tran.raw"],
    "loop": ["loop_main.raw", "loop_reset.raw", "loop_servo.raw", "loop_centre.raw", "loop_blank.raw"],
    "startup": ["startup.raw"],
}
LACKING_VECTOR = {
    "ac": "ac_out_only.raw",
    "noise": "noise_output_only.raw",
    "tran": "tran_out_only.raw",
    "loop": "ac.raw",
    "startup": "tran.raw",
}


def bad_file(kind, bench, raw_dir, folder):
    """Path of a defective input file for the bench."""
    good = raw_dir / GOOD_FILES[bench][-1]
    path = folder / f"bad_{kind}.raw"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "random":
        path.write_bytes(np.random.default_rng(3).bytes(4000))
    elif kind == "text":
        path.write_text("Title: not a simulation\nthis file holds plain words only\n")
    elif kind == "truncated":
        data = good.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    elif kind == "lacking":
        path = raw_dir / LACKING_VECTOR[bench]
    return path


@pytest.mark.parametrize("bench", list(GOOD_FILES))
@pytest.mark.parametrize("kind, message", [
    ("missing", "no such file"),
    ("empty", "empty"),
    ("random", "not a readable"),
    ("text", "not a readable"),
    ("truncated", "not a readable"),
    ("lacking", "missing"),
])
def test_bad_raw_file_fails(bench, kind, message, raw_dir, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    paths = [raw_dir / name for name in GOOD_FILES[bench]]
    paths[-1] = bad_file(kind, bench, raw_dir, tmp_path)

    assert measure.main([bench, *map(str, paths)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"measure: {paths[-1]}: " in captured.err
    assert message in captured.err


def test_noise_from_wrong_plot_fails(raw_dir, capsys):
    assert measure.main(["noise", str(raw_dir / "noise_total.raw")]) == 2
    assert "setplot noise1" in capsys.readouterr().err


def test_noise_sweep_too_narrow_fails(raw_dir, capsys):
    path = raw_dir / "noise_narrow.raw"
    assert measure.main(["noise", str(path)]) == 2
    error = capsys.readouterr().err
    assert f"measure: {path}: the noise sweep 1000 to 100000 Hz does not cover" in error


def test_wrong_analysis_fails(raw_dir, capsys):
    assert measure.main(["ac", str(raw_dir / "tran.raw")]) == 2
    assert "expected 'AC Analysis'" in capsys.readouterr().err


def test_cli_exits_2_on_bad_file(tmp_path):
    result = run_cli("tran", tmp_path / "absent.raw")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "measure: " in result.stderr and "no such file" in result.stderr


def test_cli_needs_signoff_dir_or_file():
    result = run_cli("ac")
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


def test_tran_window_longer_than_record_fails(raw_dir):
    result = run_cli("tran", "--periods", 20, raw_dir / "tran.raw")
    assert result.returncode == 2
    assert "shorter" in result.stderr


# Command line on ngspice output

def test_cli_ac(raw_dir):
    params = deck_params("bandpass.sp")
    low = 1 / (2 * math.pi * params["rhp"] * params["chp"])
    high = 1 / (2 * math.pi * params["rlp"] * params["clp"])
    response = lambda f: band_pass(f, low, high, params["gain"])
    expected_low, expected_high = exact_edges(response, 1e-3, 1e6)

    result = run_cli("ac", env={"SIGNOFF_DIR": str(raw_dir)})
    figures = printed_figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["gain_db", "f_high_hz", "f_low_hz"]
    assert abs(figures["gain_db"] - 20 * math.log10(abs(response(1e3)))) < 0.05
    assert relative(figures["f_low_hz"], expected_low) < 0.02
    assert relative(figures["f_high_hz"], expected_high) < 0.02


def test_cli_noise(raw_dir):
    params = deck_params("noise.sp")
    corner = 1 / (2 * math.pi * params["r1"] * params["c1"])
    white = 4 * BOLTZMANN * ROOM_KELVIN * params["r2"]
    expected = math.sqrt(white * (6800 + (7000 ** 3 - 200 ** 3) / (3 * corner ** 2)))

    expected_lfp = math.sqrt(white * (200 - 1.5 + (200 ** 3 - 1.5 ** 3) / (3 * corner ** 2)))

    result = run_cli("noise", raw_dir / "noise.raw")
    figures = printed_figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert relative(figures["irn_uvrms"], expected * 1e6) < 0.01
    assert relative(figures["lfp_uvrms"], expected_lfp * 1e6) < 0.01


def test_cli_noise_parts(raw_dir, tmp_path):
    shutil.copy(raw_dir / "noise.raw", tmp_path / "noise.raw")

    # the parts need the listing and the per-device noise beside the raw file
    result = run_cli("noise", tmp_path / "noise.raw", "--parts")
    assert result.returncode != 0
    assert "listing.txt: no such file" in result.stderr

    cases = ROOT / "tests" / "cases" / "devices"
    for name in ("listing.txt", "noise_parts.txt"):
        shutil.copy(cases / name, tmp_path / name)
    result = run_cli("noise", tmp_path / "noise.raw", "--parts")
    assert result.returncode != 0
    assert "noise_parts_lfp.txt: no such file" in result.stderr

    shutil.copy(cases / "noise_parts_lfp.txt", tmp_path / "noise_parts_lfp.txt")
    result = run_cli("noise", tmp_path / "noise.raw", "--parts")
    figures = printed_figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["irn_uvrms", "lfp_uvrms", "pair_flicker_uv", "pair_gate_uv", "pair_shot_uv",
                             "pair_induced_uv", "pair_thermal_uv", "shunts_uv", "trims_uv",
                             "blank_series_uv", "lfp_pair_flicker_uv", "lfp_pair_gate_uv", "lfp_ota_uv",
                             "lfp_inputdc_uv", "lfp_servo_uv", "lfp_pseudores_uv", "lfp_bias_uv", "lfp_vcm_uv",
                             "lfp_blank_uv"]
    assert figures["pair_flicker_uv"] == pytest.approx(0.5, rel=1e-5)
    assert figures["shunts_uv"] == pytest.approx(1.0, rel=1e-5)
    expected = {"lfp_pair_flicker_uv": 0.5, "lfp_pair_gate_uv": 0.2, "lfp_ota_uv": 1.0,
                "lfp_inputdc_uv": 0.5, "lfp_servo_uv": 0.2, "lfp_pseudores_uv": 1.0,
                "lfp_bias_uv": 0.1, "lfp_vcm_uv": 0.3, "lfp_blank_uv": 0.4}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


def test_cli_tran(raw_dir):
    params = deck_params("tone.sp")
    amp, gain, a2, a3 = params["amp"], params["gain"], params["a2"], params["a3"]
    fundamental = amp + 0.75 * a3 * amp ** 3
    second = a2 * amp ** 2 / 2
    third = a3 * amp ** 3 / 4

    result = run_cli("tran", "--f0", params["freq"], raw_dir / "tran.raw")
    figures = printed_figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert abs(figures["gain_db"] - 20 * math.log10(gain * fundamental / amp)) < 0.01
    assert relative(figures["thd_pct"], 100 * math.hypot(second, third) / fundamental) < 0.02
    assert relative(figures["hd2_pct"], 100 * second / fundamental) < 0.02
    assert relative(figures["hd3_pct"], 100 * third / fundamental) < 0.02
    assert abs(figures["out_dc_v"] - (params["offset"] + gain * second)) < 1e-3
    peak = params["offset"] + gain * (amp + a2 * amp ** 2 + a3 * amp ** 3)
    trough = params["offset"] + gain * (-amp + a2 * amp ** 2 - a3 * amp ** 3)
    assert abs(figures["out_max_v"] - peak) < 1e-3
    assert abs(figures["out_min_v"] - trough) < 1e-3


def test_cli_loop(raw_dir):
    params = deck_params("loop.sp")
    expected = {}
    for name in ("main", "reset", "servo", "centre", "blank"):
        response = lambda f, gm1=params[f"gm1_{name}"]: two_stage_loop(f, params, gm1)
        expected[name] = analytic_crossing(response, 1e3, 1e9)

    result = run_cli("loop", *(raw_dir / f"loop_{name}.raw" for name in expected))
    figures = printed_figures(result.stdout)
    assert result.returncode == 0, result.stderr
    for name, prefix in (("main", ""), ("reset", "reset_"), ("servo", "servo_"), ("centre", "centre_"),
                         ("blank", "blank_")):
        fc, pm = expected[name]
        assert relative(figures[prefix + "fc_hz"], fc) < 0.01
        assert abs(figures[prefix + "pm_deg"] - pm) < 1
    assert figures["min_pm_deg"] == min(figures["pm_deg"], figures["reset_pm_deg"],
                                        figures["servo_pm_deg"], figures["centre_pm_deg"],
                                        figures["blank_pm_deg"])
    assert abs(figures["min_pm_deg"] - expected["reset"][1]) < 1


def startup_expected(params, temp_c=27.0, k=4.0):
    ut = BOLTZMANN * (temp_c + 273.15) / 1.602176634e-19
    supply = params["vsupply"]
    return {
        "iref_ua": params["ifinal"] * 1e6,
        "iref_formula_ratio": params["ifinal"] * params["rref"] / (ut * math.log(k)),
        "injector_na": params["iinj_final"] * 1e9,
        "settle_us": (params["delay"] + params["tau"] * math.log(10)) * 1e6,
        "power_uw": (supply ** 2 / params["rload"]
                     + supply * (params["ifinal"] + params["iinj_final"])) * 1e6,
        "out_v": params["vcm"] + params["offset"],
        "out_vcm_mv": params["offset"] * 1e3,
    }


def test_cli_startup(raw_dir):
    expected = startup_expected(deck_params("startup.sp"))

    result = run_cli("startup", raw_dir / "startup.raw")
    figures = printed_figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert relative(figures[name], value) < 0.01, name


def test_cli_startup_at_signoff_temp(raw_dir):
    expected = startup_expected(deck_params("startup.sp"), temp_c=70)

    result = run_cli("startup", raw_dir / "startup.raw", env={"SIGNOFF_TEMP": "70"})
    figures = printed_figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert relative(figures["iref_formula_ratio"], expected["iref_formula_ratio"]) < 0.002


def test_cli_startup_off_formula(raw_dir):
    expected = startup_expected(deck_params("startup.sp"), k=8)

    result = run_cli("startup", "--k", 8, raw_dir / "startup.raw")
    figures = printed_figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert relative(figures["settle_us"], 500) < 1e-6
    assert relative(figures["iref_formula_ratio"], expected["iref_formula_ratio"]) < 0.002
    assert relative(figures["power_uw"], expected["power_uw"]) < 0.01
    assert "settle_us" in result.stderr
