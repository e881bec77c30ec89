"""Figures of the startup, chain and system benches, from the waveforms their decks write."""

import math
import os
import sys

import numpy as np

from kokako import measure
from kokako.measure import MeasureError

T_EN = 0.1e-9          # en step in every deck
T_DONE_LIMIT = 33e-9   # calibration must be done by then


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def settled_window(t, span):
    if t[-1] - t[0] <= span:
        raise MeasureError(f"record of {t[-1] - t[0]:g} s is shorter than the {span:g} s window")
    return t[-1] - span


# STARTUP

def startup_figures(waves, t_en):
    t = measure.column(waves, "time")
    bases = measure.column(waves, "vb")
    collectors = measure.column(waves, "vc")
    tail = measure.column(waves, "itail")
    emitter = measure.column(waves, "ve")
    t_last = settled_window(t, 1e-9)

    f_osc = measure.base_frequency(t, bases, t_from=t_last)
    ends, amplitude = measure.envelope(t, bases, 1 / f_osc, t_from=t_en)
    tail_final = np.mean(tail[t >= t_last])
    t_tail90 = measure.first_crossing(t, tail, 0.9 * tail_final, t_from=t_en)
    ripple = measure.harmonic_amplitudes(t, emitter, 2 * f_osc, orders=(1,), t_from=t_last)[1]
    return {
        "f_osc_ghz": f_osc / 1e9,
        "t90_ns": measure.t90(ends, amplitude, t_en) / 1e-9,
        "tail90_ns": (t_tail90 - t_en) / 1e-9,
        "kick_mv_at_tail90": abs(measure.value_at(t, collectors, t_tail90)) / 1e-3,
        "ripple40_mv": ripple / 1e-3,
    }


# CHAIN

def vce_figures(waves, t_from):
    t = measure.column(waves, "time")
    names = [name for name in waves if name.startswith("vce_")]
    if not names:
        raise MeasureError("no vce_ columns in the record")
    peaks = {name: measure.peak(t, waves[name], t_from) for name in names}
    leasts = {name: measure.least(t, waves[name], t_from) for name in names}
    peak_name, peak_value = measure.worst(peaks, max)
    least_name, least_value = measure.worst(leasts, min)
    return {
        "vce_peak_v": peak_value,
        "vce_peak_device": peak_name[4:],
        "vce_min_v": least_value,
        "vce_min_device": least_name[4:],
    }


def chain_figures(waves, vdd, t_en):
    t = measure.column(waves, "time")
    lo = measure.column(waves, "lo")
    tap = measure.column(waves, "vb")
    supply = measure.column(waves, "isupply")
    t_last = settled_window(t, 1e-9)

    f_osc = measure.base_frequency(t, tap, t_from=t_last)
    tones = measure.harmonic_amplitudes(t, lo, f_osc, orders=(1, 3), t_from=t_last)
    if not tones[1] > 0:
        raise MeasureError("no 20 GHz tone at all at the driver output: record is suspect")
    figures = {
        "f_lo_ghz": 3 * f_osc / 1e9,
        "lo_amp_mv": tones[3] / 1e-3,
        "hrr_db": 20 * math.log10(tones[3] / tones[1]),
        "power_mw": vdd * float(np.mean(supply[t >= t_last])) / 1e-3,
    }
    figures.update(vce_figures(waves, t_en))
    return figures


# SYSTEM

def system_figures(waves, t_done_expected):
    t = measure.column(waves, "time")
    lo = measure.column(waves, "lo")
    tap = measure.column(waves, "tap")
    done = measure.column(waves, "done")
    t_done = measure.first_crossing(t, done, 0.5 * np.max(done))
    if t_done > t_done_expected:
        raise MeasureError(f"calibration finished at {t_done:g} s, after {t_done_expected:g} s")
    t_from = max(t_done, settled_window(t, 2e-9))

    f_tap = measure.base_frequency(t, tap, t_from=t_from)
    f_lo = measure.base_frequency(t, lo, t_from=t_from)
    amplitude = measure.harmonic_amplitudes(t, lo, f_lo, orders=(1,), t_from=t_from)[1]
    code = sum(int(measure.value_at(t, measure.column(waves, f"g{bit}"), t[-1]) > 0.5 * np.max(done)) << bit
               for bit in range(3))
    return {
        "lo_ratio": f_lo / f_tap,
        "lo_amp_mv": amplitude / 1e-3,
        "f_lo_ghz": f_lo / 1e9,
        "gain_code": code,
        "t_done_ns": t_done / 1e-9,
    }


def decision_errors(waves, decisions, line="ndrv", settle=1e-9):
    """Worst deviation of a bias line at each decision from its value settled before the first trial."""
    t = measure.column(waves, "time")
    v = measure.column(waves, line)
    if not decisions:
        raise MeasureError("no decision times")
    reference = measure.value_at(t, v, decisions[0] - 3 * 2e-9 - settle / 10)
    errors = {f"{when:.3e}": abs(measure.value_at(t, v, when) - reference) for when in decisions}
    return measure.worst(errors, max)[1]


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("startup", "chain", "system"):
        print("usage: python3 -m kokako.post startup|chain|system", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = run_folder()
        waves = measure.read_wrdata(os.path.join(folder, f"{bench}.txt"))
        if bench == "startup":
            figures = startup_figures(waves, t_en=T_EN)
        elif bench == "chain":
            figures = chain_figures(waves, supply_volts(), t_en=T_EN)
        else:
            figures = system_figures(waves, t_done_expected=T_DONE_LIMIT)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
