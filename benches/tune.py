#!/usr/bin/env python3
import argparse
import fcntl
import os
import re
import resource
import shutil
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from kokako import bench, measure, netlist, post  # noqa: E402
from kokako.measure import MeasureError  # noqa: E402

CODES = 16
T_STOP = 1.2e-9
T_MEASURE = 0.6e-9             # the last part of the run, about 12 periods
STEP_LIMIT = "0.35p"           # below the error-controlled step, so hardly a step is rejected
START_KICK = 0.004             # each base's .ic from vbb (V)
SETTLING_STOP = 2.4e-9         # long record that --settling compares with
SETTLING_CODES = (0, 8, 15)
SETTLING_TOLERANCE = {"frequency": 3e-4, "h3_ratio": 0.01, "excursion": 0.025}
EDGE_STOP = 2.5e-9             # the band edges need the settled frequency
EDGE_MEASURE = 0.8e-9
SETTLE_TOLERANCE = 0.005       # first and second half of the window
BAND_GHZ = (58.32, 62.64)      # output band, three times the fundamental
EDGE_POINTS = 6                # vtune points of the band-edge search
EDGE_MARGIN = 2e-4             # aim this far outside a band edge, as a fraction
EDGE_TRIES = 4                 # refinements of the vtune at a band edge
EDGES = os.path.join(ROOT, "benches", "band_edges.toml")
EDGES_COMMAND = "python3 benches/tune.py --edges"
BLOCKS = ("osc_core", "bias", "buffer", "driver", "transformer", "inductor")


# MEASUREMENT

def settled_frequency(t, v, t_from):
    """Frequency over the window, after checking that both halves agree."""
    middle = 0.5 * (t_from + t[-1])
    first = measure.base_frequency(t, v, t_from, middle)
    second = measure.base_frequency(t, v, middle)
    if abs(first / second - 1) > SETTLE_TOLERANCE:
        raise MeasureError(f"frequency not settled: {first / 1e9:.4f} then {second / 1e9:.4f} GHz")
    return measure.base_frequency(t, v, t_from)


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


def spiceinit():
    folder = os.environ["SIGNOFF_DIR"]
    while folder != os.path.dirname(folder):
        path = os.path.join(folder, "spice", ".spiceinit")
        if os.path.isfile(path):
            return path
        folder = os.path.dirname(folder)
    raise MeasureError("no spice/.spiceinit above $SIGNOFF_DIR")


def common(vdd, code):
    bits = [(code >> b) & 1 for b in range(4)]
    sources = "\n".join(f"Vb{b} b{b} 0 {vdd * bit}" for b, bit in enumerate(bits))
    return f"""* models, corner, temperature and vdd
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/osc.spice
.include {ROOT}/benches/loads/divider_input.spice
.include {ROOT}/benches/loads/mixer_quad.spice
Vcc vcc 0 {vdd}
{sources}

* bias network from the bench reference, enabled
Iref 0 iref dc 100u
Rref iref 0 100k
Ven en_src 0 {vdd}
Ren en_src en 50
Xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias

Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vcc vcc 0 osc

* collector load: buffer, driver at gain code 7 and the mixer quad
Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Vgain gain_src 0 {vdd}
Rgain0 gain_src g0 50
Rgain1 gain_src g1 50
Rgain2 gain_src g2 50
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad
"""


def tran_deck(vdd, code, vtunes, name, t_stop=T_STOP):
    vbb = vdd - 0.05
    # Each later run starts from a reset: a second transient in the same session once stopped
    # at its first timepoint (code 3 at vtune = VCC, tt). A reset parses the deck again, so the
    # first run goes without.
    runs = []
    for index, vtune in enumerate(vtunes):
        runs.append(("reset\n" if index else "") + f"""alter Vt dc={vtune:.6f}
save v(bp) v(bn) v(cp) v(cn)
tran 0.25p {t_stop:.4g} 0 {STEP_LIMIT}
linearize v(bp) v(bn) v(cp) v(cn)
let vb = v(bp) - v(bn)
let vc = v(cp) - v(cn)
let vcp = v(cp)
let vcn = v(cn)
wrdata {name}_{index}.txt vb vc vcp vcn""")
    body = "\n".join(runs)
    return f"""tune: code {code}
{common(vdd, code)}
Vt vtune 0 0
Xdiv bp bn vcc 0 divider_input
* START
* The operating point holds an .ic node against its winding, so the winding's DC current
* is the kick at release. 0.3 V at the collectors and 0.11 V at the bases rang the tank
* at 4 V and left the amplitude 20% low 1 ns later. A few mV at the bases alone grows to
* the amplitude within 0.4 ns.
.ic v(bp)={vbb + START_KICK:.4f} v(bn)={vbb - START_KICK:.4f}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{body}
.endc
.end
"""


def run(folder, name, deck):
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    bench.run_ngspice(folder, name + ".sp", name + ".log")


def measure_run(path, vdd, span=T_MEASURE, t_stop=None):
    """Fundamental, H3/H1 at the collectors and the collectors' largest excursion from VCC.

    With t_stop, the record is read as if the run had stopped there.
    """
    waves = measure.read_wrdata(path)
    if t_stop is not None:
        waves = post.record_until(waves, t_stop)
    t = measure.column(waves, "time")
    f0 = settled_frequency(t, measure.column(waves, "vb"), t[-1] - span)
    tones = measure.harmonic_amplitudes(t, measure.column(waves, "vc"), f0, (1, 3),
                                        t_from=t[-1] - span)
    if tones[1] < 0.05:
        raise MeasureError(f"{os.path.basename(path)}: no oscillation ({tones[1] * 1e3:.1f} mV)")
    excursion = max(measure.peak(t, np.abs(measure.column(waves, name) - vdd), t[-1] - span)
                    for name in ("vcp", "vcn"))
    return f0, tones[3] / tones[1], excursion


def sweep_code(folder, vdd, code, vtunes, name=None):
    """(frequency, H3/H1, excursion) at each vtune. A named sweep is a band-edge one, and
    runs long enough for the settled frequency."""
    t_stop, span = (T_STOP, T_MEASURE) if name is None else (EDGE_STOP, EDGE_MEASURE)
    name = name or f"code{code}"
    run(folder, name, tran_deck(vdd, code, vtunes, name, t_stop))
    return [measure_run(os.path.join(folder, f"{name}_{index}.txt"), vdd, span)
            for index in range(len(vtunes))]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# TUNING RANGE

def tuning(folder, vdd):
    low, high, ratio = [], [], []
    for code in range(CODES):
        (f_a, r_a, x_a), (f_b, r_b, x_b) = sweep_code(folder, vdd, code, (0.0, vdd))
        low.append(f_a)
        high.append(f_b)
        ratio += [r_a, r_b]
        print(f"code {code:2d}: {f_a / 1e9:.4f} .. {f_b / 1e9:.4f} GHz,"
              f" H3/H1 {100 * r_a:.1f} / {100 * r_b:.1f} %,"
              f" collector excursion {x_a:.3f} / {x_b:.3f} V", file=sys.stderr, flush=True)
    return low, high, ratio


# SETTLING OF THE RECORD

def settling_rows(short, long):
    """(figure, short, long, change, tolerance, within) for one run's (f0, H3/H1, excursion).

    The frequency changes relatively, H3/H1 and the excursion absolutely.
    """
    rows = []
    for (name, tolerance), a, b in zip(SETTLING_TOLERANCE.items(), short, long):
        if not (np.isfinite(a) and np.isfinite(b)) or (name == "frequency" and b <= 0):
            raise MeasureError(f"{name}: {a:g} against {b:g} is garbled")
        change = a / b - 1 if name == "frequency" else a - b
        rows.append((name, a, b, change, tolerance, abs(change) <= tolerance))
    return rows


def settling(folder, vdd, codes=SETTLING_CODES):
    """Each code at both vtune ends over the long record, read at T_STOP against its end."""
    settled = True
    for code in codes:
        name = f"settle{code}"
        run(folder, name, tran_deck(vdd, code, (0.0, vdd), name, SETTLING_STOP))
        for index, vtune in enumerate((0.0, vdd)):
            path = os.path.join(folder, f"{name}_{index}.txt")
            rows = settling_rows(measure_run(path, vdd, T_MEASURE, T_STOP), measure_run(path, vdd))
            for figure, short, long, change, tolerance, within in rows:
                settled &= within
                print(f"code {code:2d}, vtune {vtune:.2f} V, {figure}: {short:.6g} at"
                      f" {T_STOP / 1e-9:g} ns, {long:.6g} at {SETTLING_STOP / 1e-9:g} ns,"
                      f" change {change:+.2e} ({'within' if within else 'OUTSIDE'} {tolerance:g})",
                      file=sys.stderr, flush=True)
    return settled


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
            sweep = sweep_code(folder, vdd, code, vtunes, name=f"{label}_sweep")
            points = [(float(v), point[0]) for v, point in zip(vtunes, sweep)]
            # Interpolation alone left the tt low edge 32 MHz inside the band, so each
            # setting is simulated and refined until it lands on or outside the edge.
            for attempt in range(EDGE_TRIES):
                vtune = edge_aim(label, target, points)
                reached = sweep_code(folder, vdd, code, (vtune,), name=f"{label}{attempt}")[0][0]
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
        text = [f"# Generated by `{EDGES_COMMAND}` (make band-edges), one corner at a time."]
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
    parser.add_argument("--settling", action="store_true",
                        help=f"only compare the record at {T_STOP / 1e-9:g} ns with a"
                             f" {SETTLING_STOP / 1e-9:g} ns one at codes {SETTLING_CODES}")
    args = parser.parse_args(argv[1:])
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice not found")
    shutil.copy(spiceinit(), os.path.join(folder, ".spiceinit"))
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        missing = missing_blocks(handle.read())
    if missing:
        raise MeasureError(f"the cell netlist lacks {', '.join(missing)}: list them in the bench's cell")

    if args.settling:
        settled = settling(folder, vdd)
        print(f"settling CPU {cpu_seconds():.0f} s", file=sys.stderr)
        if not settled:
            raise MeasureError(f"a figure at {T_STOP / 1e-9:g} ns is outside its tolerance")
        return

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
