"""Tests of the pulse benches' figures: recovery, tone error, injection and servo shift."""

import math

import numpy as np
import pytest
from conftest import printed_figures, run_cli

from model import measure
from model.errors import MeasureError

ARTIFACT = measure.PulseTiming(count=10)
BLANKING = measure.PulseTiming(count=3)
LONG = measure.PulseTiming(count=10, width=measure.BLANK_WIDTH["artifact_long"])
GAIN = 100.0

# The records below place blank by the sequencer's order on their own, so that a measure that takes its edges
# elsewhere reads them wrong: the cathodic phase from 1 ms at 130 Hz, blank 30 us before it, high 235 us, or
# 380 us at 127 us phases with a 31 us gap.
PERIOD = 7.6923e-3
WIDTH = 235e-6
LONG_WIDTH = 380e-6


def rise(pulse):
    return 970e-6 + pulse * PERIOD


def fall(pulse, width=WIDTH):
    return rise(pulse) + width


def record(time, out, blanked, por=0.0, width=WIDTH):
    """One case as read from a raw file."""
    blank = np.zeros_like(time)
    if blanked:
        for pulse in range(ARTIFACT.count):
            blank[(time >= rise(pulse)) & (time < fall(pulse, width))] = 1.2
    return {"time": time, "v(out)": out, "v(xlna.xfb.vshn)": np.full_like(time, 0.5),
            "v(xlna.xfb.vsg)": np.full_like(time, 0.45), "v(xlna.por)": np.full_like(time, por),
            "v(blank)": blank}


def after(time, start, tau=None):
    """A unit step at start, decaying with tau if given."""
    since = np.clip(time - start, 0.0, None)
    shape = np.ones_like(time) if tau is None else np.exp(-since / tau)
    return np.where(time >= start, shape, 0.0)


def tone(time):
    return 0.6 + GAIN * 100e-6 * np.sin(2 * np.pi * 1e3 * time)


def artifact_records(decay=None, tone_scale=1.0, off=0.0, blanked=("full",), width=WIDTH):
    """Reference, full and off cases, with an error that decays after each fall in the full case."""
    time = np.arange(0.0, 77e-3, 2e-6)
    full = tone(time) + (tone_scale - 1) * (tone(time) - 0.6) * (time > fall(0, width))
    for pulse in range(ARTIFACT.count):
        if decay:
            full = full + decay[0] * after(time, fall(pulse, width), decay[1])
    outs = {"ref": tone(time), "full": full, "off": tone(time) + off * after(time, fall(0, width))}
    return {case: record(time, out, case in blanked, width=width) for case, out in outs.items()}


def blanking_records(steps, step_tau=None, por=0.0, blanked=("blank",), width=WIDTH, stop=25e-3):
    """Reference and blanking cases, with a step at each fall of blank, given at the input."""
    time = np.arange(0.0, stop, 2e-6)
    blank = tone(time)
    for pulse, step in enumerate(steps):
        blank = blank + GAIN * step * after(time, fall(pulse, width), step_tau)
    return {case: record(time, out, case in blanked, por, width) for case, out in (("ref", tone(time)), ("blank", blank))}


def long_records(decay, steps):
    """Reference, blanking-alone and full cases at the longest blank."""
    cases = blanking_records(steps, width=LONG_WIDTH, stop=77e-3)
    cases["full"] = artifact_records(decay=decay, width=LONG_WIDTH)["full"]
    return cases


# Timing

def test_timing_is_the_sequencers_order():
    assert ARTIFACT.rise(0) == pytest.approx(970e-6, abs=1e-12)
    assert ARTIFACT.fall(0) == pytest.approx(1205e-6, abs=1e-12)
    assert ARTIFACT.rise(1) == pytest.approx(970e-6 + PERIOD, abs=1e-12)
    assert LONG.fall(0) == pytest.approx(1350e-6, abs=1e-12)


# Recovery and tone error

def test_recovery_of_a_decaying_error():
    # 10 mV decaying with 100 us is within 2 mV after 100 us * ln 5
    figures, notes = measure.measure_artifact(artifact_records(decay=(10e-3, 100e-6)), ARTIFACT)
    assert figures["recovery_us"] == pytest.approx(100 * math.log(5), abs=3)
    assert figures["recovery_off_us"] == 0
    assert not notes


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_takes_either_sign(sign):
    figures, _ = measure.measure_artifact(artifact_records(decay=(sign * 10e-3, 200e-6)), ARTIFACT)
    assert figures["recovery_us"] == pytest.approx(200 * math.log(5), abs=3)


def test_recovery_never_reached_is_the_window_with_a_note():
    figures, notes = measure.measure_artifact(artifact_records(off=5e-3), ARTIFACT)
    window = rise(5) - fall(4)
    assert figures["recovery_off_us"] == pytest.approx(1e6 * window, rel=1e-3)
    assert any("lower bound" in note for note in notes)


def test_recovery_ignores_the_first_four_pulses():
    data = artifact_records()
    data["full"]["v(out)"] = data["full"]["v(out)"] + 5e-3 * (data["ref"]["time"] < rise(4))
    figures, _ = measure.measure_artifact(data, ARTIFACT)
    assert figures["recovery_us"] == 0


def test_recovery_of_the_last_five_pulses_only():
    # an error that decays slowly after the fifth fall alone counts in recovery_us but not in recovery_last_us
    data = artifact_records()
    data["full"]["v(out)"] = data["full"]["v(out)"] + 10e-3 * after(data["ref"]["time"], fall(4), 300e-6) \
        * (data["ref"]["time"] < rise(5))
    figures, _ = measure.measure_artifact(data, ARTIFACT)
    assert figures["recovery_us"] == pytest.approx(300 * math.log(5), abs=3)
    assert figures["recovery_last_us"] == 0


@pytest.mark.parametrize("offset", [3e-3, -1e-3])
def test_offset_left_after_the_train(offset):
    # a step that stays after the fifth fall reads its full size, with its sign, at the end of the train
    data = artifact_records()
    data["full"]["v(out)"] = data["full"]["v(out)"] + offset * after(data["ref"]["time"], fall(4))
    figures, _ = measure.measure_artifact(data, ARTIFACT)
    assert figures["offset_10_mv"] == pytest.approx(1e3 * offset, rel=1e-3)
    assert "offset_30_mv" not in figures


def test_offset_after_thirty_pulses():
    timing = measure.PulseTiming(count=30)
    time = np.arange(0.0, 1e-3 + 30 * PERIOD - 20e-6, 2e-6)
    step = 2e-3 * after(time, fall(14)) - 5e-3 * after(time, fall(29))
    data = {}
    for case, out in (("ref", tone(time)), ("full", tone(time) + step), ("off", tone(time))):
        blank = np.zeros_like(time)
        if case == "full":
            for pulse in range(timing.count):
                blank[(time >= rise(pulse)) & (time < fall(pulse))] = 1.2
        data[case] = {**record(time, out, False), "v(blank)": blank}
    figures, _ = measure.measure_artifact(data, timing)
    assert figures["offset_10_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["offset_30_mv"] == pytest.approx(-3, rel=1e-3)


@pytest.mark.parametrize("scale, expected", [(0.5, -6.02), (1.06, 0.506)])
def test_tone_error(scale, expected):
    figures, _ = measure.measure_artifact(artifact_records(tone_scale=scale), ARTIFACT)
    assert figures["tone_error_db"] == pytest.approx(expected, abs=0.01)
    assert figures["artifact_gain_db"] == pytest.approx(40, abs=0.01)


def test_servo_shift_takes_the_larger_output():
    for vshn, vsg in ((2e-6, -5e-6), (-5e-6, 2e-6)):
        data = artifact_records()
        data["full"]["v(xlna.xfb.vshn)"] = data["full"]["v(xlna.xfb.vshn)"] + vshn
        data["full"]["v(xlna.xfb.vsg)"] = data["full"]["v(xlna.xfb.vsg)"] + vsg
        figures, _ = measure.measure_artifact(data, ARTIFACT)
        assert figures["servo_shift_uv"] == pytest.approx(-5, rel=1e-6)


@pytest.mark.parametrize("blanked", [(), ("off",), ("full", "off"), ("ref", "full")])
def test_artifact_blank_in_the_wrong_case_fails(blanked):
    with pytest.raises(MeasureError, match="blank is not|never high"):
        measure.measure_artifact(artifact_records(blanked=blanked), ARTIFACT)


def test_short_record_fails():
    data = artifact_records()
    for case in data.values():
        keep = case["time"] < fall(9)
        for name in case:
            case[name] = case[name][keep]
    with pytest.raises(MeasureError, match="before the last pulse"):
        measure.measure_artifact(data, ARTIFACT)


# Injection

@pytest.mark.parametrize("worst", [0, 2])
def test_injection_picks_the_largest_step(worst):
    steps = [1e-6] * BLANKING.count
    steps[worst] = -2.5e-6
    figures, _ = measure.measure_blanking(blanking_records(steps), BLANKING)
    assert figures["injection_uv"] == pytest.approx(2.5, rel=0.01)
    assert figures["injection_signed_uv"] == pytest.approx(-2.5, rel=0.01)


def test_injection_positive_worst():
    figures, _ = measure.measure_blanking(blanking_records([-1e-6, 4e-6, -1e-6]), BLANKING)
    assert figures["injection_signed_uv"] == pytest.approx(4, rel=0.01)


def test_injection_is_referred_to_the_input_by_the_gain():
    figures, _ = measure.measure_blanking(blanking_records([2e-6] * 3), BLANKING)
    assert figures["blanking_gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["injection_uv"] == pytest.approx(2, rel=0.01)


def test_injection_of_a_decaying_step_reads_close():
    # a step that decays with 50 ms loses about 2 % between the two windows
    figures, _ = measure.measure_blanking(blanking_records([3e-6] * 3, step_tau=50e-3), BLANKING)
    assert figures["injection_uv"] == pytest.approx(3, rel=0.05)


def test_injection_ignores_a_drift_after_its_windows():
    # a shift 0.4 ms after each fall, past the bench's 5 us stretch, is outside both windows
    data = blanking_records([1e-6] * 3)
    time = data["blank"]["time"]
    for pulse in range(BLANKING.count):
        data["blank"]["v(out)"] = data["blank"]["v(out)"] + GAIN * 3e-6 * after(time, fall(pulse) + 0.4e-3)
    figures, _ = measure.measure_blanking(data, BLANKING)
    assert figures["injection_uv"] == pytest.approx(1, rel=0.01)


def test_injection_step_inside_the_windows_counts():
    # a step 50 us after the fall, before the window after it, counts in full
    data = blanking_records([0.0] * 3)
    time = data["blank"]["time"]
    data["blank"]["v(out)"] = data["blank"]["v(out)"] + GAIN * 2e-6 * after(time, fall(1) + 50e-6)
    figures, _ = measure.measure_blanking(data, BLANKING)
    assert figures["injection_signed_uv"] == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("start, stop, expected", [(-100e-6, 0.0, -2), (100e-6, 200e-6, 2)])
def test_injection_windows_sit_on_the_edges_of_blank(start, stop, expected):
    # a level held over exactly one window, before the rise or after the fall, reads in full, and one placed
    # 20 us off its window would read a fifth less
    data = blanking_records([0.0] * 3)
    time = data["blank"]["time"]
    edge = rise if start < 0 else fall
    inside = (time >= edge(2) + start) & (time < edge(2) + stop)
    data["blank"]["v(out)"] = data["blank"]["v(out)"] + GAIN * 2e-6 * inside
    figures, _ = measure.measure_blanking(data, BLANKING)
    assert figures["injection_signed_uv"] == pytest.approx(expected, rel=0.02)


# The longest blank

def test_long_blank_recovery_and_injection():
    figures, notes = measure.measure_artifact(long_records((10e-3, 100e-6), [1e-6, -2.5e-6] + [1e-6] * 8), LONG,
                                              off_case=False)
    assert figures["recovery_us"] == pytest.approx(100 * math.log(5), abs=3)
    assert figures["injection_uv"] == pytest.approx(2.5, rel=0.01)
    assert figures["injection_signed_uv"] == pytest.approx(-2.5, rel=0.01)
    assert abs(figures["tone_error_db"]) < 0.01
    assert "recovery_off_us" not in figures
    assert not notes


def test_long_blank_read_at_the_default_blank_is_wrong():
    # the default blank's fall lies 145 us before the longest one's, so the error has not decayed there
    figures, _ = measure.measure_artifact(long_records((10e-3, 100e-6), [0.0] * 10), ARTIFACT, off_case=False)
    assert figures["recovery_us"] > 100 * math.log(5) + 100


def test_long_blank_in_the_wrong_case_fails():
    data = long_records((10e-3, 100e-6), [0.0] * 10)
    data["blank"]["v(blank)"] = np.zeros_like(data["blank"]["v(blank)"])
    with pytest.raises(MeasureError, match="blank is not high"):
        measure.measure_artifact(data, LONG, off_case=False)


@pytest.mark.parametrize("blanked", [(), ("ref",), ("ref", "blank")])
def test_blanking_blank_in_the_wrong_case_fails(blanked):
    with pytest.raises(MeasureError, match="blank is not|never high"):
        measure.measure_blanking(blanking_records([0, 0, 0], blanked=blanked), BLANKING)


def test_por_asserted_fails():
    with pytest.raises(MeasureError, match="por is asserted"):
        measure.measure_blanking(blanking_records([0, 0, 0], por=1.2), BLANKING)


# Raw files

def test_cli_artifact(raw_dir):
    result = run_cli("artifact", *(raw_dir / f"artifact_{case}.raw" for case in measure.CASES["artifact"]))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["recovery_us"] == pytest.approx(100 * math.log(5), abs=3)
    assert abs(figures["tone_error_db"]) < 0.01
    assert figures["servo_shift_uv"] == pytest.approx(3, rel=1e-3)
    assert figures["recovery_off_us"] > 7000
    assert "lower bound" in result.stderr


def test_cli_blanking(raw_dir):
    result = run_cli("blanking", *(raw_dir / f"blanking_{case}.raw" for case in measure.CASES["blanking"]))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["injection_uv"] == pytest.approx(3.5, rel=0.01)
    assert figures["injection_signed_uv"] == pytest.approx(-3.5, rel=0.01)


def test_cli_artifact_long(raw_dir):
    result = run_cli("artifact_long", *(raw_dir / f"artifact_long_{case}.raw" for case in measure.CASES["artifact_long"]))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["recovery_us"] == pytest.approx(100 * math.log(5), abs=3)
    assert figures["injection_uv"] == pytest.approx(3.5, rel=0.01)
    assert figures["injection_signed_uv"] == pytest.approx(-3.5, rel=0.01)
    assert abs(figures["tone_error_db"]) < 0.01
    assert figures["servo_shift_uv"] == pytest.approx(3, rel=1e-3)
    assert "recovery_off_us" not in figures
    assert "blank held low" not in result.stderr


def test_cli_missing_or_garbled_file_fails(raw_dir, tmp_path):
    paths = [raw_dir / f"artifact_{case}.raw" for case in measure.CASES["artifact"]]
    result = run_cli("artifact", *paths[:2], tmp_path / "artifact_off.raw")
    assert result.returncode == 2
    assert "no such file" in result.stderr

    (tmp_path / "artifact_off.raw").write_bytes(np.random.default_rng(5).bytes(4000))
    result = run_cli("artifact", *paths[:2], tmp_path / "artifact_off.raw")
    assert result.returncode == 2
    assert "artifact_off.raw" in result.stderr

    result = run_cli("blanking", paths[0])
    assert result.returncode == 2
    assert "needs 2 raw file(s)" in result.stderr

    # given on the command line, the case with blank held low is never left out
    result = run_cli("artifact", *paths[:2])
    assert result.returncode == 2
    assert "needs 3 raw file(s)" in result.stderr


def test_cli_swapped_files_fail(raw_dir):
    # the full and off records given in each other's place
    order = ["ref", "off", "full"]
    result = run_cli("artifact", *(raw_dir / f"artifact_{case}.raw" for case in order))
    assert result.returncode == 2
    assert "blank is not" in result.stderr


def run_folder_without_off_case(raw_dir, folder, log):
    """A run folder with the reference and full cases alone and the deck's log."""
    for case in ("ref", "full"):
        (folder / f"artifact_{case}.raw").write_bytes((raw_dir / f"artifact_{case}.raw").read_bytes())
    (folder / "run.log").write_text(log)
    return run_cli("artifact", env={"SIGNOFF_DIR": str(folder)})


def test_cli_artifact_without_its_off_case_where_the_bench_left_it_out(raw_dir, tmp_path):
    # a run folder away from the nominal supply: the deck's log says that it ran no case with blank held low
    result = run_folder_without_off_case(raw_dir, tmp_path, "artifact: no case with blank held low at this supply\n")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert "recovery_off_us" not in figures
    assert figures["recovery_us"] == pytest.approx(100 * math.log(5), abs=3)
    assert "ran no case with blank held low" in result.stderr


def test_cli_artifact_off_case_missing_without_its_note_fails(raw_dir, tmp_path):
    result = run_folder_without_off_case(raw_dir, tmp_path, "the deck ran every case\n")
    assert result.returncode == 2
    assert "artifact_off.raw" in result.stderr and "no such file" in result.stderr


def test_cli_kick_and_pin_figures(raw_dir):
    for bench in ("artifact", "artifact_long"):
        result = run_cli(bench, *(raw_dir / f"{bench}_{case}.raw" for case in measure.CASES[bench]))
        assert result.returncode == 0, result.stderr
        figures = printed_figures(result.stdout)
        assert figures["kick_pulled_v"] == pytest.approx(0.5, abs=1e-3)
        assert figures["kick_highest_v"] == pytest.approx(-0.58, abs=1e-3)
        assert figures["pin_p_pos_pa"] == pytest.approx(2.0, abs=0.05)
        assert figures["pin_p_neg_pa"] == pytest.approx(-20.0, abs=0.05)
        assert figures["pin_n_pos_pa"] == pytest.approx(1.0, abs=0.05)
        assert figures["pin_n_neg_pa"] == pytest.approx(-7.0, abs=0.05)


def test_cli_blanking_kick(raw_dir):
    result = run_cli("blanking", *(raw_dir / f"blanking_{case}.raw" for case in measure.CASES["blanking"]))
    figures = printed_figures(result.stdout)
    assert figures["kick_pulled_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["kick_highest_v"] == pytest.approx(-0.58, abs=1e-3)


@pytest.mark.parametrize("bench", ["artifact_apart", "blank_powerup"])
def test_cli_pins_apart_cases(raw_dir, bench):
    result = run_cli(bench, *(raw_dir / f"{bench}_{case}.raw" for case in measure.CASES[bench]))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["injection_signed_uv"] == pytest.approx(-3.5, rel=0.01)
    assert figures["pins_apart_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["hold_p_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["hold_n_mv"] == pytest.approx(-0.1, abs=1e-3)
    if bench == "artifact_apart":
        assert figures["recovery_us"] == pytest.approx(100 * math.log(5), abs=3)


def test_cli_blank_powerup_without_its_reset_fails(raw_dir):
    # the blanking bench's records hold no por, so they are no power-up
    result = run_cli("blank_powerup", *(raw_dir / f"blanking_{case}.raw" for case in measure.CASES["blanking"]),
                     "--first", "1e-3")
    assert result.returncode == 2
    assert "por is never asserted" in result.stderr


def test_cli_kick_vectors_missing_fails(raw_dir):
    # the pins-apart bench's full case is blanked but holds no series gate, so it cannot stand for this one
    paths = [raw_dir / f"artifact_{case}.raw" for case in measure.CASES["artifact"]]
    result = run_cli("artifact", paths[0], raw_dir / "artifact_apart_full.raw", paths[2])
    assert result.returncode == 2
    assert "xblank.sw" in result.stderr
