#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tune  # noqa: E402
from kokako import bench, fixtures, measure, post  # noqa: E402
from kokako.measure import MeasureError  # noqa: E402

BANKS = 16
CODES = 8
HARMONICS = 5                  # collector harmonics in the buffer's drive
SOURCE_OHMS = 5.0              # drive impedance of the measured collector waveform
KICK = 1e-3                    # V, the stated start-up kick, differential at the collectors
# Most of a bank's tuning lies under a quarter of VCC, so the table holds that point too.
TUNING_POINTS = (0.0, 0.25, 1.0)   # vtune over VCC
CHAIN_STOP = 1.2e-9
CHAIN_WINDOW = 0.5e-9
CHAIN_HALVES = 0.02            # amplitude of the window's halves, relative
STEP_FROM, STEP_TO = 0, 4      # the first trial of the calibration, in code order
STEP_AT = 0.6e-9
STEP_STOP = 4.6e-9             # the decision comes two clocks after the trial
TARGET = 0.5                   # V, the calibration's target at the quad
RAMP = (0.8, 1.25)             # quad amplitude over TARGET, swept through the threshold
RAMP_AT = (2e-9, 12e-9)
RAMP_STOP = 18e-9              # three decisions at the top of the ramp
OFFSET_SPAN = 12e-3            # V, detp - detn swept through the comparator's offset
OFFSET_CLOCKS = 48
CAL_SOURCES = ("model/cal_tb.sv", "model/lo_model.sv", post.CAL_SAR)
CAL_CLOCK_LIMIT = 64           # clocks the model's calibration may take before it fails

# Names the model reads, in the order the file lists them
SCALARS = ("vtune_low_v", "vtune_mid_v", "vtune_high_v", "kick_v", "osc_h1_v", "startup_t90_s",
           "f_lo_lower_hz", "f_lo_upper_hz", "osc_h3_lower_v", "osc_h3_upper_v", "gain_rise_s", "gain_fall_s", "threshold_v", "comp_offset_v", "comp_delay_s", "tap_v")
PARAMETERS = (SCALARS
              + tuple(f"f0_bank{b}_{end}_hz" for b in range(BANKS) for end in ("low", "mid", "high"))
              + tuple(f"gain_{edge}_code{c}_v_per_v" for c in range(CODES) for edge in ("lower", "upper")))


# PARAMETER FILE

def write_params(path, values):
    """Write every model parameter once, "name value" a line."""
    missing = [name for name in PARAMETERS if name not in values]
    unknown = [name for name in values if name not in PARAMETERS]
    if missing or unknown:
        raise MeasureError(f"parameters missing: {', '.join(missing) or 'none'};"
                           f" unknown: {', '.join(unknown) or 'none'}")
    lines = []
    for name in PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value!r}")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file as the model reads it; any fault of the file raises."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: not a name and one number: {line}")
        name, text_value = fields
        if name not in PARAMETERS:
            raise MeasureError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {text_value}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is {text_value}")
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


# MEASUREMENT

def harmonic_phasors(t, v, f0, orders, t_from, points_per_period=256):
    """Complex amplitude of each harmonic over the whole periods after t_from, so that
    v(t) = c0 + sum |ck| cos(2 pi k f0 (t - t_from) + arg ck). Order 0 gives the mean."""
    if not f0 > 0:
        raise MeasureError(f"fundamental {f0!r} is not positive")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    periods = math.floor((t[-1] - t_from) * f0 + 1e-9)
    if t_from < t[0] or periods < 2:
        raise MeasureError(f"window from {t_from:g} s holds {periods} periods of {f0:g} Hz, need 2")
    count = periods * points_per_period
    grid = t_from + np.arange(count) * (periods / f0) / count
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * f0 * (grid - t_from)
    result = {}
    for order in orders:
        projection = np.mean(samples * np.exp(-1j * order * phase))
        result[order] = projection if order == 0 else 2 * projection
    return result


def source_expression(phasors, f0, scale=None):
    """A B-source expression for a waveform given by its harmonic phasors, with its swing
    multiplied by the expression scale if one is given."""
    if 0 not in phasors:
        raise MeasureError("the waveform's mean is missing")
    terms = []
    for order in sorted(order for order in phasors if order > 0):
        value = phasors[order]
        terms.append(f"{abs(value):.6g}*cos({2 * math.pi * order * f0:.9g}*time+{np.angle(value):.6f})")
    swing = "+".join(terms) if scale is None else f"({scale})*({'+'.join(terms)})"
    return f"{phasors[0].real:.6g}+{swing}"


def settled_amplitude(t, v, f, t_from):
    """Peak amplitude at f over the window, after checking that both halves agree."""
    t = np.asarray(t, dtype=float)
    middle = 0.5 * (t_from + t[-1])
    halves = [measure.harmonic_amplitudes(t, v, f, (1,), t_from=a, t_to=b)[1]
              for a, b in ((t_from, middle), (middle, None))]
    if not min(halves) > 0:
        raise MeasureError("no signal in the window")
    if abs(halves[0] / halves[1] - 1) > CHAIN_HALVES:
        raise MeasureError(f"amplitude not settled: {halves[0] * 1e3:.2f} then {halves[1] * 1e3:.2f} mV")
    return measure.harmonic_amplitudes(t, v, f, (1,), t_from=t_from)[1]


def settling_time(t, v, f, t_step, before, after):
    """Time from t_step until the envelope has made 1 - 1/e of its change from before to after."""
    if not abs(after - before) > 0:
        raise MeasureError("the step changes nothing")
    ends, amplitude = measure.envelope(t, v, 1 / f, t_from=t_step)
    middles = ends - 0.5 / f
    fraction = (amplitude - before) / (after - before)
    mark = 1 - math.exp(-1)
    reached = np.nonzero(fraction >= mark)[0]
    if len(reached) == 0:
        raise MeasureError("the envelope never makes 63% of its step")
    index = reached[0]
    if index == 0:
        return float(middles[0] - t_step)
    share = (mark - fraction[index - 1]) / (fraction[index] - fraction[index - 1])
    return float(middles[index - 1] + share * (middles[index] - middles[index - 1]) - t_step)


def gain_steps(amplitudes):
    """Steps (dB) between adjacent codes, with the largest and least and the span."""
    amplitudes = [float(a) for a in amplitudes]
    if len(amplitudes) != CODES:
        raise MeasureError(f"{len(amplitudes)} code amplitudes, need {CODES}")
    if not all(a > 0 and math.isfinite(a) for a in amplitudes):
        raise MeasureError(f"an amplitude is not positive: {amplitudes}")
    steps = {f"{c}to{c + 1}": 20 * math.log10(amplitudes[c + 1] / amplitudes[c]) for c in range(CODES - 1)}
    return {
        "steps": steps,
        "largest": measure.worst(steps, max),
        "least": measure.worst(steps, min),
        "span": 20 * math.log10(amplitudes[-1] / amplitudes[0]),
    }


def ramp_scale(time, ramp=RAMP, at=RAMP_AT):
    """The quad waveform's scale at a time of the ramp."""
    return float(np.interp(time, at, ramp))


def detector_threshold(t, lo, diff, f, t_from):
    """Quad amplitude at which detp - detn first rises through zero, and the slope of
    detp - detn against the quad amplitude there (V/V)."""
    t = np.asarray(t, dtype=float)
    t_cross = measure.first_crossing(t, diff, 0.0, t_from=t_from)
    span = 4 / f
    if t_cross - 2 * span < t[0] or t_cross + 2 * span > t[-1]:
        raise MeasureError("the crossing lies too near an end of the record")
    points = []
    for when in (t_cross - span, t_cross, t_cross + span):
        amplitude = measure.harmonic_amplitudes(t, lo, f, (1,), t_from=when - span / 2,
                                                t_to=when + span / 2)[1]
        points.append((amplitude, measure.value_at(t, diff, when)))
    slope = (points[2][1] - points[0][1]) / (points[2][0] - points[0][0])
    if not slope > 0:
        raise MeasureError(f"detp - detn does not rise with the amplitude ({slope:g} V/V)")
    return points[1][0], slope


def decisions(t, clock, decision, vdd):
    """(edge time, decision, delay) at each rising clock edge; the decision is read just before
    the next edge, and the delay is taken where it changes."""
    t = np.asarray(t, dtype=float)
    edges = measure.rising_crossings(t, np.asarray(clock, dtype=float) - vdd / 2)
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges in the record")
    period = float(np.median(np.diff(edges)))
    rows, last = [], None
    for edge in edges:
        read = edge + 0.95 * period
        if read > t[-1]:
            break
        state = measure.value_at(t, decision, read) > vdd / 2
        delay = None
        if last is not None and state != last:
            level = decision - vdd / 2 if state else vdd / 2 - np.asarray(decision, dtype=float)
            delay = measure.first_crossing(t, level, 0.0, t_from=edge) - edge
        rows.append((float(edge), state, delay))
        last = state
    return rows


def flip(rows):
    """The edge at which the decision first goes from 0 to 1, with its delay; one flip only."""
    changes = [index for index in range(1, len(rows)) if rows[index][1] != rows[index - 1][1]]
    if len(changes) != 1 or rows[changes[0]][1] is not True:
        pattern = "".join("1" if row[1] else "0" for row in rows)
        raise MeasureError(f"the decision does not flip from 0 to 1 exactly once: {pattern}")
    return rows[changes[0] - 1][0], rows[changes[0]][0], rows[changes[0]][2]


def startup_law_ok(t90, final, kick):
    if not (t90 > 0 and kick > 0 and final > kick / 0.9):
        raise MeasureError(f"start-up law needs t90 > 0 and a final amplitude above the kick"
                           f" ({t90:g} s, {final:g} V, {kick:g} V)")


def cal_error_db(model_amp, transistor_amp):
    if not (model_amp > 0 and transistor_amp > 0):
        raise MeasureError(f"calibrated amplitudes {model_amp!r} and {transistor_amp!r} V")
    return abs(20 * math.log10(model_amp / transistor_amp))


def read_cal_output(text):
    """Code, amplitude and f_lo that the model's testbench prints."""
    found = {}
    for name in ("model_code", "model_amp_v", "model_f_lo_hz", "model_done_ns"):
        matches = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise MeasureError(f"the model's testbench printed {name} {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise MeasureError(f"the model's testbench printed {name} = {matches[0]}") from None
    code = found["model_code"]
    if code != int(code) or not 0 <= code < CODES:
        raise MeasureError(f"the model ended at code {code:g}")
    return int(code), found["model_amp_v"], found["model_f_lo_hz"], found["model_done_ns"]


# DECKS

def header(env):
    return f""".include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/benches/loads/mixer_quad.spice
Vcc vcc 0 {env['SIGNOFF_VDD']}
{fixtures.bias(float(env['SIGNOFF_VDD']))}
"""


def gain_sources(vdd, code, step=None):
    """The gain bits through 50 ohm, at code, or stepping from code to step at STEP_AT."""
    lines = []
    for b in range(3):
        level = vdd * ((code >> b) & 1)
        if step is None:
            lines.append(f"Vg{b} g{b}_src 0 {level:g}")
        else:
            after = vdd * ((step >> b) & 1)
            lines.append(f"Vg{b} g{b}_src 0 pwl(0 {level:g} {STEP_AT:.4g} {level:g}"
                         f" {STEP_AT + 30e-12:.4g} {after:g})")
        lines.append(f"Rg{b} g{b}_src g{b} 50")
    return "\n".join(lines)


def chain_deck(env, drive, f0, code, name, step=None):
    vdd = float(env["SIGNOFF_VDD"])
    stop = STEP_STOP if step is not None else CHAIN_STOP
    return f"""model: buffer and driver from the core's collector waveform, code {code}
{header(env)}
* collector waveform of the core at the lower band edge, {f0 / 1e9:.6g} GHz fundamental
Bcp cp_src 0 v={source_expression(drive['cp'], f0)}
Bcn cn_src 0 v={source_expression(drive['cn'], f0)}
Rcp cp_src cp {SOURCE_OHMS:g}
Rcn cn_src cn {SOURCE_OHMS:g}

{gain_sources(vdd, code, step)}
Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad
Xdet lop lon vdb vref ndet detp detn vcc 0 detector

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(lop) v(lon)
tran 0.25p {stop:.4g} 0 0.5p
linearize v(lop) v(lon)
let lo = v(lop) - v(lon)
let lp = v(lop)
let ln = v(lon)
wrdata {name}.txt lo lp ln
.endc
.end
"""


def detector_deck(env, shape, f_lo, name, ramp=RAMP, ramp_at=RAMP_AT, stop=RAMP_STOP):
    """The detector and comparator on the quad, whose waveform (phasors of lop and lon) is scaled
    by a slow ramp through the threshold."""
    vdd = float(env["SIGNOFF_VDD"])
    (s0, s1), (t0, t1) = ramp, ramp_at
    scale = f"{s0}+{s1 - s0:g}*min(max((time-{t0:g})/{t1 - t0:g},0),1)"
    edge, period = post.EDGE, post.CLOCK_PERIOD
    return f"""model: detector and comparator with the quad waveform swept through the threshold
{header(env)}
* the driver's waveform at the quad near the target, scaled by the ramp
Bsp sp 0 v={source_expression(shape['lp'], f_lo, scale)}
Bsn sn 0 v={source_expression(shape['ln'], f_lo, scale)}
Rsp sp lop {SOURCE_OHMS:g}
Rsn sn lon {SOURCE_OHMS:g}
Xquad lop lon 0 mixer_quad
Xdet lop lon vdb vref ndet detp detn vcc 0 detector

* the system deck's clock
Vclk clk_src 0 pulse(0 {vdd:g} {post.CLOCK_DELAY:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})
Rclk clk_src clk 50
Xcmp detp detn clk dec vcc 0 comparator

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(lop) v(lon) v(detp) v(detn) v(dec) v(clk)
tran 0.4p {stop:.4g} 0 0.4p
linearize v(lop) v(lon) v(detp) v(detn) v(dec) v(clk)
let lo = v(lop) - v(lon)
let diff = v(detp) - v(detn)
let mid = 0.5 * (v(detp) + v(detn))
let dec = v(dec)
let clk = v(clk)
wrdata {name}.txt lo diff mid dec clk
.endc
.end
"""


def comparator_deck(env, common, name):
    vdd = float(env["SIGNOFF_VDD"])
    edge, period = post.EDGE, post.CLOCK_PERIOD
    start = post.CLOCK_DELAY
    stop = start + OFFSET_CLOCKS * period
    ramp = f"(-{OFFSET_SPAN:g}+{2 * OFFSET_SPAN:g}*min(max((time-{start:g})/{stop - start:g},0),1))"
    return f"""model: comparator alone with detp - detn swept through its offset
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
Vcc vcc 0 {vdd}
Bp detp_src 0 v={common:.6f}+0.5*{ramp}
Bn detn_src 0 v={common:.6f}-0.5*{ramp}
* the detector's outputs are emitter followers, about 100 ohm
Rp detp_src detp 100
Rn detn_src detn 100
Vclk clk_src 0 pulse(0 {vdd:g} {start:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})
Rclk clk_src clk 50
Xcmp detp detn clk dec vcc 0 comparator

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(detp_src) v(detn_src) v(dec) v(clk)
tran 2p {stop + period:.4g} 0 2p
linearize v(detp_src) v(detn_src) v(dec) v(clk)
let diff = v(detp_src) - v(detn_src)
let dec = v(dec)
let clk = v(clk)
wrdata {name}.txt diff dec clk
.endc
.end
"""


def run_deck(folder, name, deck):
    """Write and run a deck, with the old waveforms removed so that every figure is fresh."""
    path = os.path.join(folder, name + ".txt")
    if os.path.exists(path):
        os.remove(path)
    tune.run(folder, name, deck)
    return measure.read_wrdata(path)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Clock:
    """CPU of the child processes, one part at a time, to stderr."""

    def __init__(self):
        self.start = cpu_seconds()
        self.parts = {}

    def lap(self, part):
        now = cpu_seconds()
        self.parts[part] = now - self.start
        self.start = now
        print(f"CPU of {part}: {self.parts[part]:.0f} s", file=sys.stderr, flush=True)


# BLOCK RUNS

def core_at_edge(folder, vdd, bank, vtune, name="edge"):
    """The core's settled run at a band edge: fundamental, collector drive and amplitudes."""
    points, _ = tune.sweep_code(folder, vdd, bank, (vtune,), name=name)
    f0 = points[0][0]
    waves = measure.read_wrdata(os.path.join(folder, f"{name}_0.txt"))
    t = measure.column(waves, "time")
    t_from = t[-1] - tune.EDGE_MEASURE
    orders = range(HARMONICS + 1)
    drive = {name: harmonic_phasors(t, measure.column(waves, f"v{name}"), f0, orders, t_from)
             for name in ("cp", "cn")}
    tones = measure.harmonic_amplitudes(t, measure.column(waves, "vc"), f0, (1, 3), t_from=t_from)
    tap = measure.harmonic_amplitudes(t, measure.column(waves, "vb"), f0, (1,), t_from=t_from)[1]
    return {"f0": f0, "drive": drive, "h1": tones[1], "h3": tones[3], "tap": tap}


def chain_gains(folder, env, core, settle=True, prefix="chain"):
    """Quad amplitude at each code, the phasors of lop and lon at the code nearest the target
    with their swing scaled to it, and the driver's settling from STEP_FROM to STEP_TO and
    back (rise and fall)."""
    f_lo = 3 * core["f0"]
    amplitudes, shapes, settle_time = [], [], {}
    for code in range(CODES):
        name = f"{prefix}{code}"
        waves = run_deck(folder, name, chain_deck(env, core["drive"], core["f0"], code, name))
        t, lo = measure.column(waves, "time"), measure.column(waves, "lo")
        amplitude = settled_amplitude(t, lo, f_lo, t[-1] - CHAIN_WINDOW)
        amplitudes.append(amplitude)
        shapes.append({side: harmonic_phasors(t, measure.column(waves, side), f_lo, range(4),
                                              t[-1] - CHAIN_WINDOW) for side in ("lp", "ln")})
        print(f"code {code}: {amplitude * 1e3:.1f} mV at the quad", file=sys.stderr, flush=True)

    # A unit that switches on pulls ndrv down with its gate charge and one that switches off
    # does not, so the two directions settle at different rates. At slow_cold the step up is
    # still 9% short at the end of its run, so each code's own run gives the table.
    if settle:
        for label, start, end in (("rise", STEP_FROM, STEP_TO), ("fall", STEP_TO, STEP_FROM)):
            name = f"{prefix}{start}to{end}"
            waves = run_deck(folder, name, chain_deck(env, core["drive"], core["f0"], start, name, end))
            t, lo = measure.column(waves, "time"), measure.column(waves, "lo")
            settle_time[label] = settling_time(t, lo, f_lo, STEP_AT, amplitudes[start], amplitudes[end])

    nearest = min(range(CODES), key=lambda code: abs(amplitudes[code] - TARGET))
    shape = {side: {order: value * (TARGET / amplitudes[nearest] if order else 1.0)
                    for order, value in phasors.items()}
             for side, phasors in shapes[nearest].items()}
    return amplitudes, settle_time, shape


def threshold_runs(folder, env, shape, f_lo):
    """Detector threshold and slope, the comparator's offset referred to the quad, and its delay."""
    vdd = float(env["SIGNOFF_VDD"])
    waves = run_deck(folder, "detector", detector_deck(env, shape, f_lo, "detector"))
    t, diff = measure.column(waves, "time"), measure.column(waves, "diff")
    threshold, slope = detector_threshold(t, measure.column(waves, "lo"), diff, f_lo, RAMP_AT[0])
    rows = decisions(t, measure.column(waves, "clk"), measure.column(waves, "dec"), vdd)
    delay = flip(rows)[2]

    # The offset is read on the comparator alone, at the detector's output level at the threshold.
    level = measure.value_at(t, measure.column(waves, "mid"), measure.first_crossing(t, diff, 0.0, RAMP_AT[0]))
    waves = run_deck(folder, "comparator", comparator_deck(env, level, "comparator"))
    t, diff = measure.column(waves, "time"), measure.column(waves, "diff")
    rows = decisions(t, measure.column(waves, "clk"), measure.column(waves, "dec"), vdd)
    before, after, _ = flip(rows)
    offset = 0.5 * (measure.value_at(t, diff, before) + measure.value_at(t, diff, after))
    return {"threshold": threshold, "slope": slope, "offset": offset / slope, "delay": delay,
            "level": level}


def startup_run(folder, env, bank):
    """The startup bench's deck at the band edge's bank: t90 of the slower kick and the settled swing."""
    with open(os.path.join(ROOT, "benches", "startup.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda match: match.group(1) + os.path.join(ROOT, match.group(2)),
                  body, flags=re.MULTILINE | re.IGNORECASE)
    deck = "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      f".param bank={bank}", body])
    records = {}
    for sign in ("pos", "neg"):
        path = os.path.join(folder, f"startup_{sign}.txt")
        if os.path.exists(path):
            os.remove(path)
    tune.run(folder, "startup", deck)
    for sign in ("pos", "neg"):
        records[sign] = measure.read_wrdata(os.path.join(folder, f"startup_{sign}.txt"))
    figures = post.startup_figures(records["pos"], records["neg"], post.T_EN)
    return figures["t90_ns"] * 1e-9, figures["vc_h1_mv"] * 1e-3


def tuning_table(folder, vdd):
    """Fundamental of every bank at each of TUNING_POINTS, each bank starting from the trend
    of the two before, as in the tune bench."""
    table, settled, rth = [], [], None
    vtunes = [point * vdd for point in TUNING_POINTS]
    for code in range(BANKS):
        points, rth = tune.sweep_code(folder, vdd, code, vtunes, starts=tune.next_starts(settled), rth=rth)
        settled.append([point[3] for point in points])
        table.append([point[0] for point in points])
        print(f"bank {code:2d}: " + ", ".join(f"{f / 1e9:.4f}" for f in table[-1]) + " GHz",
              file=sys.stderr, flush=True)
    return table


def model_parameters(vdd, table, startup, core, amplitudes, settle, detector, upper, upper_amplitudes):
    t90, h1 = startup
    startup_law_ok(t90, h1, KICK)
    if len(table) != BANKS or any(len(row) != len(TUNING_POINTS) for row in table):
        raise MeasureError(f"tuning table of {len(table)} banks, need {BANKS} of {len(TUNING_POINTS)} points")
    if not upper["f0"] > core["f0"]:
        raise MeasureError(f"the upper band edge's core runs at {upper['f0']:g} Hz, not above the lower"
                           f" edge's {core['f0']:g} Hz")
    values = {
        "vtune_low_v": TUNING_POINTS[0] * vdd,
        "vtune_mid_v": TUNING_POINTS[1] * vdd,
        "vtune_high_v": TUNING_POINTS[2] * vdd,
        "kick_v": KICK,
        "osc_h1_v": h1,
        "startup_t90_s": t90,
        "f_lo_lower_hz": 3 * core["f0"],
        "f_lo_upper_hz": 3 * upper["f0"],
        "osc_h3_lower_v": core["h3"],
        "osc_h3_upper_v": upper["h3"],
        "gain_rise_s": settle["rise"],
        "gain_fall_s": settle["fall"],
        "threshold_v": detector["threshold"],
        "comp_offset_v": detector["offset"],
        "comp_delay_s": detector["delay"],
        "tap_v": core["tap"],
    }
    for b in range(BANKS):
        for end, frequency in zip(("low", "mid", "high"), table[b]):
            values[f"f0_bank{b}_{end}_hz"] = frequency
    for c in range(CODES):
        values[f"gain_lower_code{c}_v_per_v"] = amplitudes[c] / core["h3"]
        values[f"gain_upper_code{c}_v_per_v"] = upper_amplitudes[c] / upper["h3"]
    return values


# MODEL IN ICARUS

# Midpoints of the system deck's rst_n ramps
RESET_FALL = 0.045e-9
RESET_RISE = 0.325e-9


def run_model(params_path, bank, vtune, folder):
    """Calibrate the model with cal_sar in Icarus at a bank and vtune, with the system deck's
    timing. Returns the code, the calibrated amplitude (V) and f_lo (Hz)."""
    read_params(params_path)
    folder = os.path.abspath(folder)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasureError("Icarus Verilog (iverilog, vvp) not found")
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "cal_model.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    sources = [os.path.join(ROOT, name) for name in CAL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    timing = post.system_timing(post.logic_constants(os.path.join(ROOT, post.CAL_SAR)))
    arguments = {
        "params": os.path.abspath(params_path), "bank": bank, "vtune": f"{vtune:.6f}",
        "en_ns": (post.SYSTEM_EN + post.EDGE / 2) * 1e9,
        "clock_ns": (post.CLOCK_DELAY + post.EDGE / 2) * 1e9,
        "period_ns": post.CLOCK_PERIOD * 1e9,
        "reset_low_ns": RESET_FALL * 1e9, "reset_high_ns": RESET_RISE * 1e9,
        "settle_ns": post.T_SETTLE * 1e9,
        "window_ns": (post.RECORD_AFTER_DONE - post.T_SETTLE) * 1e9,
        "clocks": CAL_CLOCK_LIMIT,
    }
    command = ["vvp", "-n", vvp] + [f"+{name}={value}" for name, value in arguments.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "cal_model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model's calibration failed: {(result.stdout + result.stderr).strip()}")
    code, amplitude, f_lo, t_done = read_cal_output(result.stdout)
    if t_done * 1e-9 > timing["t_done_limit"]:
        raise MeasureError(f"the model's calibration finished at {t_done:g} ns,"
                           f" after {timing['t_done_limit'] * 1e9:g} ns")
    return code, amplitude, f_lo


# TRANSISTOR CALIBRATION

def transistor_calibration(folder, env, bank, vtune):
    """The system deck at a setting, with cal_sar compiled into the run folder."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(tune.spiceinit(), os.path.join(folder, ".spiceinit"))
    vvp = os.path.join(folder, "cal_sar.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, post.CAL_SAR)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on cal_sar: {result.stderr.strip()}")
    timing = post.system_timing(post.logic_constants(os.path.join(ROOT, post.CAL_SAR)))
    params = {"bank": bank, "vtune": vtune, "t_en": post.SYSTEM_EN, "t_clock": post.CLOCK_DELAY,
              "period": post.CLOCK_PERIOD, "edge": post.EDGE}
    deck = os.path.join(folder, "system.sp")
    bench.write_deck(deck, os.path.join(ROOT, "benches", "system.sp"), env, params,
                     markers={"$TSTOP": f"{timing['t_stop'] / 1e-9:.6g}n"})
    with open(deck) as handle:
        text = handle.read()
    built = f"{ROOT}/build/cal_sar.vvp"
    if text.count(built) != 1:
        raise MeasureError(f"the system deck names {built} {text.count(built)} times, need once")
    with open(deck, "w") as handle:
        handle.write(text.replace(built, vvp))
    record = os.path.join(folder, "system.txt")
    if os.path.exists(record):
        os.remove(record)
    bench.run_ngspice(folder, "system.sp", "system.log")
    figures = post.system_figures(measure.read_wrdata(record), float(env["SIGNOFF_VDD"]),
                                  t_done_expected=timing["t_done_limit"],
                                  decision_clock=timing["decision_clock"])
    return int(figures["gain_code"]), figures["lo_amp_mv"] * 1e-3, figures["f_lo_ghz"] * 1e9


# BENCHES

def band_edge(env, label):
    settings = {label: (bank, vtune) for label, bank, vtune in
                bench.band_edges(env["SIGNOFF_CORNER"], os.path.join(ROOT, bench.EDGES))}
    if label not in settings:
        raise MeasureError(f"{bench.EDGES} has no {label} band edge at {env['SIGNOFF_CORNER']}")
    return settings[label]


def print_steps(amplitudes):
    steps = gain_steps(amplitudes)
    for code, amplitude in enumerate(amplitudes):
        print(f"quad_code{code}_mv = {amplitude * 1e3:.2f}")
    print(f"step_largest_db = {steps['largest'][1]:.3f}")
    print(f"step_least_db = {steps['least'][1]:.3f}")
    print(f"span_db = {steps['span']:.3f}")
    print(f"largest step {steps['largest'][0]}, least {steps['least'][0]}", file=sys.stderr)


def main(argv):
    parser = argparse.ArgumentParser(prog="model.py")
    parser.add_argument("--params-only", action="store_true",
                        help="block runs and the parameter file only")
    parser.add_argument("--gain-steps", action="store_true",
                        help="the core at the lower band edge and the buffer and driver at every code only")
    args = parser.parse_args(argv[1:])
    env = bench.environment()
    os.chdir(ROOT)
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice not found")
    shutil.copy(tune.spiceinit(), os.path.join(folder, ".spiceinit"))
    bank, vtune = band_edge(env, "low")
    print(f"lower band edge at {env['SIGNOFF_CORNER']}: bank {bank}, vtune {vtune:g} V", file=sys.stderr)
    clock = Clock()

    core = core_at_edge(folder, vdd, bank, vtune)
    clock.lap("the core at the band edge")
    amplitudes, settle, shape = chain_gains(folder, env, core, settle=not args.gain_steps)
    clock.lap("the buffer and driver at every code")
    if args.gain_steps:
        print_steps(amplitudes)
        return 0

    upper_bank, upper_vtune = band_edge(env, "high")
    upper = core_at_edge(folder, vdd, upper_bank, upper_vtune, name="edge_upper")
    upper_amplitudes, _, _ = chain_gains(folder, env, upper, settle=False, prefix="upper_chain")
    clock.lap("the core, buffer and driver at the upper band edge")
    table = tuning_table(folder, vdd)
    clock.lap("the tuning table")
    startup = startup_run(folder, env, bank)
    clock.lap("the start-up run")
    detector = threshold_runs(folder, env, shape, 3 * core["f0"])
    clock.lap("the detector and comparator")
    values = model_parameters(vdd, table, startup, core, amplitudes, settle, detector, upper, upper_amplitudes)
    params = os.path.join(folder, "lo_model.params")
    write_params(params, values)
    print(f"parameters in {params}", file=sys.stderr)

    print(f"threshold_mv = {values['threshold_v'] * 1e3:.2f}")
    print(f"comp_offset_mv = {values['comp_offset_v'] * 1e3:.3f}")
    print(f"comp_delay_ns = {values['comp_delay_s'] * 1e9:.3f}")
    print(f"startup_t90_ns = {values['startup_t90_s'] * 1e9:.3f}")
    print(f"gain_rise_ns = {values['gain_rise_s'] * 1e9:.3f}")
    print(f"gain_fall_ns = {values['gain_fall_s'] * 1e9:.3f}")
    print(f"osc_h1_mv = {values['osc_h1_v'] * 1e3:.1f}")
    print(f"osc_h3_mv = {values['osc_h3_lower_v'] * 1e3:.1f}")
    print(f"osc_h3_upper_mv = {values['osc_h3_upper_v'] * 1e3:.1f}")
    for code, amplitude in enumerate(upper_amplitudes):
        print(f"quad_upper_code{code}_mv = {amplitude * 1e3:.2f}")
    print(f"tap_mv = {values['tap_v'] * 1e3:.1f}")
    print_steps(amplitudes)
    if args.params_only:
        return 0

    code, amplitude, f_lo = run_model(params, bank, vtune, os.path.join(folder, "icarus"))
    clock.lap("the model in Icarus")
    transistor_code, transistor_amp, transistor_f_lo = transistor_calibration(
        os.path.join(folder, "system"), env, bank, vtune)
    clock.lap("the transistor calibration")

    print(f"model_code = {code}")
    print(f"transistor_code = {transistor_code}")
    print(f"model_amp_mv = {amplitude * 1e3:.2f}")
    print(f"transistor_amp_mv = {transistor_amp * 1e3:.2f}")
    print(f"model_f_lo_ghz = {f_lo / 1e9:.4f}")
    print(f"transistor_f_lo_ghz = {transistor_f_lo / 1e9:.4f}")
    print(f"cal_error_db = {cal_error_db(amplitude, transistor_amp):.3f}")
    print(f"CPU in all {sum(clock.parts.values()):.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
