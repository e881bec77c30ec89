#!/usr/bin/env python3
import math
import os
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import tune  # noqa: E402
from kokako import bench, measure, post  # noqa: E402
from kokako.measure import MeasureError  # noqa: E402

F_LO = 60e9
COMMON = 0.5                   # V, the quad gates' common mode (vlo_cm)
POINTS_PER_PERIOD = 64
# The hold capacitor's charging current raises the followers' Vbe on a rising ramp, and the
# threshold reads about 1 mV high for every 5 mV/ns of ramp at the quad. The ramp is slow and
# no wider than the crossings and the mismatch need.
RAMP = (0.9, 1.12)             # quad amplitude over model.TARGET
RAMP_AT = (2e-9, 12e-9)
RAMP_STOP = 18e-9              # three decisions after the top of the ramp
FIT_SPAN = 0.5e-9
FIT_POINTS = 11


# MEASUREMENT

def sine_shape(amplitude=model.TARGET, common=COMMON):
    """A pure 60 GHz quad waveform of the given differential peak, as model.detector_deck takes it."""
    return {"lp": {0: common, 1: complex(amplitude / 2)}, "ln": {0: common, 1: complex(-amplitude / 2)}}


def period_average(t, v, f):
    """v averaged over one period of f, on a grid of POINTS_PER_PERIOD points a period.
    Returns the grid times, each the middle of its period, and the averages."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError(f"{len(t)} times against {len(v)} values")
    if not f > 0 or (t[-1] - t[0]) * f < 2:
        raise MeasureError(f"the record holds under two periods of {f!r} Hz")
    step = 1 / (f * POINTS_PER_PERIOD)
    grid = np.arange(t[0], t[-1], step)
    samples = np.interp(grid, t, v)
    box = np.ones(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    return grid[:len(grid) - POINTS_PER_PERIOD + 1] + 0.5 / f, np.convolve(samples, box, mode="valid")


def amplitude_at(t, lo, f, when, periods=4, harmonics=3):
    """Peak amplitude of lo at f over the periods centred on when, from a least-squares fit of
    the first harmonics to the samples themselves. Resampling a 60 GHz sine from 0.4 ps steps
    would lose 0.2% of its amplitude."""
    t = np.asarray(t, dtype=float)
    lo = np.asarray(lo, dtype=float)
    inside = np.abs(t - when) <= periods / (2 * f)
    if t[0] > when - periods / (2 * f) or t[-1] < when + periods / (2 * f) or inside.sum() < 8 * harmonics:
        raise MeasureError(f"no {periods} periods of record around {when * 1e9:.3f} ns")
    phase = 2 * np.pi * f * (t[inside] - when)
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), lo[inside], rcond=None)[0]
    return float(math.hypot(fit[1], fit[2]))


def threshold(t, lo, diff, f, t_from, t_to, fit=FIT_SPAN, points=FIT_POINTS):
    """Quad amplitude (V) at which the period mean of detp - detn rises through zero, with the
    slope of detp - detn against the amplitude there (V/V). Both come from a straight line
    through the points within fit of the crossing, so the comparator's clock kicks average out."""
    smooth_t, smooth_diff = period_average(t, diff, f)
    t_cross = measure.first_crossing(smooth_t, smooth_diff, 0.0, t_from=t_from)
    if t_cross - fit < t_from or t_cross + fit > t_to:
        raise MeasureError(f"the crossing at {t_cross * 1e9:.3f} ns lies within {fit * 1e9:g} ns"
                           f" of an end of the ramp")
    times = np.linspace(t_cross - fit, t_cross + fit, points)
    amplitudes = np.array([amplitude_at(t, lo, f, when) for when in times])
    values = np.interp(times, smooth_t, smooth_diff)
    slope, intercept = np.polyfit(amplitudes, values, 1)
    if not slope > 0:
        raise MeasureError(f"detp - detn does not rise with the amplitude ({slope:g} V/V)")
    return -intercept / slope, slope, t_cross


def figures(waves, vdd, f=F_LO, ramp_at=RAMP_AT):
    t = measure.column(waves, "time")
    lo = measure.column(waves, "lo")
    level, slope, t_cross = threshold(t, lo, measure.column(waves, "diff"), f, *ramp_at)
    rows = model.decisions(t, measure.column(waves, "clk"), measure.column(waves, "dec"), vdd)
    before, after, delay = model.flip(rows)
    # The preamplifier settles over about a clock, so on the ramp the comparator flips up to two
    # clocks after the crossing. A flip outside that, or before the crossing by more than a clock,
    # is a comparator that does not follow the detector.
    period = post.CLOCK_PERIOD
    if not t_cross - period < after <= t_cross + 2 * period:
        raise MeasureError(f"the comparator flips at {after * 1e9:.2f} ns, against the crossing"
                           f" at {t_cross * 1e9:.2f} ns")
    return {"threshold_mv": level * 1e3, "slope_mv_per_mv": slope, "comparator_delay_ns": delay * 1e9,
            "flip_below_mv": amplitude_at(t, lo, f, before) * 1e3,
            "flip_above_mv": amplitude_at(t, lo, f, after) * 1e3}


def load_figures(waves, f=F_LO):
    """The detector's small-signal load on one quad gate at f: capacitance and conductance."""
    frequency = np.asarray(measure.column(waves, "frequency"), dtype=float)
    rows = np.nonzero(np.abs(frequency - f) < 1.0)[0]
    if len(rows) != 1:
        raise MeasureError(f"the load record holds {len(rows)} points at {f:g} Hz")
    capacitance = float(measure.column(waves, "load_f")[rows[0]])
    conductance = float(measure.column(waves, "load_s")[rows[0]])
    if not capacitance > 0 or not math.isfinite(conductance):
        raise MeasureError(f"a load of {capacitance!r} F and {conductance!r} S is no capacitive load")
    return {"load_ff": capacitance * 1e15, "load_ms": conductance * 1e3}


# BENCH

def load_deck(env, f=F_LO):
    return f"""threshold: the detector's small-signal load on the quad gates
{model.header(env)}
Vp lop 0 dc {COMMON:g} ac 1
Vn lon 0 dc {COMMON:g} ac 1 180
Xdet lop lon vdb vref ndet detp detn vcc 0 detector

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 3 {f - 1e9:.6g} {f + 1e9:.6g}
let load_f = real(imag(-i(vp)) / (2 * pi * real(frequency)))
let load_s = real(-i(vp))
wrdata load.txt load_f load_s
.endc
.end
"""


def main():
    env = bench.environment()
    os.chdir(ROOT)
    folder = env["SIGNOFF_DIR"]
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice not found")
    shutil.copy(tune.spiceinit(), os.path.join(folder, ".spiceinit"))
    deck = model.detector_deck(env, sine_shape(), F_LO, "threshold", RAMP, RAMP_AT, RAMP_STOP)
    deck = deck.replace("model: detector and comparator", "threshold: detector and comparator", 1)
    results = figures(model.run_deck(folder, "threshold", deck), float(env["SIGNOFF_VDD"]))
    results.update(load_figures(model.run_deck(folder, "load", load_deck(env))))
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r}")
        print(f"{name} = {value:.6g}")
    print(f"CPU {model.cpu_seconds():.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
