import numpy as np
import pytest

from kokako import measure
from kokako.measure import MeasureError

CASES = "tests/cases"
F0 = 20.16e9


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def two_tone(t, a1=0.30, a3=0.105, phase3=0.7):
    w = 2 * np.pi * F0
    return a1 * np.sin(w * t) + a3 * np.sin(3 * w * t + phase3)


# READING

def test_read_wrdata_known_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(bp) v(bn)\n0 1 -1\n1e-12 2 -2\n2e-12 3 -3\n")
    waves = measure.read_wrdata(path)
    assert list(waves) == ["time", "v(bp)", "v(bn)"]
    assert waves["v(bn)"][2] == -3.0


def test_read_wrdata_keeps_the_last_row_of_a_printed_time(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(bp)\n0 1\n2e-08 2\n2e-08 3\n2e-08 4\n3e-08 5\n")
    waves = measure.read_wrdata(path)
    assert list(waves["time"]) == [0, 2e-08, 3e-08]
    assert list(waves["v(bp)"]) == [1, 4, 5]


def test_read_wrdata_rejects_a_single_distinct_time(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(bp)\n1e-9 1\n1e-9 2\n1e-9 3\n")
    with pytest.raises(MeasureError, match="distinct"):
        measure.read_wrdata(path)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_no_header.txt",
                                  "wrdata_ragged.txt", "wrdata_time_backwards.txt",
                                  "no_such_file.txt"])
def test_read_wrdata_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(f"{CASES}/{name}")


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(3)}, "v(bp)")


# FREQUENCY AND HARMONICS

def test_base_frequency_of_known_sine():
    t = uneven_time(2e-9, 0.5e-12)
    f = measure.base_frequency(t, 0.15 * np.sin(2 * np.pi * F0 * t) + 0.9, t_from=0.2e-9)
    assert f == pytest.approx(F0, rel=1e-4)


def test_base_frequency_needs_crossings():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(MeasureError):
        measure.base_frequency(t, np.ones_like(t))


def test_harmonics_of_known_two_tone():
    t = uneven_time(2e-9, 0.4e-12)
    amps = measure.harmonic_amplitudes(t, two_tone(t), F0, orders=(1, 2, 3), t_from=0.5e-9)
    assert amps[1] == pytest.approx(0.30, rel=0.01)
    assert amps[3] == pytest.approx(0.105, rel=0.01)
    assert amps[2] < 1e-3
    assert amps[3] / amps[1] == pytest.approx(0.35, rel=0.01)


def test_harmonics_reject_short_window():
    t = np.linspace(0, 60e-12, 200)
    with pytest.raises(MeasureError):
        measure.harmonic_amplitudes(t, two_tone(t), F0)


# ENVELOPE AND START-UP

def test_t90_of_known_exponential_start():
    tau, t_en = 0.5e-9, 0.1e-9
    t = uneven_time(8e-9, 0.5e-12)
    grow = np.where(t > t_en, 1 - np.exp(-(t - t_en) / tau), 0.0)
    v = 0.2 * grow * np.sin(2 * np.pi * F0 * t)
    ends, amplitude = measure.envelope(t, v, 1 / F0)
    expected = tau * np.log(10)
    assert measure.t90(ends, amplitude, t_en) == pytest.approx(expected, abs=1.5 / F0)


def test_t90_fails_without_oscillation():
    t = np.linspace(0, 2e-9, 4000)
    ends, amplitude = measure.envelope(t, np.zeros_like(t), 1 / F0)
    with pytest.raises(MeasureError):
        measure.t90(ends, amplitude, 0.1e-9)


# EXTREMES

def test_peak_and_least_known_values():
    t = np.linspace(0, 1e-9, 1001)
    v = 1.2 + 0.4 * np.sin(2 * np.pi * 5e9 * t)
    assert measure.peak(t, v) == pytest.approx(1.6, abs=1e-4)
    assert measure.least(t, v) == pytest.approx(0.8, abs=1e-4)
    assert measure.least(t, -v) == pytest.approx(-1.6, abs=1e-4)


@pytest.mark.parametrize("order", [("q1", "q2"), ("q2", "q1")])
def test_worst_in_both_orders(order):
    values = {"q1": 1.41, "q2": 1.52}
    figures = {name: values[name] for name in order}
    assert measure.worst(figures, max) == ("q2", 1.52)
    assert measure.worst(figures, min) == ("q1", 1.41)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst({}, max)


def test_first_crossing_and_value_at():
    t = np.linspace(0, 1e-9, 101)
    v = t / 1e-9
    assert measure.first_crossing(t, v, 0.9) == pytest.approx(0.9e-9, rel=1e-6)
    assert measure.value_at(t, v, 0.25e-9) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        measure.value_at(t, v, 2e-9)
    with pytest.raises(MeasureError):
        measure.first_crossing(t, v, 2.0)
