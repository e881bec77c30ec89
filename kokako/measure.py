"""Waveform measurements for the kokako-tripler benches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or too short for the figure asked of it."""


# READING

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names (set wr_singlescale)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: the scale column does not increase")
    # After a breakpoint ngspice restarts with steps below the digits that wrdata prints, so a few
    # rows print the same time. The last of them is kept.
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise MeasureError(f"no vector {name} (have {', '.join(sorted(waves))})") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _window(t, v, t_from, t_to=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value differ in shape")
    end = t[-1] if t_to is None else t_to
    keep = (t >= t_from) & (t <= end)
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"fewer than four points between {t_from:g} s and {end:g} s")
    return t[keep], v[keep]


# FREQUENCY AND HARMONICS

def rising_crossings(t, v, t_from=0.0, t_to=None):
    """Times at which v - mean(v) crosses zero upwards, linearly interpolated."""
    t, v = _window(t, v, t_from, t_to)
    v = v - v.mean()
    below = v[:-1] < 0
    above = v[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def base_frequency(t, v, t_from=0.0, t_to=None):
    """Frequency of a clean sinusoid (the oscillator's bases) from its rising crossings."""
    times = rising_crossings(t, v, t_from, t_to)
    if len(times) < 3:
        raise MeasureError(f"{len(times)} rising crossings after {t_from:g} s, need 3")
    return (len(times) - 1) / (times[-1] - times[0])


def harmonic_amplitudes(t, v, f0, orders=(1, 3), t_from=0.0, t_to=None, points_per_period=256):
    """Peak amplitude of each harmonic of f0, over the last whole periods of the window."""
    if not f0 > 0:
        raise MeasureError(f"fundamental {f0!r} is not positive")
    t, v = _window(t, v, t_from, t_to)
    periods = math.floor((t[-1] - t[0]) * f0 + 1e-9)
    if periods < 2:
        raise MeasureError(f"window holds {periods} periods of {f0:g} Hz, need 2")
    start = t[-1] - periods / f0
    count = periods * points_per_period
    grid = start + np.arange(count) / (count / (periods / f0))
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * f0 * (grid - start)
    result = {}
    for order in orders:
        projection = np.mean(samples * np.exp(-1j * order * phase))
        result[order] = 2 * abs(projection)
    return result


# ENVELOPE AND START-UP

def envelope(t, v, period, t_from=0.0):
    """Half the peak-to-peak of v in consecutive windows of one period: (window end times, amplitude)."""
    if not period > 0:
        raise MeasureError(f"period {period!r} is not positive")
    t, v = _window(t, v, t_from)
    edges = np.arange(t[0], t[-1], period)
    if len(edges) < 2:
        raise MeasureError("waveform is shorter than two periods")
    ends, amplitude = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        keep = (t >= left) & (t < right)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"fewer than two points between {left:g} s and {right:g} s")
        ends.append(right)
        amplitude.append(0.5 * (v[keep].max() - v[keep].min()))
    return np.array(ends), np.array(amplitude)


def t90(times, amplitude, t_en, settle_windows=10):
    """Time from t_en until the amplitude first reaches 90% of its mean over the last windows."""
    times = np.asarray(times, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if len(amplitude) <= settle_windows:
        raise MeasureError("too few envelope windows to judge the final amplitude")
    final = amplitude[-settle_windows:].mean()
    if not final > 0:
        raise MeasureError("final amplitude is zero: no oscillation")
    reached = np.nonzero((amplitude >= 0.9 * final) & (times >= t_en))[0]
    return times[reached[0]] - t_en


# EXTREMES

def peak(t, v, t_from=0.0, t_to=None):
    return float(_window(t, v, t_from, t_to)[1].max())


def least(t, v, t_from=0.0, t_to=None):
    return float(_window(t, v, t_from, t_to)[1].min())


def worst(figures, pick):
    """The worst of named figures, with its name: pick is max or min."""
    if not figures:
        raise MeasureError("no figures to choose the worst of")
    if pick not in (max, min):
        raise MeasureError("pick must be max or min")
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]


def value_at(t, v, when):
    """v linearly interpolated at time when, inside the record."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:g} s lies outside the record")
    return float(np.interp(when, t, np.asarray(v, dtype=float)))


def first_crossing(t, v, level, t_from=0.0):
    """First time after t_from at which v rises through level."""
    t, v = _window(t, v, t_from)
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if len(index) == 0:
        raise MeasureError(f"never rises through {level:g} after {t_from:g} s")
    i = index[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
