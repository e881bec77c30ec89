import os
import subprocess
import sys

import numpy as np
import pytest

from kokako import measure
from kokako.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import threshold  # noqa: E402

F = threshold.F_LO
VDD = 1.2
CASES = os.path.join(ROOT, "tests", "cases")


def ramp_record(level=0.505, slope=0.37, ripple=1e-3, flip_edge=None, stop=threshold.RAMP_STOP):
    """The bench's ramp on a pure sine, a detector difference of the given slope through zero at
    level with ripple at twice the frequency, and a comparator that flips after flip_edge."""
    t = np.arange(0, stop, 0.4e-12)
    amplitude = threshold.model.TARGET * np.interp(t, threshold.RAMP_AT, threshold.RAMP)
    lo = amplitude * np.cos(2 * np.pi * F * t)
    diff = slope * (amplitude - level) + ripple * np.cos(4 * np.pi * F * t)
    period = 2e-9
    clock = np.where(((t - 1e-9) % period < period / 2) & (t >= 1e-9), VDD, 0.0)
    decision = np.zeros_like(t)
    if flip_edge is not None:
        decision[t >= flip_edge + 0.5e-9] = VDD
    return {"time": t, "lo": lo, "diff": diff, "clk": clock, "dec": decision}


def crossing_time(level):
    return np.interp(level / threshold.model.TARGET, threshold.RAMP, threshold.RAMP_AT)


def first_edge_after(when):
    return 1e-9 + 2e-9 * np.ceil((when - 1e-9) / 2e-9)


# PERIOD AVERAGE

def test_period_average_removes_the_ripple_and_keeps_the_ramp():
    t = np.arange(0, 1e-9, 0.4e-12)
    v = 2e6 * t + 0.01 * np.sin(2 * np.pi * F * t) + 0.003 * np.cos(4 * np.pi * F * t)
    middles, means = threshold.period_average(t, v, F)
    assert np.max(np.abs(means - 2e6 * middles)) < 2e-5
    assert middles[0] == pytest.approx(0.5 / F, rel=1e-3)


def test_period_average_refuses_a_short_or_ragged_record():
    t = np.arange(0, 20e-12, 0.4e-12)
    with pytest.raises(MeasureError):
        threshold.period_average(t, np.zeros_like(t), F)
    t = np.arange(0, 1e-9, 0.4e-12)
    with pytest.raises(MeasureError):
        threshold.period_average(t, np.zeros(len(t) - 1), F)


# THRESHOLD

def test_threshold_of_a_known_ramp():
    record = ramp_record(0.505, 0.37)
    level, slope, t_cross = threshold.threshold(record["time"], record["lo"], record["diff"], F,
                                                *threshold.RAMP_AT)
    assert level == pytest.approx(0.505, abs=0.3e-3)
    assert slope == pytest.approx(0.37, rel=0.01)
    assert t_cross == pytest.approx(crossing_time(0.505), abs=20e-12)


def test_the_ripple_does_not_move_the_threshold():
    """A first crossing on the raw difference would come where the ripple's peaks touch zero,
    2.7 mV of amplitude early with 1 mV of ripple on a slope of 0.37."""
    record = ramp_record(0.505, 0.37, ripple=1e-3)
    level, _, _ = threshold.threshold(record["time"], record["lo"], record["diff"], F, *threshold.RAMP_AT)
    assert level == pytest.approx(0.505, abs=0.3e-3)


def test_amplitude_of_a_sine_with_harmonics():
    t = np.arange(0, 1e-9, 0.4e-12)
    lo = 0.02 + 0.25 * np.cos(2 * np.pi * F * t + 0.3) + 0.03 * np.cos(6 * np.pi * F * t)
    assert threshold.amplitude_at(t, lo, F, 0.5e-9) == pytest.approx(0.25, rel=1e-4)
    with pytest.raises(MeasureError):
        threshold.amplitude_at(t, lo, F, 0.99e-9)


def test_threshold_refuses_a_falling_absent_or_late_crossing():
    record = ramp_record(0.505, 0.37)
    with pytest.raises(MeasureError):
        threshold.threshold(record["time"], record["lo"], -record["diff"], F, *threshold.RAMP_AT)
    with pytest.raises(MeasureError):
        threshold.threshold(record["time"], record["lo"], record["diff"] + 1.0, F, *threshold.RAMP_AT)
    record = ramp_record(0.558, 0.37)
    with pytest.raises(MeasureError, match="end of the ramp"):
        threshold.threshold(record["time"], record["lo"], record["diff"], F, *threshold.RAMP_AT)


# FIGURES WITH THE COMPARATOR

def test_figures_of_a_known_ramp_and_flip():
    edge = first_edge_after(crossing_time(0.49))
    record = ramp_record(0.49, 0.37, flip_edge=edge)
    figures = threshold.figures(record, VDD)
    assert figures["threshold_mv"] == pytest.approx(490.0, abs=0.3)
    assert figures["slope_mv_per_mv"] == pytest.approx(0.37, rel=0.01)
    assert figures["comparator_delay_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["flip_below_mv"] < 490.0 < figures["flip_above_mv"]
    assert figures["flip_above_mv"] - figures["flip_below_mv"] == pytest.approx(22.0, abs=0.5)


def test_figures_refuse_a_comparator_that_does_not_follow():
    crossing = crossing_time(0.49)
    for edge in (first_edge_after(crossing) + 4e-9, first_edge_after(crossing) - 4e-9, None):
        record = ramp_record(0.49, 0.37, flip_edge=edge)
        with pytest.raises(MeasureError):
            threshold.figures(record, VDD)


def test_figures_refuse_a_record_without_the_difference():
    waves = measure.read_wrdata(os.path.join(CASES, "threshold_no_diff.txt"))
    with pytest.raises(MeasureError, match="no vector diff"):
        threshold.figures(waves, VDD)


# LOAD

def load_record(capacitance=16.5e-15, conductance=0.45e-3):
    return {"frequency": np.array([59e9, 60e9, 61e9]), "load_f": np.array([16.4e-15, capacitance, 16.6e-15]),
            "load_s": np.array([0.44e-3, conductance, 0.46e-3])}


def test_load_at_the_quad_frequency():
    figures = threshold.load_figures(load_record(16.5e-15, 0.45e-3))
    assert figures["load_ff"] == pytest.approx(16.5, abs=1e-6)
    assert figures["load_ms"] == pytest.approx(0.45, abs=1e-9)


def test_load_refuses_an_inductive_load_or_a_missing_point():
    with pytest.raises(MeasureError):
        threshold.load_figures(load_record(-16.5e-15))
    record = load_record()
    record["frequency"] = np.array([58e9, 59e9, 61e9])
    with pytest.raises(MeasureError, match="0 points"):
        threshold.load_figures(record)


def test_load_refuses_a_record_without_the_conductance():
    waves = measure.read_wrdata(os.path.join(CASES, "threshold_load_no_conductance.txt"))
    with pytest.raises(MeasureError, match="no vector load_s"):
        threshold.load_figures(waves)


def test_sine_shape_is_the_target_differential_peak():
    shape = threshold.sine_shape()
    assert abs(shape["lp"][1] - shape["ln"][1]) == pytest.approx(threshold.model.TARGET)
    assert shape["lp"][1] == pytest.approx(-shape["ln"][1])
    assert shape["lp"][0] == shape["ln"][0] == threshold.COMMON


def test_bench_fails_outside_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "threshold.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set" in result.stderr
