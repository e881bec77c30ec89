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

from kokako import bench, measure  # noqa: E402
from kokako.measure import MeasureError  # noqa: E402

CODES = 16
SQUARES_CODE0 = 11000          # XMtail W/L in osc_core
CONTRACT_A_PER_SQUARE = 0.43e-6
T_STOP = 2.5e-9
T_MEASURE = 0.8e-9             # the last part of the run, about 15 periods
SETTLE_TOLERANCE = 0.005       # first and second half of the window
BAND_GHZ = (58.32, 62.64)      # output band, three times the fundamental
EDGE_POINTS = 6                # vtune points of the band-edge search
EDGES = os.path.join(ROOT, "benches", "band_edges.toml")
EDGES_COMMAND = "python3 benches/tune.py --edges"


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
Vcc vcc 0 {vdd}
Vbb vbb 0 {vdd - 0.05}
{sources}
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail vcc vbb vcc vcc 0 osc
"""


def bias_deck(vdd):
    return f"""tune: tail gate for the bias contract
{common(vdd, 0)}
Vtn ntail 0 0.45
Vt vtune 0 0
.control
set num_threads=1
dc Vtn 0.3 0.7 0.002
wrdata bias.txt -i(vcc)
.endc
.end
"""


def tran_deck(vdd, code, ntail, vtunes, name):
    vbb = vdd - 0.05
    runs = []
    for index, vtune in enumerate(vtunes):
        runs.append(f"""alter Vt dc={vtune:.6f}
tran 0.25p {T_STOP:.4g} 0 0.5p
linearize v(bp) v(bn) v(cp) v(cn)
let vb = v(bp) - v(bn)
let vc = v(cp) - v(cn)
let vcp = v(cp)
let vcn = v(cn)
wrdata {name}_{index}.txt vb vc vcp vcn""")
    body = "\n".join(runs)
    return f"""tune: code {code}
{common(vdd, code)}
Vtn ntail 0 {ntail:.6f}
Vt vtune 0 0
* buffer input stand-in: 15 fF and 5 kohm on each collector
Cbufp cp 0 15f
Cbufn cn 0 15f
Rbufp cp 0 5k
Rbufn cn 0 5k
Xdiv bp bn vcc 0 divider_input
* start near the final amplitude
.ic v(bp)={vbb + 0.11:.4f} v(bn)={vbb - 0.11:.4f} v(cp)={vdd - 0.3:.4f} v(cn)={vdd + 0.3:.4f}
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


def tail_gate(folder, vdd):
    """ntail at which the code-0 tail carries the bias contract's current."""
    run(folder, "bias", bias_deck(vdd))
    data = np.loadtxt(os.path.join(folder, "bias.txt"), ndmin=2)
    gate, current = data[:, 0], data[:, 1]
    target = SQUARES_CODE0 * CONTRACT_A_PER_SQUARE
    if not current.min() < target < current.max():
        raise MeasureError(f"tail current never reaches {target * 1e3:.2f} mA")
    return float(np.interp(target, current, gate)), target


def measure_run(path, vdd):
    """Fundamental, H3/H1 at the collectors and the collectors' largest excursion from VCC."""
    waves = measure.read_wrdata(path)
    t = measure.column(waves, "time")
    f0 = settled_frequency(t, measure.column(waves, "vb"), t[-1] - T_MEASURE)
    tones = measure.harmonic_amplitudes(t, measure.column(waves, "vc"), f0, (1, 3),
                                        t_from=t[-1] - T_MEASURE)
    if tones[1] < 0.05:
        raise MeasureError(f"{os.path.basename(path)}: no oscillation ({tones[1] * 1e3:.1f} mV)")
    excursion = max(measure.peak(t, np.abs(measure.column(waves, name) - vdd), t[-1] - T_MEASURE)
                    for name in ("vcp", "vcn"))
    return f0, tones[3] / tones[1], excursion


def sweep_code(folder, vdd, code, ntail, vtunes):
    name = f"code{code}"
    run(folder, name, tran_deck(vdd, code, ntail, vtunes, name))
    return [measure_run(os.path.join(folder, f"{name}_{index}.txt"), vdd)
            for index in range(len(vtunes))]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# TUNING RANGE

def tuning(folder, vdd, ntail):
    low, high, ratio = [], [], []
    for code in range(CODES):
        (f_a, r_a, x_a), (f_b, r_b, x_b) = sweep_code(folder, vdd, code, ntail, (0.0, vdd))
        low.append(f_a)
        high.append(f_b)
        ratio += [r_a, r_b]
        print(f"code {code:2d}: {f_a / 1e9:.4f} .. {f_b / 1e9:.4f} GHz,"
              f" H3/H1 {100 * r_a:.1f} / {100 * r_b:.1f} %,"
              f" collector excursion {x_a:.3f} / {x_b:.3f} V", file=sys.stderr, flush=True)
    return low, high, ratio


# BAND EDGES

def find_edges(folder, vdd, ntail, low, high):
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
            points = sweep_code(folder, vdd, code, ntail, vtunes)
            vtune = vtune_for(vtunes, [point[0] for point in points], target)
            reached = sweep_code(folder, vdd, code, ntail, (vtune,))[0][0]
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
    args = parser.parse_args(argv[1:])
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice not found")
    shutil.copy(spiceinit(), os.path.join(folder, ".spiceinit"))

    ntail, current = tail_gate(folder, vdd)
    print(f"ntail {ntail:.4f} V for {current * 1e3:.2f} mA at code 0 (bias contract stand-in)",
          file=sys.stderr)

    low, high, ratio = tuning(folder, vdd, ntail)
    overlap = code_overlap(list(zip(low, high)))
    print(f"f_low_ghz = {3 * min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {3 * max(high) / 1e9:.4f}")
    print(f"overlap_mhz = {3 * overlap / 1e6:.1f}")
    print(f"h3_ratio_pct = {100 * min(ratio):.2f}")
    print(f"tuning CPU {cpu_seconds():.0f} s", file=sys.stderr)

    if args.edges:
        settings = find_edges(folder, vdd, ntail, low, high)
        write_edges(os.environ["SIGNOFF_CORNER"], settings)
        print(f"CPU with the band edges {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
