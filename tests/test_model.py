import math
import os
import subprocess
import sys

import numpy as np
import pytest

from kokako import post
from kokako.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402

F0 = 19.44e9
CASES = os.path.join(ROOT, "tests", "cases")


def known_parameters(threshold=0.45, offset=0.0):
    """A model whose code c gives (c + 1) x 100 mV at the quad and whose tuning is linear."""
    values = {
        "vtune_low_v": 0.0, "vtune_mid_v": 0.3, "vtune_high_v": 1.2, "kick_v": 1e-3, "osc_h1_v": 0.6,
        "startup_t90_s": 1.5e-9, "f_lo_lower_hz": 54e9, "f_lo_upper_hz": 66e9, "osc_h3_lower_v": 0.1,
        "osc_h3_upper_v": 0.1, "gain_rise_s": 0.2e-9, "gain_fall_s": 0.1e-9,
        "threshold_v": threshold, "comp_offset_v": offset, "comp_delay_s": 0.6e-9, "tap_v": 0.4,
    }
    for b in range(model.BANKS):
        values[f"f0_bank{b}_low_hz"] = 18e9 - 0.1e9 * b
        values[f"f0_bank{b}_mid_hz"] = 21e9 - 0.1e9 * b
        values[f"f0_bank{b}_high_hz"] = 22e9 - 0.1e9 * b
    for c in range(model.CODES):
        values[f"gain_lower_code{c}_v_per_v"] = c + 1.0
        values[f"gain_upper_code{c}_v_per_v"] = c + 1.0
    return values


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "lo_model.params"
    values = known_parameters()
    model.write_params(path, values)
    assert model.read_params(path) == pytest.approx(values)


def test_parameter_names_match_the_model():
    with open(os.path.join(ROOT, "model", "lo_model.sv")) as handle:
        text = handle.read()
    for name in model.SCALARS:
        assert f'"{name}"' in text
    assert '"f0_bank%0d_low_hz"' in text and '"gain_lower_code%0d_v_per_v"' in text
    assert '"gain_upper_code%0d_v_per_v"' in text


def test_writer_refuses_a_missing_or_unknown_name(tmp_path):
    values = known_parameters()
    del values["tap_v"]
    with pytest.raises(MeasureError, match="tap_v"):
        model.write_params(tmp_path / "a.params", values)
    values = known_parameters()
    values["tapp_v"] = 0.3
    with pytest.raises(MeasureError, match="tapp_v"):
        model.write_params(tmp_path / "b.params", values)
    values = known_parameters()
    values["tap_v"] = math.nan
    with pytest.raises(MeasureError, match="tap_v"):
        model.write_params(tmp_path / "c.params", values)


@pytest.mark.parametrize("case, message", [
    ("model_params_garbled.params", "not a name and one number"),
    ("model_params_unknown.params", "unknown parameter"),
    ("model_params_twice.params", "given twice"),
    ("model_params_missing.params", "lacks"),
    ("model_params_text.params", "not a number"),
])
def test_reader_refuses_a_bad_file(case, message):
    with pytest.raises(MeasureError, match=message):
        model.read_params(os.path.join(CASES, case))


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "none.params")


# MODEL IN ICARUS

def test_model_calibrates_to_the_largest_code_under_the_threshold(tmp_path):
    path = tmp_path / "lo_model.params"
    model.write_params(path, known_parameters(threshold=0.45))
    code, amplitude, f_lo = model.run_model(path, 5, 0.6, tmp_path / "run")
    assert code == 3
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    # a third of the way from the middle point to the top
    assert f_lo == pytest.approx(3 * (20.5e9 + 1e9 / 3), rel=1e-6)


def test_model_amplitude_follows_f_lo_between_the_band_edges(tmp_path, monkeypatch):
    values = known_parameters(threshold=10.0)
    for c in range(model.CODES):
        values[f"gain_upper_code{c}_v_per_v"] = 2 * (c + 1.0)
    path = tmp_path / "lo_model.params"
    model.write_params(path, values)
    monkeypatch.chdir(tmp_path)
    # 62.5 GHz lies 0.708 of the way from the lower edge (54 GHz) to the upper one (66 GHz)
    code, amplitude, f_lo = model.run_model(path, 5, 0.6, "middle")
    assert code == 7
    assert amplitude == pytest.approx(0.8 * (1 + 8.5 / 12), rel=1e-3)
    code, amplitude, f_lo = model.run_model(path, 0, 0.0, "lower")
    assert f_lo == pytest.approx(54e9, rel=1e-6)
    assert amplitude == pytest.approx(0.8, rel=1e-3)
    # below the lower edge the lower edge's values hold
    code, amplitude, f_lo = model.run_model(path, 15, 0.0, "below")
    assert f_lo == pytest.approx(49.5e9, rel=1e-6)
    assert amplitude == pytest.approx(0.8, rel=1e-3)


def test_model_comparator_offset_moves_the_code(tmp_path):
    path = tmp_path / "lo_model.params"
    model.write_params(path, known_parameters(threshold=0.45, offset=0.1))
    code, amplitude, f_lo = model.run_model(path, 0, 0.15, tmp_path / "run")
    assert f_lo == pytest.approx(3 * 19.5e9, rel=1e-6)
    assert code == 4
    assert amplitude == pytest.approx(0.5, rel=1e-3)


def run_vvp_with(tmp_path, params):
    vvp = tmp_path / "cal.vvp"
    sources = [os.path.join(ROOT, name) for name in model.CAL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, check=True)
    arguments = ["+bank=0", "+vtune=0", "+en_ns=0.525", "+clock_ns=1.025", "+period_ns=2",
                 "+reset_low_ns=0.045", "+reset_high_ns=0.325", "+settle_ns=1", "+window_ns=1",
                 "+clocks=64", f"+params={params}"]
    return subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True)


@pytest.mark.parametrize("case, message", [
    ("model_params_garbled.params", "not a name and one number"),
    ("model_params_unknown.params", "unknown parameter"),
    ("model_params_twice.params", "given twice"),
    ("model_params_missing.params", "lacks"),
    ("no_such.params", "can't read"),
])
def test_model_stops_on_a_bad_file(tmp_path, case, message):
    result = run_vvp_with(tmp_path, os.path.join(CASES, case))
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr
    assert "model_code" not in result.stdout


def test_read_cal_output():
    text = "model_done_ns = 25.0250\nmodel_code = 5\nmodel_amp_v = 0.470000\nmodel_f_lo_hz = 5.3e+10\n"
    assert model.read_cal_output(text) == (5, 0.47, 5.3e10, 25.025)
    with pytest.raises(MeasureError, match="model_amp_v"):
        model.read_cal_output(text.replace("model_amp_v = 0.470000\n", ""))
    with pytest.raises(MeasureError, match="model_amp_v"):
        model.read_cal_output(text.replace("0.470000", "x"))
    with pytest.raises(MeasureError, match="code 9"):
        model.read_cal_output(text.replace("model_code = 5", "model_code = 9"))


# COMPARISON

def test_cal_error_is_a_magnitude_in_db():
    assert model.cal_error_db(0.5, 0.25) == pytest.approx(6.0206, abs=1e-3)
    assert model.cal_error_db(0.25, 0.5) == pytest.approx(6.0206, abs=1e-3)
    assert model.cal_error_db(0.45, 0.45) == 0
    with pytest.raises(MeasureError):
        model.cal_error_db(0.0, 0.45)


# COLLECTOR DRIVE

def collector_wave(t):
    return 1.1 + 0.3 * np.cos(2 * np.pi * F0 * t + 0.4) + 0.1 * np.cos(2 * np.pi * 3 * F0 * t - 1.2)


def test_harmonic_phasors_of_a_known_wave():
    t = np.arange(0, 1.0e-9, 0.25e-12)
    phasors = model.harmonic_phasors(t, collector_wave(t), F0, range(4), 0.3e-9)
    assert phasors[0].real == pytest.approx(1.1, abs=1e-3)
    assert abs(phasors[1]) == pytest.approx(0.3, rel=1e-3)
    assert abs(phasors[2]) < 1e-3
    assert abs(phasors[3]) == pytest.approx(0.1, rel=1e-3)
    # phases are referred to the window's start
    assert np.angle(phasors[1]) == pytest.approx((2 * np.pi * F0 * 0.3e-9 + 0.4 + np.pi) % (2 * np.pi) - np.pi,
                                                 abs=1e-3)


def test_source_expression_rebuilds_the_wave():
    t = np.arange(0, 1.0e-9, 0.25e-12)
    t_from = 0.3e-9
    phasors = model.harmonic_phasors(t, collector_wave(t), F0, range(6), t_from)
    expression = model.source_expression(phasors, F0)
    time = np.arange(0, 0.2e-9, 1e-12)
    rebuilt = eval(expression, {"cos": np.cos, "time": time})
    assert rebuilt == pytest.approx(collector_wave(time + t_from), abs=2e-3)


def test_source_expression_scales_the_swing_only():
    phasors = {0: 0.6 + 0j, 1: 0.25 + 0j}
    expression = model.source_expression(phasors, F0, scale="1.2")
    time = np.array([0.0, 0.25 / F0])
    assert eval(expression, {"cos": np.cos, "time": time}) == pytest.approx([0.9, 0.6], abs=1e-6)


def test_harmonic_phasors_refuse_a_short_window():
    t = np.arange(0, 1.0e-9, 0.25e-12)
    with pytest.raises(MeasureError):
        model.harmonic_phasors(t, collector_wave(t), F0, range(4), 0.95e-9)
    with pytest.raises(MeasureError):
        model.source_expression({1: 0.3}, F0)


# CHAIN AMPLITUDE AND SETTLING

def test_settled_amplitude_of_a_steady_tone():
    t = np.arange(0, 1.2e-9, 0.25e-12)
    v = 0.46 * np.sin(2 * np.pi * 3 * F0 * t)
    assert model.settled_amplitude(t, v, 3 * F0, 0.7e-9) == pytest.approx(0.46, rel=1e-3)


def test_settled_amplitude_refuses_a_growing_tone():
    t = np.arange(0, 1.2e-9, 0.25e-12)
    v = (0.3 + 0.2 * t / 1.2e-9) * np.sin(2 * np.pi * 3 * F0 * t)
    with pytest.raises(MeasureError, match="not settled"):
        model.settled_amplitude(t, v, 3 * F0, 0.7e-9)


def test_settling_time_of_a_known_step():
    t = np.arange(0, 4e-9, 0.25e-12)
    tau = 0.3e-9
    envelope = np.where(t < 0.6e-9, 0.3, 0.46 - 0.16 * np.exp(-(t - 0.6e-9) / tau))
    v = envelope * np.sin(2 * np.pi * 3 * F0 * t)
    assert model.settling_time(t, v, 3 * F0, 0.6e-9, 0.3, 0.46) == pytest.approx(tau, abs=20e-12)
    falling = np.where(t < 0.6e-9, 0.46, 0.3 + 0.16 * np.exp(-(t - 0.6e-9) / tau))
    v = falling * np.sin(2 * np.pi * 3 * F0 * t)
    assert model.settling_time(t, v, 3 * F0, 0.6e-9, 0.46, 0.3) == pytest.approx(tau, abs=20e-12)


def test_settling_time_refuses_no_step_or_no_settling():
    t = np.arange(0, 4e-9, 0.25e-12)
    v = 0.3 * np.sin(2 * np.pi * 3 * F0 * t)
    with pytest.raises(MeasureError):
        model.settling_time(t, v, 3 * F0, 0.6e-9, 0.3, 0.3)
    with pytest.raises(MeasureError, match="63%"):
        model.settling_time(t, v, 3 * F0, 0.6e-9, 0.3, 0.46)


# GAIN STEPS

def test_gain_steps_of_known_amplitudes():
    amplitudes = [0.1 * 10 ** (0.1 * c / 20) for c in range(8)]
    amplitudes[4] *= 10 ** (1.0 / 20)
    steps = model.gain_steps(amplitudes)
    assert steps["largest"] == ("3to4", pytest.approx(1.1, abs=1e-6))
    assert steps["least"] == ("4to5", pytest.approx(-0.9, abs=1e-6))
    assert steps["span"] == pytest.approx(0.7, abs=1e-6)


def test_gain_steps_pick_the_worst_in_either_order():
    rising = [0.1, 0.2, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26]
    steps = model.gain_steps(rising)
    assert steps["largest"][0] == "0to1"
    assert steps["largest"][1] == pytest.approx(6.0206, abs=1e-3)
    falling = [0.1, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.32]
    steps = model.gain_steps(falling)
    assert steps["largest"][0] == "6to7"
    assert steps["least"][0] == "5to6"


def test_gain_steps_refuse_a_short_or_empty_table():
    with pytest.raises(MeasureError):
        model.gain_steps([0.1] * 7)
    with pytest.raises(MeasureError):
        model.gain_steps([0.1, 0.2, 0.0, 0.3, 0.4, 0.5, 0.6, 0.7])


# DETECTOR AND COMPARATOR

def detector_record(threshold=0.51, slope=0.2):
    t = np.arange(0, 13e-9, 0.4e-12)
    amplitude = np.array([0.5 * model.ramp_scale(x) for x in t])
    lo = amplitude * np.sin(2 * np.pi * 3 * F0 * t)
    diff = slope * (amplitude - threshold)
    return t, lo, diff


def test_detector_threshold_of_a_known_ramp():
    t, lo, diff = detector_record(0.51, 0.2)
    threshold, slope = model.detector_threshold(t, lo, diff, 3 * F0, model.RAMP_AT[0])
    assert threshold == pytest.approx(0.51, abs=1e-3)
    assert slope == pytest.approx(0.2, rel=0.02)


def test_detector_threshold_refuses_a_falling_or_absent_crossing():
    t, lo, diff = detector_record(0.51, 0.2)
    with pytest.raises(MeasureError):
        model.detector_threshold(t, lo, -diff, 3 * F0, model.RAMP_AT[0])
    with pytest.raises(MeasureError):
        model.detector_threshold(t, lo, diff + 1.0, 3 * F0, model.RAMP_AT[0])


def clocked_record(flips, delay=0.6e-9, vdd=1.2):
    """Clock from 1 ns with a 2 ns period, and a decision that changes after each listed edge."""
    t = np.arange(0, 30e-9, 5e-12)
    edges = 1e-9 + 2e-9 * np.arange(14)
    clock = np.where(((t - 1e-9) % 2e-9 < 1e-9) & (t >= 1e-9), vdd, 0.0)
    decision = np.zeros_like(t)
    state = 0.0
    for index, edge in enumerate(edges):
        if index in flips:
            state = vdd - state
        decision[t >= edge + delay] = state
    return t, clock, decision


def test_decisions_find_the_flip_and_its_delay():
    t, clock, decision = clocked_record({5}, delay=0.6e-9)
    rows = model.decisions(t, clock, decision, 1.2)
    before, after, delay = model.flip(rows)
    assert after - before == pytest.approx(2e-9, abs=10e-12)
    assert after == pytest.approx(1e-9 + 5 * 2e-9, abs=10e-12)
    assert delay == pytest.approx(0.6e-9, abs=10e-12)


def test_flip_refuses_no_flip_two_flips_or_a_falling_one():
    vdd = 1.2
    for flips in (set(), {3, 7}):
        t, clock, decision = clocked_record(flips)
        with pytest.raises(MeasureError, match="exactly once"):
            model.flip(model.decisions(t, clock, decision, vdd))
    t, clock, decision = clocked_record({0, 6})
    with pytest.raises(MeasureError, match="exactly once"):
        model.flip(model.decisions(t, clock, decision, vdd))


def test_decisions_refuse_a_record_without_clock():
    t = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(MeasureError):
        model.decisions(t, np.zeros_like(t), np.zeros_like(t), 1.2)


# PARAMETERS FROM THE BLOCK RUNS

def test_model_parameters_from_block_figures(tmp_path):
    core = {"h3": 0.2, "tap": 0.4}
    detector = {"threshold": 0.51, "offset": 1e-3, "delay": 0.6e-9}
    table = [[18e9 - 0.1e9 * b, 21e9 - 0.1e9 * b, 22e9 - 0.1e9 * b] for b in range(16)]
    amplitudes = [0.27, 0.33, 0.38, 0.42, 0.46, 0.49, 0.52, 0.54]
    settle = {"rise": 1.3e-9, "fall": 0.2e-9}
    core.update(f0=19.44e9)
    upper = {"h3": 0.25, "tap": 0.4, "f0": 20.88e9}
    upper_amplitudes = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60]
    values = model.model_parameters(1.2, table, (1.7e-9, 0.6), core, amplitudes, settle, detector,
                                    upper, upper_amplitudes)
    assert values["gain_lower_code7_v_per_v"] == pytest.approx(2.7)
    assert values["gain_upper_code7_v_per_v"] == pytest.approx(2.4)
    assert values["osc_h3_upper_v"] == pytest.approx(0.25)
    assert values["f_lo_lower_hz"] == pytest.approx(58.32e9)
    assert values["f_lo_upper_hz"] == pytest.approx(62.64e9)
    assert values["f0_bank15_high_hz"] == pytest.approx(20.5e9)
    assert values["vtune_high_v"] == 1.2
    assert values["vtune_mid_v"] == pytest.approx(0.3)
    assert values["f0_bank2_mid_hz"] == pytest.approx(20.8e9)
    model.write_params(tmp_path / "p.params", values)
    assert model.read_params(tmp_path / "p.params") == pytest.approx(values)
    with pytest.raises(MeasureError, match="start-up"):
        model.model_parameters(1.2, table, (1.7e-9, 0.5e-3), core, amplitudes, settle, detector,
                               upper, upper_amplitudes)
    with pytest.raises(MeasureError, match="tuning table"):
        model.model_parameters(1.2, table[:15], (1.7e-9, 0.6), core, amplitudes, settle, detector,
                               upper, upper_amplitudes)
    with pytest.raises(MeasureError, match="band edge"):
        model.model_parameters(1.2, table, (1.7e-9, 0.6), upper, amplitudes, settle, detector,
                               core, upper_amplitudes)


def test_model_timing_follows_the_logic():
    timing = post.system_timing(post.logic_constants(os.path.join(ROOT, post.CAL_SAR)))
    assert timing["t_done"] == pytest.approx(25.025e-9)
