"""Stimulator measurement tests."""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, printed_figures
from model import stim
from model.errors import MeasureError


@pytest.fixture(scope="module")
def stim_raw(tmp_path_factory):
    """Folder with the raw files of the stimulator's case deck."""
    folder = tmp_path_factory.mktemp("stim_raw")
    result = subprocess.run(["ngspice", "-b", str(CASES / "stim.sp")], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_stim(*args):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "model.stim", *map(str, args)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


# Synthetic records

def logic(time, windows, vdd=1.2):
    # a picosecond's margin, so that an edge on a sample of the grid stays there despite rounding
    values = np.zeros_like(time)
    for rise, fall in windows:
        values[(time >= rise - 1e-12) & (time < fall - 1e-12)] = vdd
    return values


def pulse_record(levels, width=60e-6, gap=20e-6, period=400e-6, first=100e-6, step=0.05e-6, ramp=1e-6):
    """Pulses of the given (cathodic, anodic) magnitudes, each phase's current ramping over ramp from its edges."""
    stop = first + period * len(levels)
    time = np.arange(0.0, stop, step)
    current = np.zeros_like(time)
    cath, anod, wake, dis = [], [], [], []
    for index, (cathodic, anodic) in enumerate(levels):
        start = first + index * period
        for rise, level in ((start, -cathodic), (start + width + gap, anodic)):
            fall = rise + width
            shape = np.clip((time - rise) / ramp, 0, 1) - np.clip((time - fall) / ramp, 0, 1)
            current += level * shape
        cath.append((start, start + width))
        anod.append((start + width + gap, start + 2 * width + gap))
        wake.append((start - 20e-6, start + 2 * width + gap + 3e-6))
        dis.append((start + 2 * width + gap + 5e-6, start + 2 * width + gap + 25e-6))
    return {"time": time, "i(vload)": current, "v(cath)": logic(time, cath), "v(anod)": logic(time, anod),
            "v(wake)": logic(time, wake), "v(dis)": logic(time, dis), "v(vdd)": np.full_like(time, 1.2)}


# Pulse bench

def test_pulse_figures_from_known_currents(stim_raw):
    figures = stim.measure_pulse(stim.read_raw(stim_raw / "stim_pulse.raw", "tran",
                                               stim.PHASE_VECTORS + stim.NULL_VECTORS + [stim.DRIVE]))
    anodic_charge = 245 * (60.5 - 1.0) / 60
    assert figures["cath_ua"] == pytest.approx(250, rel=1e-3)
    assert figures["anod_ua"] == pytest.approx(245, rel=1e-3)
    assert figures["fullscale_ua"] == pytest.approx(247.5, rel=1e-3)
    assert figures["net_charge_pct"] == pytest.approx(-100 * (250 - anodic_charge) / 250, abs=0.02)
    assert figures["i0_ua"] == pytest.approx(0, abs=1e-3)
    assert figures["null_error_uv"] == pytest.approx(-322500, abs=100)
    assert figures["edge_us"] == pytest.approx(1.6, abs=0.02)
    assert figures["wake_dis_us"] == pytest.approx(2.0, abs=0.02)
    assert figures["margin_low_mv"] == pytest.approx(200, abs=1)
    assert figures["margin_high_mv"] == pytest.approx(150, abs=1)


def test_pulse_edge_is_the_slowest_in_either_order(stim_raw):
    slow = stim.bench_figures("pulse", [stim_raw / "stim_pulse.raw"])
    fast = stim.bench_figures("pulse", [stim_raw / "stim_pulse_fast.raw"])
    assert slow["edge_us"] == pytest.approx(1.6, abs=0.02)
    assert fast["edge_us"] == pytest.approx(0.8, abs=0.02)


def test_pulse_without_drive_still_measures(stim_raw):
    figures = stim.bench_figures("pulse", [stim_raw / "stim_nodrive.raw"])
    assert "margin_low_mv" not in figures
    assert figures["cath_ua"] == pytest.approx(250, rel=1e-3)


def test_wrong_sign_reads_negative(stim_raw):
    figures = stim.bench_figures("pulse", [stim_raw / "stim_wrong_sign.raw"])
    assert figures["cath_ua"] == pytest.approx(250, rel=1e-3)
    assert figures["anod_ua"] == pytest.approx(-245, rel=1e-3)
    assert figures["fullscale_ua"] == pytest.approx(2.5, abs=0.3)


def test_net_charge_sign_follows_the_larger_phase():
    larger_cathodic = stim.measure_pulse(pulse_record([(250e-6, 245e-6)]))
    larger_anodic = stim.measure_pulse(pulse_record([(245e-6, 250e-6)]))
    assert larger_cathodic["net_charge_pct"] == pytest.approx(-2.0, abs=0.05)
    assert larger_anodic["net_charge_pct"] == pytest.approx(100 * 5 / 245, abs=0.05)


def test_net_charge_counts_a_current_in_the_gap():
    # 3 uA from the rise of cath to the rise of dis, 145 us, against 250 uA for 60 us of cathodic phase
    record = pulse_record([(250e-6, 250e-6)])
    time = record["time"]
    offset = 3e-6 * ((time >= 100e-6) & (time < 245e-6))
    record["i(vload)"] = record["i(vload)"] + offset
    figures = stim.measure_pulse(record)
    assert figures["i0_ua"] == pytest.approx(3.0, abs=0.01)
    assert figures["net_charge_pct"] == pytest.approx(100 * 3 * 145 / (247 * 60), abs=0.05)
    assert figures["cath_ua"] == pytest.approx(247, abs=0.01)
    assert figures["anod_ua"] == pytest.approx(253, abs=0.01)


def test_gap_current_reads_the_second_half_only():
    record = pulse_record([(250e-6, 250e-6)])
    time = record["time"]
    record["i(vload)"] = record["i(vload)"] - 8e-6 * ((time >= 160e-6) & (time < 169.5e-6))
    assert stim.measure_pulse(record)["i0_ua"] == pytest.approx(0, abs=0.01)


def test_phase_lengths_on_their_ticks():
    figures = stim.measure_pulse(pulse_record([(250e-6, 250e-6)]))
    assert figures["cath_us"] == pytest.approx(60, abs=1e-3)
    assert figures["gap_us"] == pytest.approx(20, abs=1e-3)
    assert figures["anod_us"] == pytest.approx(60, abs=1e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda record, time: record.update({"v(anod)": logic(time, [(180e-6, 239.8e-6)])}), r"anod window .* lasts 59\.[78]\d+ us, -2\d\d\.\d ns off"),
    (lambda record, time: record.update({"v(cath)": logic(time, [(100e-6, 160.2e-6)])}), r"cath window .* lasts 60\.[12]\d+ us, \+[12]\d\d\.\d ns off"),
    (lambda record, time: record.update({"v(anod)": logic(time, [(180.5e-6, 240.5e-6)])}), "gap window"),
    (lambda record, time: record.update({"v(anod)": logic(time, [(180e-6, 241e-6)])}), "anodic phase lasts 61.0000 us"),
])
def test_phase_off_its_ticks_fails(edit, message):
    record = pulse_record([(250e-6, 250e-6)])
    edit(record, record["time"])
    with pytest.raises(MeasureError, match=message):
        stim.measure_pulse(record)


def test_net_charge_terms_of_unequal_plateaus():
    # -250 and +245 uA for 60 us each: the plateaus' sum is -5 uA beyond I0, -2 % of the cathodic charge
    for levels, plateaus in (((250e-6, 245e-6), -2.0), ((245e-6, 250e-6), 100 * 5 / 245)):
        figures = stim.measure_pulse(pulse_record([levels]))
        assert figures["net_plateaus_pct"] == pytest.approx(plateaus, abs=0.02)
        assert figures["net_i0_pct"] == pytest.approx(0, abs=0.01)
        assert figures["net_edges_pct"] == pytest.approx(0, abs=0.02)
        cathodic_charge = levels[0] * 60e-6
        assert figures["net_current_na"] == pytest.approx(1e9 * 130 * plateaus / 100 * cathodic_charge, rel=0.01)
    assert stim.measure_pulse(pulse_record([(250e-6, 245e-6)]))["net_current_na"] == pytest.approx(-39, abs=0.5)


def test_net_charge_terms_of_a_current_in_the_window():
    # 3 uA from the rise of cath to the rise of dis: 145 us of I0, and no plateau beyond it
    record = pulse_record([(250e-6, 250e-6)])
    time = record["time"]
    record["i(vload)"] = record["i(vload)"] + 3e-6 * ((time >= 100e-6) & (time < 245e-6))
    figures = stim.measure_pulse(record)
    assert figures["net_i0_pct"] == pytest.approx(100 * 3 * 145 / (247 * 60), abs=0.05)
    assert figures["net_plateaus_pct"] == pytest.approx(0, abs=0.01)
    assert figures["net_edges_pct"] == pytest.approx(0, abs=0.05)
    total = figures["net_i0_pct"] + figures["net_plateaus_pct"] + figures["net_edges_pct"]
    assert total == pytest.approx(figures["net_charge_pct"], abs=1e-9)


def test_net_charge_terms_of_a_slow_anodic_fall():
    # the anodic fall ramps over 3 us against the rise's 1 us: the edges' term alone moves
    record = pulse_record([(250e-6, 250e-6)])
    time = record["time"]
    fall = 240e-6
    record["i(vload)"] = record["i(vload)"] + 250e-6 * (np.clip((time - fall) / 1e-6, 0, 1) - np.clip((time - fall) / 3e-6, 0, 1))
    figures = stim.measure_pulse(record)
    assert figures["net_edges_pct"] == pytest.approx(100 * 250 * 1.0 / (250 * 60), abs=0.05)
    assert figures["net_plateaus_pct"] == pytest.approx(0, abs=0.01)


def test_null_error_needs_a_fall_of_az(stim_raw):
    record = stim.read_raw(stim_raw / "stim_pulse.raw", "tran", stim.PHASE_VECTORS + stim.NULL_VECTORS + [stim.DRIVE])
    record["v(az)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="az does not fall"):
        stim.measure_pulse(record)


def test_pulse_without_dis_fails():
    record = pulse_record([(250e-6, 250e-6)])
    record["v(dis)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="dis does not rise"):
        stim.measure_pulse(record)


# Load, train, DAC and power

def load_record(cathodic, anodic):
    """Short, long, open and 1 kOhm pulses, the long one scaled by the given factors."""
    record = pulse_record([(250e-6, 250e-6), (250e-6 * cathodic, 250e-6 * anodic), (0.0, 0.0), (250e-6, 250e-6)])
    time = record["time"]
    opened = (time > 900e-6) & (time < 1100e-6)
    record["i(vload)"][opened] = 0.0
    # the load's voltage, the 1.2 kOhm in the second pulse only
    resistance = np.where((time > 500e-6) & (time < 900e-6), 1.2e3, 0.0)
    record["v(ret)"] = np.full_like(time, 0.6)
    record["v(stim)"] = 0.6 + resistance * record["i(vload)"]
    return record


def test_load_error_is_the_larger_in_either_order():
    for cathodic, anodic, worst in ((0.99, 1.02, 2.0), (1.02, 0.99, 2.0), (0.97, 1.01, -3.0)):
        figures = stim.measure_load(load_record(cathodic, anodic))
        assert figures["load_error_pct"] == pytest.approx(worst, abs=0.05)
        assert figures["after_open_pct"] == pytest.approx(0.0, abs=0.05)


def test_output_conductance_is_the_larger_in_either_order():
    for cathodic, anodic in ((0.99, 1.02), (1.02, 0.99)):
        figures = stim.measure_load(load_record(cathodic, anodic))
        assert figures["output_conductance_us"] == pytest.approx(-5 / (1.2e3 * 255e-6), rel=2e-3)
    # 1 % less current at 1.2 kOhm in both phases: 2.5 uA over 0.297 V
    figures = stim.measure_load(load_record(0.99, 0.99))
    assert figures["output_conductance_us"] == pytest.approx(2.5 / (1.2e3 * 247.5e-6), rel=2e-3)


def test_output_conductance_needs_a_load_voltage():
    record = load_record(0.99, 0.99)
    record["v(stim)"] = record["v(ret)"].copy()
    with pytest.raises(MeasureError, match="load voltage moves"):
        stim.measure_load(record)


def test_load_needs_four_pulses():
    with pytest.raises(MeasureError, match="4 are needed"):
        stim.measure_load(pulse_record([(250e-6, 250e-6)] * 3))


def test_train_residual_and_worst_net_charge():
    record = pulse_record([(250e-6, 250e-6), (250e-6, 240e-6), (250e-6, 252e-6)])
    time = record["time"]
    last_dis_fall = 100e-6 + 2 * 400e-6 + 165e-6
    record["time"] = np.concatenate([time, time[-1] + np.arange(1, 30001) * 0.05e-6])
    for name in list(record):
        if name != "time":
            record[name] = np.concatenate([record[name], np.full(30000, record[name][-1])])
    record["v(stim)"] = 0.6 + 0.02 * (record["time"] > last_dis_fall + 0.5e-3)
    record["v(ret)"] = np.full_like(record["time"], 0.6)
    figures = stim.measure_train(record)
    assert figures["pulses"] == 3
    assert figures["residual_mv"] == pytest.approx(20, abs=0.01)
    assert figures["train_net_charge_pct"] == pytest.approx(-4.0, abs=0.05)


def dac_record(levels, hold=10e-6, start=10e-6, step=0.1e-6):
    """The DAC bench's record: the code counts down from 31 to 0 in the cathodic phase, one code a hold,
    with the given current magnitudes at each code."""
    time = np.arange(0.0, start + 32 * hold, step)
    index = np.clip(np.floor((time - start) / hold + 1e-9).astype(int), 0, 31)
    code = 31 - index
    cathodic = time >= start
    record = {"time": time, "i(vload)": np.where(cathodic, -np.asarray(levels)[code], 0.0),
              "v(cath)": 1.2 * cathodic, "v(anod)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.2)}
    for bit in range(5):
        record[f"v(code{bit})"] = 1.2 * ((code >> bit) & 1)
    return record


def test_dac_steps_known_dnl():
    levels = [8e-6 * code for code in range(32)]
    assert stim.measure_dac(dac_record(levels))["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    for code in (10, 21):
        larger = list(levels)
        larger[code] += 4e-6
        figures = stim.measure_dac(dac_record(larger))
        assert figures["lsb_ua"] == pytest.approx(8.0, rel=1e-3)
        assert figures["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
        assert figures["inl_lsb"] == pytest.approx(0.5, abs=0.01)
        assert figures["monotonic"] == 1.0
    falling = list(levels)
    falling[20] = falling[19] - 1e-6
    assert stim.measure_dac(dac_record(falling))["monotonic"] == 0.0


def test_dac_reads_the_cathodic_magnitude():
    figures = stim.measure_dac(dac_record([4e-6 * code for code in range(32)]))
    assert figures["lsb_ua"] == pytest.approx(4.0, rel=1e-3)
    record = dac_record([8e-6 * code for code in range(32)])
    record["i(vload)"] = -record["i(vload)"]
    with pytest.raises(MeasureError, match="not above"):
        stim.measure_dac(record)


def test_dac_needs_every_code():
    record = dac_record([8e-6 * code for code in range(32)])
    cut = record["time"] < 250e-6
    with pytest.raises(MeasureError, match="cath phase holds .* of the 32 codes"):
        stim.measure_dac({name: values[cut] for name, values in record.items()})
    record["v(cath)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="cath phase holds 0 of the 32 codes"):
        stim.measure_dac(record)


def test_power_over_one_period():
    record = pulse_record([(0, 0), (0, 0), (0, 0)])
    time = record["time"]
    record["v(supply)"] = np.full_like(time, 1.2)
    record["i(vsup)"] = -1e-6 - 9e-6 * (record["v(wake)"] > 0.6)
    figures = stim.measure_power(record)
    assert figures["period_us"] == pytest.approx(400, abs=0.1)
    assert figures["power_uw"] == pytest.approx(1.2 * (1 + 9 * 163 / 400), rel=1e-3)


# Loop bench

def two_pole_run(gain, first, second, freq=np.logspace(2, 9, 141)):
    """(freq, v1, i1, v2, i2) of an ideal voltage loop T = gain/((1 + jf/first)(1 + jf/second)).

    The probe node then reads T/(1 + T) under the voltage injection, and nothing else moves.
    """
    loop = gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    zero = np.zeros_like(freq, dtype=complex)
    return freq, loop / (1 + loop), zero, zero, zero


def two_pole_margin(gain, first, second):
    """Phase margin of the two-pole loop from its crossover, where |T| = 1."""
    # (1 + x/f1^2)(1 + x/f2^2) = gain^2 with x = fc^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))


def loop_runs(margins):
    """Runs of every amplifier and load, with the second pole placed for about the given margin."""
    return {(amp, load): two_pole_run(1e3, 1e3, 1e6 * np.tan(np.radians(margins.get((amp, load), 80))))
            for amp, loads in stim.LOOP_CASES.items() for load in loads}


def test_loop_margin_of_a_known_loop():
    figures, notes = stim.measure_loops(loop_runs({}))
    expected = two_pole_margin(1e3, 1e3, 1e6 * np.tan(np.radians(80)))
    assert 60 < expected < 85
    assert figures["pump_250_pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["pump_250_fc_hz"] == pytest.approx(1e6, rel=0.05)
    assert not notes


def test_loop_least_margin_in_either_order():
    for low, high in (((0, 40), (1200, 70)), ((1200, 40), (0, 70))):
        margins = {("pump", low[0]): low[1], ("pump", high[0]): high[1], ("ret", 250): 55, ("null", 100): 65}
        figures, _ = stim.measure_loops(loop_runs(margins))
        lowest = figures[f"pump_{low[0]}_pm_deg"]
        assert lowest < figures[f"pump_{high[0]}_pm_deg"] - 20
        assert figures["pump_pm_deg"] == lowest
        assert figures["ret_pm_deg"] == figures["ret_250_pm_deg"]
        assert figures["null_pm_deg"] == figures["null_100_pm_deg"] < figures["null_13_pm_deg"]
        assert figures["min_pm_deg"] == lowest


def test_loop_least_margin_is_the_null_when_it_is_lowest():
    for margins in ({("null", 13): 45, ("null", 100): 70}, {("null", 100): 45, ("null", 13): 70}):
        figures, _ = stim.measure_loops(loop_runs(margins))
        assert figures["min_pm_deg"] == figures["null_pm_deg"] < figures["pump_pm_deg"] - 20


def test_loop_without_a_crossing_is_nan():
    runs = loop_runs({})
    runs[("bufn", 0)] = two_pole_run(0.5, 1e3, 1e6)
    figures, notes = stim.measure_loops(runs)
    assert np.isnan(figures["bufn_pm_deg"]) and np.isnan(figures["min_pm_deg"])
    assert "never crosses" in notes[0]


def test_loop_cli_needs_every_run(stim_raw):
    result = run_stim("loop", stim_raw / "stim_pulse.raw")
    assert result.returncode == 2
    assert "loop needs 28 raw file(s)" in result.stderr


def test_loop_cli_fails_on_a_record_without_the_probe(stim_raw):
    result = run_stim("loop", *[stim_raw / "stim_pulse.raw"] * 28)
    assert result.returncode == 2
    assert "stim:" in result.stderr


# Command line

def test_cli_prints_figures(stim_raw):
    result = run_stim("pulse", stim_raw / "stim_pulse.raw")
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["cath_ua"] == pytest.approx(250, rel=1e-3)


@pytest.mark.parametrize("name, message", [("missing.raw", "no such file"), ("lacking", "missing")])
def test_cli_fails_on_missing_input(stim_raw, name, message):
    path = stim_raw / ("stim_lacking.raw" if name == "lacking" else name)
    result = run_stim("pulse", path)
    assert result.returncode == 2
    assert message in result.stderr


def test_cli_fails_on_garbled_file(stim_raw, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes((stim_raw / "stim_pulse.raw").read_bytes()[:400] + b"\x00garbled")
    result = run_stim("pulse", garbled)
    assert result.returncode == 2
    assert "stim:" in result.stderr


def test_cli_closedloop_fails_on_a_record_without_the_channel(stim_raw):
    result = run_stim("closedloop", stim_raw / "stim_pulse.raw")
    assert result.returncode == 2
    assert "missing" in result.stderr


def test_cli_needs_every_raw_file(stim_raw):
    result = run_stim("load", stim_raw / "stim_pulse.raw", stim_raw / "stim_train.raw")
    assert result.returncode == 2
    assert "needs 1 raw file(s)" in result.stderr


# Closed-loop bench

def closedloop_record(first=1421e-6, period=3e-3, count=2, step=1e-6, tau=20e-6, left=100e-6):
    """One record of the channel beside the stimulator, with known recovery, step, dip and levels.

    The tone's gain is 100, and each pulse leaves a decay of 10 mV and a step of left at out.
    """
    time = np.arange(0.0, first + count * period - 30e-6, step)
    blanks = [(first - 10e-6 + pulse * period, first + 202e-6 + pulse * period) for pulse in range(count)]
    caths = [(first + pulse * period, first + 60e-6 + pulse * period) for pulse in range(count)]
    anods = [(rise + 80e-6, rise + 140e-6) for rise, _ in caths]
    discharges = [(rise + 145e-6, rise + 165e-6) for rise, _ in caths]
    reset = [(0.0, 65e-6)]
    # 250 uA cathodic and 245 uA anodic, 2 % of net cathodic charge in the first pulse, and 240 uA in the second
    anodic = [245e-6, 240e-6] + [245e-6] * count
    current = -250e-6 * logic(time, caths, 1.0)
    for pulse, window in enumerate(anods):
        current += anodic[pulse] * logic(time, [window], 1.0)
    tone = 0.6 + 10e-3 * np.sin(2 * np.pi * 1e3 * time)
    steps = sum(left * (time >= fall) for _, fall in blanks)
    decay = sum(10e-3 * (time >= fall) * np.exp(-np.clip(time - fall, 0, None) / tau) for _, fall in blanks)
    return {"time": time, "v(out)": tone + decay + steps,
            "v(blank)": logic(time, reset + blanks), "v(cath)": logic(time, caths), "v(anod)": logic(time, anods),
            "v(dis)": logic(time, reset + discharges), "i(vload)": current,
            "v(vdd)": 1.2 - sum(3e-3 * ((time >= rise) & (time < rise + 60e-6)) for rise, _ in caths),
            "v(ret)": np.full_like(time, 0.602), "v(xstim.vmid)": np.full_like(time, 0.6),
            "v(tapn)": np.full_like(time, -4e-6), "v(xlna.xfb.vshn)": np.full_like(time, 0.5),
            "v(xlna.xfb.vsg)": np.full_like(time, 0.45), "v(xlna.por)": np.zeros_like(time)}


def test_closedloop_known_figures():
    figures, notes = stim.measure_closedloop(closedloop_record())
    assert figures["pulses"] == 2
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)
    # each pulse's decay ends in the 2 mV band on top of its own step, against the record before its blank
    assert figures["recovery_us"] == pytest.approx(20 * np.log(10 / 1.9), abs=1.5)
    assert figures["injection_uv"] == pytest.approx(1.0, abs=0.01)
    assert figures["injection_signed_uv"] == pytest.approx(1.0, abs=0.01)
    assert figures["tone_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["vdd_dip_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["ret_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["tissue_mv"] == pytest.approx(-4e-3, abs=1e-9)
    assert notes == []


def test_closedloop_net_charge_of_each_pulse():
    # a step of 0.1 us, so that the record's own sampling of the phases' edges stays under 0.05 %
    figures, _ = stim.measure_closedloop(closedloop_record(step=0.1e-6))
    assert figures["net_charge_1_pct"] == pytest.approx(-2.0, abs=0.05)
    assert figures["net_charge_2_pct"] == pytest.approx(-4.0, abs=0.05)
    assert figures["net_charge_pct"] == pytest.approx(-4.0, abs=0.05)


def test_closedloop_figures_beside_a_drift():
    # out drifts by -0.05 mV/ms, 0.07 mV between the middles of the windows around a pulse, 1.41 ms apart,
    # which the step holds and the recovery does not see
    record = closedloop_record()
    record["v(out)"] = record["v(out)"] - 0.05 * record["time"]
    figures, notes = stim.measure_closedloop(record)
    assert figures["recovery_us"] == pytest.approx(20 * np.log(10 / 1.9), abs=1.5)
    assert figures["injection_signed_uv"] == pytest.approx(1.0 - 1e6 * 0.05e-3 * 1.412 / 100, abs=0.02)
    assert notes == []


def test_closedloop_step_keeps_its_sign():
    figures, _ = stim.measure_closedloop(closedloop_record(left=-200e-6))
    assert figures["injection_uv"] == pytest.approx(2.0, abs=0.01)
    assert figures["injection_signed_uv"] == pytest.approx(-2.0, abs=0.01)


def test_closedloop_tone_error_of_a_smaller_tone():
    record = closedloop_record()
    later = record["time"] > 1.7e-3
    record["v(out)"] = np.where(later, 0.6 + 0.5 * (record["v(out)"] - 0.6), record["v(out)"])
    figures, _ = stim.measure_closedloop(record)
    assert figures["tone_error_db"] == pytest.approx(20 * np.log10(0.5), abs=0.05)


def test_closedloop_tone_alone():
    record = closedloop_record(left=0.0)
    record["v(out)"] = 0.6 + 10e-3 * np.sin(2 * np.pi * 1e3 * record["time"])
    figures, _ = stim.measure_closedloop(record)
    assert figures["recovery_us"] == 0.0
    assert figures["injection_uv"] == pytest.approx(0.0, abs=1e-6)


def test_closedloop_recovery_that_does_not_end():
    # a second pulse that leaves out 3 mV off for good, a lower bound and a note
    record = closedloop_record()
    record["v(out)"] = record["v(out)"] + 3e-3 * (record["time"] > 4.62e-3)
    figures, notes = stim.measure_closedloop(record)
    # from the second fall of blank to the record's end
    assert figures["recovery_us"] == pytest.approx(7.391e3 - 4.623e3, abs=2)
    assert any("lower bound" in note for note in notes)


def test_closedloop_needs_two_pulses():
    with pytest.raises(MeasureError, match="at least 2"):
        stim.measure_closedloop(closedloop_record(count=1))


def test_closedloop_tone_window_inside_the_period():
    with pytest.raises(MeasureError, match="tone's window"):
        stim.measure_closedloop(closedloop_record(period=2.5e-3))


def test_closedloop_first_pulse_too_early():
    with pytest.raises(MeasureError, match="no 0.001 s window"):
        stim.measure_closedloop(closedloop_record(first=0.9e-3))


def test_edges_from_an_offset_baseline():
    record = pulse_record([(250e-6, 250e-6)])
    record["i(vload)"] = record["i(vload)"] - 30e-6
    figures = stim.measure_pulse(record)
    assert figures["edge_us"] == pytest.approx(0.8, abs=0.02)
    assert figures["edges_settled"] == 1.0


def test_slow_fall_is_a_lower_bound():
    figures = stim.measure_pulse(pulse_record([(250e-6, 250e-6)], ramp=30e-6))
    assert figures["edge_us"] >= 8.0
    assert figures["edges_settled"] == 0.0
