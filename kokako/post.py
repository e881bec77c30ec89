"""Figures of the startup, chain and system benches, from the waveforms their decks write."""

import math
import os
import re
import sys

import numpy as np

from kokako import measure
from kokako.measure import MeasureError

T_EN = 0.1e-9          # en step in the startup and chain decks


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

STARTUP_FLOOR = 10e-3  # least final base amplitude of a running oscillator
TAIL_STEERED = 0.9     # fraction of the dummies' standby current given up at the pair's 90% time
FREQUENCY_AGREEMENT = 0.01
GRID_STEPS = 10        # least samples an oscillation period in each record
SPAN_TOLERANCE = 0.1e-12

# The kick's share is half the difference of the two polarities only while the pair is linear.
# 10 mV at the collectors puts about 4 mV on the bases, where tanh departs from its slope by
# 0.2%, so a larger swing at the pair's 90% time voids the share.
LINEAR_LIMIT = 10e-3


def standby_current(t, current, t_en):
    """Mean supply current before en."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1:
        raise MeasureError("time and current differ in shape")
    before = t < t_en
    if np.count_nonzero(before) < 4:
        raise MeasureError(f"fewer than four points before en at {t_en:g} s")
    standby = float(np.mean(current[before]))
    if not standby > 0:
        raise MeasureError(f"standby current {standby:g} A is not positive")
    return standby


def tail90_time(t, dummies, t_en):
    """First time after en at which the dummies have given up 90% of their standby current.

    The en inverters add to the port current only while they switch, which lowers the steered
    fraction, so their spike cannot bring the crossing forward.
    """
    standby = standby_current(t, dummies, t_en)
    steered = 1 - np.asarray(dummies, dtype=float) / standby
    return measure.first_crossing(t, steered, TAIL_STEERED, t_from=t_en)


def envelope_at(t, v, when, period):
    """Largest |v| within one period centred on when."""
    return measure.peak(t, np.abs(v), when - period / 2, when + period / 2)


def single_start(waves, t_en):
    """Figures of one transient."""
    t = measure.column(waves, "time")
    bases = measure.column(waves, "vb")
    collectors = measure.column(waves, "vc")
    tail = measure.column(waves, "itail")
    emitter = measure.column(waves, "ve")
    standby = standby_current(t, measure.column(waves, "isupply"), t_en)
    t_tail90 = tail90_time(t, measure.column(waves, "idummies"), t_en)
    t_last = settled_window(t, 1e-9)

    # A dead oscillator leaves solver noise at the bases, whose crossings mean nothing.
    final = 0.5 * (measure.peak(t, bases, t_last) - measure.least(t, bases, t_last))
    if final < STARTUP_FLOOR:
        raise MeasureError(f"no oscillation: {final / 1e-3:.3g} mV at the bases in the last ns")
    f_osc = measure.base_frequency(t, bases, t_from=t_last)
    ends, amplitude = measure.envelope(t, bases, 1 / f_osc, t_from=t_en)
    tail_final = float(np.mean(tail[t >= t_last]))
    if not tail_final > 0:
        raise MeasureError(f"tail current {tail_final:g} A is not positive")
    step = float(np.diff(t[t >= t_en]).max())
    if step > 1 / f_osc / GRID_STEPS:
        raise MeasureError(f"record steps up to {step:g} s, too coarse for {f_osc:g} Hz")
    figures = {
        "f_osc": f_osc,
        "t90": measure.t90(ends, amplitude, t_en),
        "t_tail90": t_tail90,
        "ripple": measure.harmonic_amplitudes(t, emitter, 2 * f_osc, orders=(1,), t_from=t_last)[1],
        "itail": tail_final,
        "standby": standby,
        "swing": measure.harmonic_amplitudes(t, collectors, f_osc, orders=(1, 3), t_from=t_last),
    }
    if any(name.startswith("vce_") for name in waves):
        figures["vce"] = vce_figures(waves, t_en)
    return figures


def common_grid(positive, negative):
    """Both records' collector voltages on the union of their time points."""
    t_pos = measure.column(positive, "time")
    t_neg = measure.column(negative, "time")
    for end in (0, -1):
        if abs(t_pos[end] - t_neg[end]) > SPAN_TOLERANCE:
            raise MeasureError(f"records span {t_pos[0]:g} to {t_pos[-1]:g} s and"
                               f" {t_neg[0]:g} to {t_neg[-1]:g} s")
    t = np.union1d(t_pos, t_neg)
    t = t[(t >= max(t_pos[0], t_neg[0])) & (t <= min(t_pos[-1], t_neg[-1]))]
    vc_pos = np.interp(t, t_pos, measure.column(positive, "vc"))
    vc_neg = np.interp(t, t_neg, measure.column(negative, "vc"))
    return t, vc_pos, vc_neg


def kick_share(t, vc_pos, vc_neg, t_en, t_tail90, period):
    """The kick's own share and the en edge's part of the collector start, at t_tail90."""
    share = 0.5 * (vc_pos - vc_neg)
    edge = 0.5 * (vc_pos + vc_neg)

    # Least share from the kick until the collectors leave the linear start. The trough can
    # fall a little after the pair's 90% time, so the search goes on past it.
    times = np.arange(t_en + period / 2, t[-1] - period / 2, period / 4)
    if len(times) == 0 or times[-1] < t_tail90:
        raise MeasureError("the record ends before the pair's 90% time")
    least = math.inf
    for when in times:
        swing = max(envelope_at(t, vc, when, period) for vc in (vc_pos, vc_neg))
        if when > t_tail90 and swing > LINEAR_LIMIT:
            break
        least = min(least, envelope_at(t, share, when, period))
    return {
        "kick": envelope_at(t, share, t_tail90, period),
        "edge": envelope_at(t, edge, t_tail90, period),
        "kick_least": least,
    }


def startup_figures(positive, negative, t_en):
    """Figures of the two kick polarities, each judged on the slower or the worse start."""
    starts = {"pos": single_start(positive, t_en), "neg": single_start(negative, t_en)}
    f_pos, f_neg = starts["pos"]["f_osc"], starts["neg"]["f_osc"]
    if abs(f_pos - f_neg) > FREQUENCY_AGREEMENT * min(f_pos, f_neg):
        raise MeasureError(f"the two kicks oscillate at {f_pos / 1e9:.4g} and {f_neg / 1e9:.4g} GHz")
    slower = starts[max(starts, key=lambda name: starts[name]["t90"])]
    period = 1 / slower["f_osc"]
    t_tail90 = max(start["t_tail90"] for start in starts.values())

    t, vc_pos, vc_neg = common_grid(positive, negative)
    swing = max(envelope_at(t, vc, t_tail90, period) for vc in (vc_pos, vc_neg))
    if swing > LINEAR_LIMIT:
        # The other figures stand, and the kick's rows fail for want of their figures.
        share = None
        print(f"startup: {swing / 1e-3:.3g} mV at the collectors at the pair's 90% time is beyond"
              " the linear start, so the kick's share is not read", file=sys.stderr)
    else:
        share = kick_share(t, vc_pos, vc_neg, t_en, t_tail90, period)

    figures = {
        "f_osc_ghz": slower["f_osc"] / 1e9,
        "t90_ns": slower["t90"] / 1e-9,
        "t90_pos_ns": starts["pos"]["t90"] / 1e-9,
        "t90_neg_ns": starts["neg"]["t90"] / 1e-9,
        "tail90_ns": (t_tail90 - t_en) / 1e-9,
    }
    if share is not None:
        figures["kick_mv_at_tail90"] = share["kick"] / 1e-3
        figures["en_mv_at_tail90"] = share["edge"] / 1e-3
        if share["edge"] > 0:
            figures["kick_over_en"] = share["kick"] / share["edge"]
        else:
            figures["kick_over_en"] = "undefined, the en edge leaves nothing"
        figures["kick_least_mv"] = share["kick_least"] / 1e-3
    figures.update({
        "ripple40_mv": max(start["ripple"] for start in starts.values()) / 1e-3,
        "itail_ma": slower["itail"] / 1e-3,
        "standby_ma": max(start["standby"] for start in starts.values()) / 1e-3,
        "vc_h1_mv": slower["swing"][1] / 1e-3,
        "vc_h3_mv": slower["swing"][3] / 1e-3,
    })
    if all("vce" in start for start in starts.values()):
        figures["vce_min_v"] = min(start["vce"]["vce_min_v"] for start in starts.values())
        figures["vce_peak_v"] = max(start["vce"]["vce_peak_v"] for start in starts.values())
    return figures


# CHAIN

# An HBT counts only while it carries at least 1% of its own settled collector current,
# because a device with almost no current is in no model range and sets no figure. The
# 0.1 uA floor keeps a device that ends off (the start-up copies of the bias network) from
# counting its leakage. The smallest working current, about 6 uA in the vref branch's
# delta-Vbe pair, is well above it.
IC_FRACTION = 0.01
IC_FLOOR = 0.1e-6

CHAIN_SETTLED = 0.01       # LO amplitude, last ns against the ns before

# Largest change of a chain figure between a shortened record and the long one
# (absolute, in the figure's unit, or relative). The 20 GHz residue behind hrr_db is
# near 0.3 mV and reads 65.3 to 66.95 dB in settled one-ns windows of one run, so it
# gets 2 dB.
CHAIN_SETTLING = {
    "f_lo_ghz": ("relative", 1e-4),
    "lo_amp_mv": ("relative", 0.005),
    "hrr_db": ("absolute", 2.0),
    "power_mw": ("relative", 0.005),
    "vce_peak_v": ("absolute", 0.005),
    "vce_min_v": ("absolute", 0.005),
    "vce_min_settled_v": ("absolute", 0.005),
}


def conducting(t, current, t_from, t_settled):
    """Mask of the samples from t_from on at which current exceeds the device's threshold."""
    settled = float(np.mean(current[t >= t_settled]))
    threshold = max(IC_FRACTION * settled, IC_FLOOR)
    return (t >= t_from) & (current > threshold)


def vce_figures(waves, t_from, t_settled=None):
    """Peak and least Vce of every vce_ column from t_from on.

    With t_settled, each device counts only while it conducts (its ic_ column, against
    its own current settled after t_settled), and a device that never conducts is left out.
    """
    t = measure.column(waves, "time")
    names = [name for name in waves if name.startswith("vce_")]
    if not names:
        raise MeasureError("no vce_ columns in the record")
    if t_settled is not None and not t[0] <= t_settled < t[-1]:
        raise MeasureError(f"settling time {t_settled:g} s lies outside the record")
    peaks, leasts = {}, {}
    for name in names:
        vce = np.asarray(waves[name], dtype=float)
        if t_settled is None:
            keep = t >= t_from
        else:
            keep = conducting(t, measure.column(waves, "ic_" + name[4:]), t_from, t_settled)
        if np.count_nonzero(keep) == 0:
            continue
        peaks[name] = float(vce[keep].max())
        leasts[name] = float(vce[keep].min())
    if not peaks:
        raise MeasureError(f"no HBT conducts after {t_from:g} s")
    peak_name, peak_value = measure.worst(peaks, max)
    least_name, least_value = measure.worst(leasts, min)
    return {
        "vce_peak_v": peak_value,
        "vce_peak_device": peak_name[4:],
        "vce_min_v": least_value,
        "vce_min_device": least_name[4:],
        "vce_idle": sorted(name[4:] for name in names if name not in peaks),
    }


def chain_figures(waves, vdd, t_en, clock_period=2e-9):
    """Figures of the chain bench. The worst devices go to stderr, so every returned value is a number."""
    t = measure.column(waves, "time")
    lo = measure.column(waves, "lo")
    tap = measure.column(waves, "vb")
    supply = measure.column(waves, "isupply")
    t_last = settled_window(t, 1e-9)

    f_osc = measure.base_frequency(t, tap, t_from=t_last)
    tones = measure.harmonic_amplitudes(t, lo, f_osc, orders=(1, 3), t_from=t_last)
    if not tones[1] > 0:
        raise MeasureError("no 20 GHz tone at all at the driver output: record is suspect")

    # The record stops soon after the amplitude settles, so the ns before the window must agree.
    before = measure.harmonic_amplitudes(t, lo, f_osc, orders=(3,), t_from=t_last - 1e-9,
                                         t_to=t_last)[3]
    drift = tones[3] / before - 1
    print(f"lo_amp drift over the last ns {100 * drift:+.3f} %", file=sys.stderr)
    if abs(drift) > CHAIN_SETTLED:
        raise MeasureError(f"LO amplitude not settled: {before / 1e-3:.1f} mV, then {tones[3] / 1e-3:.1f} mV")

    # Supply current is averaged over one whole comparator clock period.
    t_power = settled_window(t, clock_period)
    keep = t >= t_power
    current = np.trapezoid(supply[keep], t[keep]) / (t[keep][-1] - t[keep][0])

    # The least Vce counts from enable on while each HBT conducts, because a device with no
    # current is in no model range. The peak counts every device from enable on, whether it
    # conducts or not, because breakdown does not wait for current.
    vce = vce_figures(waves, t_en, t_settled=t_last)
    settled = vce_figures(waves, t_last, t_settled=t_last)
    every = vce_figures(waves, t_en)
    print(f"vce_peak_v {every['vce_peak_v']:.4g} V at {every['vce_peak_device']}", file=sys.stderr)
    print(f"vce_min_v {vce['vce_min_v']:.4g} V at {vce['vce_min_device']}", file=sys.stderr)
    print(f"vce_min_settled_v {settled['vce_min_v']:.4g} V at {settled['vce_min_device']}", file=sys.stderr)
    print(f"with no current threshold: peak {every['vce_peak_v']:.4g} V at {every['vce_peak_device']},"
          f" least {every['vce_min_v']:.4g} V at {every['vce_min_device']}", file=sys.stderr)
    if vce["vce_idle"]:
        print(f"never conducting after enable: {', '.join(vce['vce_idle'])}", file=sys.stderr)
    return {
        "f_lo_ghz": 3 * f_osc / 1e9,
        "lo_amp_mv": tones[3] / 1e-3,
        "hrr_db": 20 * math.log10(tones[3] / tones[1]),
        "power_mw": vdd * float(current) / 1e-3,
        "vce_peak_v": every["vce_peak_v"],
        "vce_min_v": vce["vce_min_v"],
        "vce_min_settled_v": settled["vce_min_v"],
    }


def record_until(waves, t_stop):
    """The record up to t_stop, as a run that stopped there would have written it."""
    t = measure.column(waves, "time")
    if not t[0] < t_stop <= t[-1]:
        raise MeasureError(f"{t_stop:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    keep = t <= t_stop
    return {name: np.asarray(values)[keep] for name, values in waves.items()}


def settling(short, long, tolerances):
    """(name, short, long, change, tolerance, within) for every figure with a tolerance.

    change is absolute or relative as the tolerance is. A figure missing from either side fails.
    """
    rows = []
    for name, (kind, tolerance) in tolerances.items():
        if name not in short or name not in long:
            raise MeasureError(f"figure {name} missing from a record")
        a, b = float(short[name]), float(long[name])
        if kind == "absolute":
            change = a - b
        elif kind == "relative":
            if b == 0:
                raise MeasureError(f"figure {name} is zero on the long record")
            change = a / b - 1
        else:
            raise MeasureError(f"figure {name}: no tolerance kind {kind!r}")
        if not math.isfinite(change):
            raise MeasureError(f"figure {name}: change is not finite")
        rows.append((name, a, b, change, tolerance, abs(change) <= tolerance))
    return rows


def chain_settling(waves, vdd, t_en, t_short):
    """Chain figures of the record cut at t_short against those of the whole record."""
    long = chain_figures(waves, vdd, t_en)
    short = chain_figures(record_until(waves, t_short), vdd, t_en)
    return settling(short, long, CHAIN_SETTLING)


# SYSTEM

T_SETTLE = 1e-9        # driver settling after the last gain change
CAL_SAR = "rtl/cal_sar.sv"

# System deck feeds, written into the deck by kokako.bench
SYSTEM_EN = 0.5e-9         # start of the en ramp
CLOCK_DELAY = 1e-9         # start of the first clock ramp
CLOCK_PERIOD = 2e-9
EDGE = 50e-12              # en and clock ramps
RECORD_AFTER_DONE = 2.2e-9     # T_SETTLE, a 1 ns window and the lag of done, with margin


def logic_constants(path=CAL_SAR):
    """WAIT_CYCLES, TRIAL_CYCLES, the synchroniser's flops and the gain bits of the logic."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    patterns = {
        "wait": r"localparam\s+(?:int\s+)?WAIT_CYCLES\s*=\s*(\d+)\s*;",
        "trial": r"localparam\s+(?:int\s+)?TRIAL_CYCLES\s*=\s*(\d+)\s*;",
        "sync": r"logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*en_sync\s*;",
        "count": r"logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*count\s*;",
        "bits": r"output\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*gain\s*[,)]",
    }
    found = {}
    for name, pattern in patterns.items():
        matches = re.findall(pattern, text)
        if len(matches) != 1:
            raise MeasureError(f"{path}: {len(matches)} readable declarations of {name}, need exactly one")
        found[name] = int(matches[0])
    constants = {"wait": found["wait"], "trial": found["trial"], "sync": found["sync"] + 1,
                 "bits": found["bits"] + 1}
    limit = 2 ** (found["count"] + 1)
    # The wait counter starts at 1 and the trial counter at 0, so both need two clocks at least.
    for name in ("wait", "trial"):
        if not 2 <= constants[name] <= limit:
            raise MeasureError(f"{path}: {name} of {constants[name]} clocks is outside 2 to {limit}")
    return constants


def system_timing(constants):
    """Decision clock, expected end of the calibration, its limit and the record length.

    Clock edges are counted from the first one after en. The synchroniser's last flop is
    set on edge sync, the wait starts on the next and the top bit is tried on edge
    sync + wait. Each bit is sampled trial clocks later, and the comparator fires for
    it on the edge before. done follows the last bit's sampling edge.
    """
    en_mid = SYSTEM_EN + EDGE / 2
    first = CLOCK_DELAY + EDGE / 2
    if en_mid >= first:
        first += (math.floor((en_mid - first) / CLOCK_PERIOD) + 1) * CLOCK_PERIOD
    done_edge = constants["sync"] + constants["wait"] + constants["bits"] * constants["trial"]
    t_done = first + (done_edge - 1) * CLOCK_PERIOD
    return {
        "decision_clock": constants["trial"] - 1,
        "t_done": t_done,
        "t_done_limit": t_done + CLOCK_PERIOD / 2,
        "t_stop": t_done + RECORD_AFTER_DONE,
    }


def decision_times(waves, vdd, decision_clock):
    """(trial, decision) times of each bit, top bit first.

    The trial is the rise of the bit at the driver; the decision is the clock edge
    at which the comparator fires for it, decision_clock edges after the trial.
    """
    if decision_clock < 1:
        raise MeasureError(f"decision clock {decision_clock} is not after the trial")
    t = measure.column(waves, "time")
    clock = measure.column(waves, "clk")
    edges = measure.rising_crossings(t, clock - vdd / 2)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges in the record")
    period = float(np.median(np.diff(edges)))
    times = []
    for bit in (2, 1, 0):
        trial = measure.first_crossing(t, measure.column(waves, f"g{bit}"), vdd / 2)
        later = edges[edges > trial + (decision_clock - 0.5) * period]
        if len(later) == 0:
            raise MeasureError(f"no clock edge to decide bit {bit}")
        times.append((trial, float(later[0])))
    return times


def ndrv_error(waves, times, settle=0.2e-9):
    """Worst deviation of ndrv at the decisions from its value just before the first trial."""
    t = measure.column(waves, "time")
    line = measure.column(waves, "ndrv")
    if not times:
        raise MeasureError("no decision times")
    reference = measure.value_at(t, line, times[0][0] - settle)
    errors = {f"{decision:.4e}": abs(measure.value_at(t, line, decision) - reference)
              for _, decision in times}
    return measure.worst(errors, max)[1]


def system_figures(waves, vdd, t_done_expected, decision_clock):
    t = measure.column(waves, "time")
    lo = measure.column(waves, "lo")
    tap = measure.column(waves, "tap")
    done = measure.column(waves, "done")
    t_done = measure.first_crossing(t, done, vdd / 2)
    if t_done > t_done_expected:
        raise MeasureError(f"calibration finished at {t_done:g} s, after {t_done_expected:g} s")
    t_from = t_done + T_SETTLE
    if t[-1] - t_from < 1e-9:
        raise MeasureError("less than 1 ns of record after the calibration settled")

    f_tap = measure.base_frequency(t, tap, t_from=t_from)
    f_lo = measure.base_frequency(t, lo, t_from=t_from)
    amplitude = measure.harmonic_amplitudes(t, lo, f_lo, orders=(1,), t_from=t_from)[1]
    code = sum(int(measure.value_at(t, measure.column(waves, f"g{bit}"), t[-1]) > vdd / 2) << bit
               for bit in range(3))
    times = decision_times(waves, vdd, decision_clock)
    return {
        "lo_ratio": f_lo / f_tap,
        "lo_amp_mv": amplitude / 1e-3,
        "f_lo_ghz": f_lo / 1e9,
        "gain_code": code,
        "t_done_ns": t_done / 1e-9,
        "ndrv_error_mv": ndrv_error(waves, times) / 1e-3,
    }


# QUIET QUAD

def ringing(t, v, t_from):
    """Largest deviation of v from a cubic fitted over the window.

    The cubic takes out what is left of the bias settling (vlo_cm moves with a 3 ns time
    constant after en), which is no oscillation.
    """
    t, v = measure._window(t, v, t_from)
    scale = (t - t[0]) / (t[-1] - t[0])
    fit = np.polyval(np.polyfit(scale, v, 3), scale)
    return float(np.max(np.abs(v - fit)))


def quiet_figures(waves, span=1e-9):
    """Ringing at the quad and at the driver's bases over the last span of the record."""
    t = measure.column(waves, "time")
    t_last = settled_window(t, span)
    figures = {}
    for place in ("quad", "base"):
        dm = ringing(t, measure.column(waves, f"{place}_dm"), t_last)
        cm = ringing(t, measure.column(waves, f"{place}_cm"), t_last)
        figures[f"{place}_dm_mv"] = dm / 1e-3
        figures[f"{place}_cm_mv"] = cm / 1e-3
    figures["quad_mv"] = max(figures["quad_dm_mv"], figures["quad_cm_mv"])
    return figures


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")


def print_settling(rows, t_short):
    for name, short, long, change, tolerance, within in rows:
        verdict = "within" if within else "OUTSIDE"
        print(f"{name}: {short:.6g} at {t_short / 1e-9:g} ns, {long:.6g} on the whole record,"
              f" change {change:+.3g} ({verdict} {tolerance:g})")
    return all(row[-1] for row in rows)


def settling_main(argv):
    """python3 -m kokako.post settling CHAIN_TXT VDD NS [NS ...]"""
    if len(argv) < 5:
        print("usage: python3 -m kokako.post settling CHAIN_TXT VDD NS [NS ...]", file=sys.stderr)
        return 2
    try:
        waves = measure.read_wrdata(argv[2])
        vdd = float(argv[3])
        settled = True
        for text in argv[4:]:
            t_short = float(text) * 1e-9
            settled &= print_settling(chain_settling(waves, vdd, T_EN, t_short), t_short)
    except (MeasureError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0 if settled else 1


def main(argv):
    if len(argv) > 1 and argv[1] == "settling":
        return settling_main(argv)
    if len(argv) != 2 or argv[1] not in ("startup", "chain", "system", "quiet"):
        print("usage: python3 -m kokako.post startup|chain|system|quiet", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = run_folder()
        if bench == "startup":
            positive, negative = (measure.read_wrdata(os.path.join(folder, f"startup_{sign}.txt"))
                                  for sign in ("pos", "neg"))
            figures = startup_figures(positive, negative, t_en=T_EN)
        else:
            waves = measure.read_wrdata(os.path.join(folder, f"{bench}.txt"))
            if bench == "chain":
                figures = chain_figures(waves, supply_volts(), t_en=T_EN)
            elif bench == "quiet":
                figures = quiet_figures(waves)
            else:
                timing = system_timing(logic_constants())
                figures = system_figures(waves, supply_volts(), t_done_expected=timing["t_done_limit"],
                                         decision_clock=timing["decision_clock"])
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
