#!/usr/bin/env python3
import argparse
import fcntl
import math
import os
import re
import resource
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from kokako import bench, fixtures, measure, netlist  # noqa: E402
from kokako.measure import MeasureError  # noqa: E402

CODES = 16
T_STOP = 1.0e-9
T_MEASURE = 0.4e-9             # the last part of the run, about 8 periods
EDGE_STOP = 1.6e-9             # the band edges take a longer window
EDGE_MEASURE = 0.8e-9
SETTLE_TOLERANCE = 0.005       # first and second half of the window
H3_TOLERANCE = 0.01            # H3/H1 of the window's halves, absolute
HEAT_TOLERANCE = 0.25          # K, start temperature against the settled one
DRAIN_TOLERANCE = 3e-3         # V, tail drain's start against its settled mean
HEAT_TRIES = 3
LONGER = 1.6                   # record of a setting that has not settled by T_STOP, relative
KICK = 5e-3                    # A for 10 ps into each collector
BAND_GHZ = (58.32, 62.64)      # output band, three times the fundamental
EDGE_POINTS = 6                # vtune points of the band-edge search
EDGE_MARGIN = 2e-4             # aim this far outside a band edge, as a fraction
EDGE_TRIES = 4                 # refinements of the vtune at a band edge
EDGES = os.path.join(ROOT, "benches", "band_edges.toml")
EDGES_COMMAND = "python3 benches/tune.py --edges"
BLOCKS = ("osc_core", "bias", "buffer", "driver", "transformer", "inductor")
# HBTs whose dissipation changes once the core oscillates. Their thermal time constant is
# about 5 ns, so each run starts them at their settled temperature rise.
HEATED = ("xosc.xcore.xq1", "xosc.xcore.xq2", "xbuf.xq1", "xbuf.xq2", "xdrv.xq1", "xdrv.xq2")
# The emitter's mean rises by about 35 mV once the core oscillates, and a tail drain that
# follows from the operating point kicks ntail through the tail's Cgd. The line then takes
# several ns to recover, so each run starts the drain at its settled mean as well.
DRAIN = "xosc.tail_drain"
# Neighbours included by the bench itself where the configuration holds the core alone
FIXTURES = []


# MEASUREMENT

class NotSettled(MeasureError):
    pass


def settled_frequency(t, v, t_from):
    """Frequency over the window, after checking that both halves agree."""
    middle = 0.5 * (t_from + t[-1])
    first = measure.base_frequency(t, v, t_from, middle)
    second = measure.base_frequency(t, v, middle)
    if abs(first / second - 1) > SETTLE_TOLERANCE:
        raise NotSettled(f"frequency not settled: {first / 1e9:.4f} then {second / 1e9:.4f} GHz")
    return measure.base_frequency(t, v, t_from)


def settled_h3(t, v, f0, t_from):
    """H3/H1 and H1 over the window, after checking that both halves agree."""
    middle = 0.5 * (t_from + t[-1])
    halves = [measure.harmonic_amplitudes(t, v, f0, (1, 3), t_from=a, t_to=b)
              for a, b in ((t_from, middle), (middle, None))]
    ratios = [h[3] / h[1] for h in halves]
    if abs(ratios[0] - ratios[1]) > H3_TOLERANCE:
        raise NotSettled(f"H3/H1 not settled: {100 * ratios[0]:.2f} then {100 * ratios[1]:.2f} %")
    tones = measure.harmonic_amplitudes(t, v, f0, (1, 3), t_from=t_from)
    return tones[3] / tones[1], tones[1]


def code_overlap(ranges):
    """Least overlap (Hz) between the (low, high) ranges of adjacent codes."""
    ranges = [(float(low), float(high)) for low, high in ranges]
    if len(ranges) < 2:
        raise MeasureError("need the ranges of two codes at least")
    for code, (low, high) in enumerate(ranges):
        if not (np.isfinite(low) and np.isfinite(high) and high > low):
            raise MeasureError(f"code {code}: range {low:g} to {high:g} Hz is empty or garbled")
    return min(min(a[1], b[1]) - max(a[0], b[0]) for a, b in zip(ranges[:-1], ranges[1:]))


def edge_code(ranges, target):
    """Code whose range holds target nearest its middle, else the code reaching closest to it.

    Returns (code, end): end is None inside a range, 'low' or 'high' for the
    varactor end that comes nearest to an unreachable target.
    """
    if not ranges:
        raise MeasureError("no code ranges")
    inside = [(abs(target - 0.5 * (low + high)) / (high - low), code)
              for code, (low, high) in enumerate(ranges) if low <= target <= high]
    if inside:
        return min(inside)[1], None
    lowest = min(range(len(ranges)), key=lambda code: ranges[code][0])
    highest = max(range(len(ranges)), key=lambda code: ranges[code][1])
    if target < ranges[lowest][0]:
        return lowest, "low"
    if target > ranges[highest][1]:
        return highest, "high"
    raise MeasureError(f"{target:g} Hz falls in a gap between codes")


def vtune_for(vtunes, frequencies, target):
    """vtune at which the frequency, rising with vtune, reaches target (linear between points)."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.shape != frequencies.shape or len(vtunes) < 2:
        raise MeasureError("need two vtune points at least, each with a frequency")
    if np.any(np.diff(vtunes) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequency does not rise with vtune")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"{target:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(np.interp(target, frequencies, vtunes))


# DECKS

def missing_blocks(text, blocks=BLOCKS):
    """Blocks of the deck that a cell netlist does not define."""
    defined = netlist.parse(text)[0]
    return [block for block in blocks if block not in defined]


def fixture_files(names):
    """Schematics of the neighbours that a configuration does not list as cells."""
    paths = []
    for name in names:
        path = os.path.join(ROOT, "spice", f"{name}.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"fixture {name}: there is no {path}")
        paths.append(path)
    return paths


def circuit_text(paths):
    """The cell netlist, the files the header includes and the fixture files, as one text."""
    texts = [bench.deck_netlist("", os.environ["SIGNOFF_NETLIST"])]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    for name in bench.included(header, os.path.dirname(os.environ["SIGNOFF_HEADER"])):
        if name.endswith(".spice") and "/ihp-sg13g2/" not in name:
            texts.append(bench.deck_netlist("", name))
    for path in paths:
        with open(path) as handle:
            texts.append(handle.read())
    return "\n".join(texts)


def spiceinit():
    folder = os.environ["SIGNOFF_DIR"]
    while folder != os.path.dirname(folder):
        path = os.path.join(folder, "spice", ".spiceinit")
        if os.path.isfile(path):
            return path
        folder = os.path.dirname(folder)
    raise MeasureError("no spice/.spiceinit above $SIGNOFF_DIR")


def common(vdd, code):
    neighbours = "\n".join(f".include {path}" for path in FIXTURES)
    bits = [(code >> b) & 1 for b in range(4)]
    sources = "\n".join(f"Vb{b} b{b} 0 {vdd * bit}" for b, bit in enumerate(bits))
    return f"""* models, corner, temperature and vdd
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{neighbours}
.include {ROOT}/spice/osc.spice
.include {ROOT}/benches/loads/divider_input.spice
.include {ROOT}/benches/loads/mixer_quad.spice
Vcc vcc 0 {vdd}
{sources}

* bias network from the bench reference, enabled
{fixtures.bias(vdd)}

Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vcc vcc 0 osc

* collector load: buffer, driver at gain code 7 and the mixer quad
{fixtures.collector_load(vdd)}
"""


def probes():
    return " ".join(f"@q.{device}.qnpn13g2[p] v({device}.t)" for device in HEATED) + f" v({DRAIN})"


def op_deck(vdd, code, vtune, name):
    return f"""tune: operating point of code {code}, vtune {vtune:.6f}
{common(vdd, code)}
Vt vtune 0 {vtune:.6f}
Xdiv bp bn vcc 0 divider_input
.control
set num_threads=1
op
print {probes()} > {name}.txt
.endc
.end
"""


def tran_deck(vdd, code, vtune, name, start, t_stop=T_STOP):
    """One transient kicked at 10 ps, from start: each heated HBT's temperature rise (K) and
    the tail drain's voltage."""
    nodes = [f"{device}.t" for device in HEATED] + [DRAIN]
    if len(start) != len(nodes):
        raise MeasureError(f"start holds {len(start)} values for {len(nodes)} nodes")
    ics = " ".join(f"v({node})={value:.5f}" for node, value in zip(nodes, start))
    lets = "\n".join(f"let p{i} = @q.{device}.qnpn13g2[p]" for i, device in enumerate(HEATED))
    heat = " ".join(f"p{i}" for i in range(len(HEATED)))
    return f"""tune: code {code}, vtune {vtune:.6f}
{common(vdd, code)}
Vt vtune 0 {vtune:.6f}
Xdiv bp bn vcc 0 divider_input
Ikp 0 cp pulse(0 {KICK:g} 10p 2p 2p 10p 1)
Ikn cn 0 pulse(0 {KICK:g} 10p 2p 2p 10p 1)
.ic {ics}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(bp) v(bn) v(cp) v(cn) {probes()}
tran 0.25p {t_stop:.4g} 0 0.5p
linearize v(bp) v(bn) v(cp) v(cn) v({DRAIN}) {" ".join(f"@q.{device}.qnpn13g2[p]" for device in HEATED)}
let vb = v(bp) - v(bn)
let vc = v(cp) - v(cn)
let vcp = v(cp)
let vcn = v(cn)
let drain = v({DRAIN})
{lets}
wrdata {name}.txt vb vc vcp vcn drain {heat}
.endc
.end
"""


def read_op(path):
    """Thermal resistance (K/W) of each heated HBT and the operating point's start state
    (temperature rises, then the tail drain's voltage)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"operating point missing: {error}") from error
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    keys = [(f"@q.{device}.qnpn13g2[p]", f"v({device}.t)") for device in HEATED]
    missing = [key for pair in keys for key in pair if key not in values]
    missing += [f"v({DRAIN})"] if f"v({DRAIN})" not in values else []
    if missing:
        raise MeasureError(f"{os.path.basename(path)}: operating point lacks {', '.join(missing)}")
    rth = []
    for power, rise in keys:
        if not values[power] > 0 or not values[rise] > 0:
            raise MeasureError(f"{os.path.basename(path)}: {power} dissipates {values[power]!r} W"
                               f" at a rise of {values[rise]!r} K")
        rth.append(values[rise] / values[power])
    return rth, [values[rise] for _, rise in keys] + [values[f"v({DRAIN})"]]


def operating_point(folder, vdd, code, vtune, name):
    run(folder, name, op_deck(vdd, code, vtune, name))
    return read_op(os.path.join(folder, name + ".txt"))


def run(folder, name, deck):
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    bench.run_ngspice(folder, name + ".sp", name + ".log")


def measure_run(path, vdd, span=T_MEASURE):
    """Fundamental, H3/H1 at the collectors and the collectors' largest excursion from VCC."""
    waves = measure.read_wrdata(path)
    t = measure.column(waves, "time")
    t_from = t[-1] - span
    f0 = settled_frequency(t, measure.column(waves, "vb"), t_from)
    ratio, first = settled_h3(t, measure.column(waves, "vc"), f0, t_from)
    if first < 0.05:
        raise MeasureError(f"{os.path.basename(path)}: no oscillation ({first * 1e3:.1f} mV)")
    excursion = max(measure.peak(t, np.abs(measure.column(waves, name) - vdd), t_from)
                    for name in ("vcp", "vcn"))
    return f0, ratio, excursion


def period_mean(t, v, f0, t_from):
    """Mean of v over the last whole periods of f0 after t_from."""
    periods = math.floor((t[-1] - t_from) * f0 + 1e-9)
    if periods < 1:
        raise MeasureError(f"window holds no whole period of {f0:g} Hz")
    grid = np.linspace(t[-1] - periods / f0, t[-1], 64 * periods, endpoint=False)
    return float(np.mean(np.interp(grid, t, v)))


def settled_start(path, rth, span=T_MEASURE):
    """Each heated HBT's settled temperature rise, its thermal resistance times its mean
    dissipation over the window's whole periods, and the tail drain's mean there."""
    waves = measure.read_wrdata(path)
    t = measure.column(waves, "time")
    t_from = t[-1] - span
    f0 = measure.base_frequency(t, measure.column(waves, "vb"), t_from)
    values = [resistance * period_mean(t, measure.column(waves, f"p{i}"), f0, t_from)
              for i, resistance in enumerate(rth)]
    values.append(period_mean(t, measure.column(waves, "drain"), f0, t_from))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{os.path.basename(path)}: dissipation or tail drain garbled")
    return values


def start_error(start, settled):
    """Largest miss of a run's start against its settled state, in tolerances."""
    if len(start) != len(settled) or len(start) < 2:
        raise MeasureError(f"start holds {len(start)} values, settled state {len(settled)}")
    misses = [abs(a - b) / HEAT_TOLERANCE for a, b in zip(start[:-1], settled[:-1])]
    return max(misses + [abs(start[-1] - settled[-1]) / DRAIN_TOLERANCE])


def run_point(folder, vdd, code, vtune, name, start, rth, t_stop, span):
    """One setting, run again from its settled state until it started there.
    Returns (frequency, H3/H1, excursion, settled state)."""
    longer = False
    for runs in range(1, HEAT_TRIES + 2):
        run(folder, name, tran_deck(vdd, code, vtune, name, start, t_stop))
        path = os.path.join(folder, name + ".txt")
        settled = settled_start(path, rth, span)
        error = start_error(start, settled)
        if error <= 1:
            try:
                return (*measure_run(path, vdd, span), settled)
            except NotSettled as problem:
                # once, a longer record from the settled state
                if longer:
                    raise
                print(f"{name}: {problem}, run again for {LONGER * t_stop:.3g} s", file=sys.stderr)
                longer, t_stop = True, LONGER * t_stop
        start = settled
    raise MeasureError(f"{name}: started {error:.1f} tolerances from its settled state"
                       f" after {runs} runs")


def sweep_code(folder, vdd, code, vtunes, name=None, starts=None, rth=None):
    """(frequency, H3/H1, excursion, settled state) at each vtune, and the HBTs' thermal
    resistances. A named sweep is a band-edge one, and runs long enough for the settled
    frequency. starts holds a start state for each vtune, usually a neighbouring setting's
    settled one. Without it the sweep starts from the operating point at its first vtune and
    carries each settled state to the next."""
    t_stop, span = (T_STOP, T_MEASURE) if name is None else (EDGE_STOP, EDGE_MEASURE)
    name = name or f"code{code}"
    carried = None
    if rth is None or not starts:
        rth, carried = operating_point(folder, vdd, code, vtunes[0], f"{name}_op")
    starts = list(starts) if starts else [None] * len(vtunes)
    points = []
    for index, (vtune, start) in enumerate(zip(vtunes, starts)):
        point = run_point(folder, vdd, code, vtune, f"{name}_{index}",
                          carried if start is None else start, rth, t_stop, span)
        carried = point[3]
        points.append(point)
    return points, rth


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# TUNING RANGE

def next_starts(settled):
    """Start states for the next code: the last code's settled states carried on by the change
    from the code before, because the drain and the temperatures move steadily with the code."""
    if not settled:
        return None
    if len(settled) == 1:
        return settled[-1]
    return [[2 * a - b for a, b in zip(last, before)] for last, before in zip(settled[-1], settled[-2])]


def tuning(folder, vdd):
    low, high, ratio, settled, rth = [], [], [], [], None
    for code in range(CODES):
        points, rth = sweep_code(folder, vdd, code, (0.0, vdd), starts=next_starts(settled), rth=rth)
        (f_a, r_a, x_a, _), (f_b, r_b, x_b, _) = points
        settled.append([point[3] for point in points])
        low.append(f_a)
        high.append(f_b)
        ratio += [r_a, r_b]
        print(f"code {code:2d}: {f_a / 1e9:.4f} .. {f_b / 1e9:.4f} GHz,"
              f" H3/H1 {100 * r_a:.1f} / {100 * r_b:.1f} %,"
              f" collector excursion {x_a:.3f} / {x_b:.3f} V", file=sys.stderr, flush=True)
    return low, high, ratio


# BAND EDGES

def beyond(label, reached, target):
    """Whether a reached frequency lies on or outside the band edge it was aimed at."""
    if label == "low":
        return reached <= target
    if label == "high":
        return reached >= target
    raise MeasureError(f"no band edge {label!r}")


def edge_aim(label, target, points):
    """vtune to try next: the target moved outward by EDGE_MARGIN, within the measured range."""
    points = sorted(points)
    # At fast_hot the top codes' frequency falls again near vtune = VCC, so the aim is taken on
    # the part that rises from vtune = 0.
    rising = 1
    while rising < len(points) and points[rising][1] > points[rising - 1][1]:
        rising += 1
    vtunes = [vtune for vtune, _ in points[:rising]]
    frequencies = [frequency for _, frequency in points[:rising]]
    aim = target * (1 - EDGE_MARGIN if label == "low" else 1 + EDGE_MARGIN)
    aim = min(max(aim, frequencies[0]), frequencies[-1])
    return vtune_for(vtunes, frequencies, aim)


def find_edges(folder, vdd, low, high):
    ranges = list(zip(low, high))
    vtunes = np.linspace(0.0, vdd, EDGE_POINTS)
    settings = {}
    for label, target_ghz in zip(("low", "high"), BAND_GHZ):
        target = target_ghz * 1e9 / 3
        code, end = edge_code(ranges, target)
        if end is not None:
            vtune = 0.0 if end == "low" else vdd
            reached = ranges[code][0 if end == "low" else 1]
        else:
            sweep, rth = sweep_code(folder, vdd, code, vtunes, name=f"{label}_sweep")
            points = [(float(v), point[0]) for v, point in zip(vtunes, sweep)]
            settled = [point[3] for point in sweep]
            # Interpolation alone left the tt low edge 32 MHz inside the band, so each
            # setting is simulated and refined until it lands on or outside the edge.
            for attempt in range(EDGE_TRIES):
                vtune = edge_aim(label, target, points)
                # each try starts from the settled state of the nearest sweep point
                nearest = int(np.argmin(np.abs(vtunes - vtune)))
                reached = sweep_code(folder, vdd, code, (vtune,), name=f"{label}{attempt}",
                                     starts=[settled[nearest]], rth=rth)[0][0][0]
                if beyond(label, reached, target):
                    break
                points.append((vtune, reached))
            else:
                raise MeasureError(f"{label} edge: bank {code} stays inside {target_ghz} GHz"
                                   f" after {EDGE_TRIES} tries ({3 * reached / 1e9:.4f} GHz)")
        settings[label] = (code, vtune, 3 * reached / 1e9)
        print(f"{label} edge: bank {code}, vtune {vtune:.4f} V, {3 * reached / 1e9:.4f} GHz"
              f" (target {target_ghz} GHz)", file=sys.stderr, flush=True)
    return settings


def write_edges(corner, settings, path=EDGES):
    """Replace the corner's table in the band-edges file, keeping the other corners."""
    with open(path, "a+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        tables, current = {}, None
        for line in handle.read().splitlines():
            match = re.match(r"^\[(\w+)\]\s*$", line)
            if match:
                current = match.group(1)
                tables[current] = []
            elif current is not None and line.strip():
                tables[current].append(line)
        tables[corner] = [f"{label} = {{bank = {code}, vtune = {vtune:.4f}}}"
                          f"  # {reached:.3f} GHz"
                          for label, (code, vtune, reached) in settings.items()]
        text = [f"# Generated by `{EDGES_COMMAND}`, one corner at a time (make band-edges for the",
                "# locked corners, make crossed-corners for the crossings)."]
        for name in ("tt", "slow_cold", "fast_hot"):
            if name in tables:
                text += ["", f"[{name}]"] + tables.pop(name)
        for name, lines in tables.items():
            text += ["", f"[{name}]"] + lines
        handle.seek(0)
        handle.truncate()
        handle.write("\n".join(text) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="tune.py")
    parser.add_argument("--edges", action="store_true",
                        help="also find the band-edge settings and write benches/band_edges.toml")
    parser.add_argument("--edges-file", default=EDGES,
                        help="where --edges writes the settings (default benches/band_edges.toml)")
    parser.add_argument("--fixtures", nargs="+", default=[], metavar="BLOCK",
                        help="blocks that bias and load the core, included from spice/ by the bench")
    args = parser.parse_args(argv[1:])
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice not found")
    shutil.copy(spiceinit(), os.path.join(folder, ".spiceinit"))
    FIXTURES[:] = fixture_files(args.fixtures)
    missing = missing_blocks(circuit_text(FIXTURES))
    if missing:
        raise MeasureError(f"the cell netlist lacks {', '.join(missing)}: list them in the bench's cell")

    low, high, ratio = tuning(folder, vdd)
    overlap = code_overlap(list(zip(low, high)))
    print(f"f_low_ghz = {3 * min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {3 * max(high) / 1e9:.4f}")
    print(f"overlap_mhz = {3 * overlap / 1e6:.1f}")
    print(f"h3_ratio_pct = {100 * min(ratio):.2f}")
    print(f"tuning CPU {cpu_seconds():.0f} s", file=sys.stderr)

    if args.edges:
        settings = find_edges(folder, vdd, low, high)
        write_edges(os.environ["SIGNOFF_CORNER"], settings, args.edges_file)
        print(f"CPU with the band edges {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
