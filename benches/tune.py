#!/usr/bin/env python3
"""Tuning bench: the oscillator core with its loads at every bank code and both vtune ends."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 16
SQUARES_CODE0 = 11000          # XMtail W/L in osc_core
CONTRACT_A_PER_SQUARE = 0.43e-6
T_STOP = 2.5e-9
T_MEASURE = 0.8e-9             # the last part of the run, about 15 periods


class BenchError(Exception):
    pass


# MEASUREMENT

def read_wrdata(path, names):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"time": data[:, 0]}
    for i, name in enumerate(names):
        columns[name] = data[:, 2 * i + 1]
    return columns


def rising_crossings(t, v):
    s = np.signbit(v)
    i = np.nonzero(s[:-1] & ~s[1:])[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def base_frequency(t, v, t_from):
    """Frequency from the rising zero crossings after t_from."""
    keep = t >= t_from
    crossings = rising_crossings(t[keep], v[keep])
    if len(crossings) < 4:
        raise BenchError(f"only {len(crossings)} zero crossings after {t_from * 1e9:.2f} ns")
    periods = np.diff(crossings)
    if np.ptp(periods) > 0.02 * np.mean(periods):
        raise BenchError("period not settled: spread "
                         f"{100 * np.ptp(periods) / np.mean(periods):.1f}%")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), crossings[0], crossings[-1]


def harmonic_amplitudes(t, v, f0, orders, t_start, t_end):
    """Amplitudes of the given harmonics over whole periods from t_start to t_end."""
    keep = (t >= t_start) & (t <= t_end)
    ts, vs = t[keep], v[keep]
    weights = np.gradient(ts)
    span = np.sum(weights)
    return [2 * abs(np.sum(vs * weights * np.exp(-2j * np.pi * n * f0 * ts))) / span
            for n in orders]


# DECKS

def spiceinit():
    folder = os.environ["SIGNOFF_DIR"]
    while folder != os.path.dirname(folder):
        path = os.path.join(folder, "spice", ".spiceinit")
        if os.path.isfile(path):
            return path
        folder = os.path.dirname(folder)
    raise BenchError("no spice/.spiceinit above $SIGNOFF_DIR")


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
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail vbb vcc 0 osc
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


def tran_deck(vdd, code, ntail):
    vbb = vdd - 0.05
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
save v(bp) v(bn) v(cp) v(cn)
tran 0.25p {T_STOP:.4g} 0 0.5p
linearize v(bp) v(bn) v(cp) v(cn)
wrdata code{code}_vt0.txt v(bp) v(bn) v(cp) v(cn)
alter Vt dc={vdd}
tran 0.25p {T_STOP:.4g} 0 0.5p
linearize v(bp) v(bn) v(cp) v(cn)
wrdata code{code}_vt1.txt v(bp) v(bn) v(cp) v(cn)
.endc
.end
"""


def run(folder, name, deck):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*error|simulation interrupted|timestep too small",
                                           log, re.I | re.M):
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {name}.log")


def tail_gate(folder, vdd):
    """ntail at which the code-0 tail carries the bias contract's current."""
    run(folder, "bias", bias_deck(vdd))
    data = np.loadtxt(os.path.join(folder, "bias.txt"), ndmin=2)
    gate, current = data[:, 0], data[:, 1]
    target = SQUARES_CODE0 * CONTRACT_A_PER_SQUARE
    if not current.min() < target < current.max():
        raise BenchError(f"tail current never reaches {target * 1e3:.2f} mA")
    return float(np.interp(target, current, gate)), target


def measure(path, vdd):
    w = read_wrdata(path, ["bp", "bn", "cp", "cn"])
    t = w["time"]
    f0, start, end = base_frequency(t, w["bp"] - w["bn"], t[-1] - T_MEASURE)
    h1, h3 = harmonic_amplitudes(t, w["cp"] - w["cn"], f0, (1, 3), start, end)
    if h1 < 0.05:
        raise BenchError(f"{os.path.basename(path)}: no oscillation ({h1 * 1e3:.1f} mV)")
    keep = t >= start
    excursion = max(np.max(np.abs(w[n][keep] - vdd)) for n in ("cp", "cn"))
    return f0, h3 / h1, excursion


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    shutil.copy(spiceinit(), os.path.join(folder, ".spiceinit"))

    ntail, current = tail_gate(folder, vdd)
    print(f"# ntail {ntail:.4f} V for {current * 1e3:.2f} mA at code 0 (bias contract stand-in)")

    low, high, ratio = [], [], []
    for code in range(CODES):
        run(folder, f"code{code}", tran_deck(vdd, code, ntail))
        f_a, r_a, x_a = measure(os.path.join(folder, f"code{code}_vt0.txt"), vdd)
        f_b, r_b, x_b = measure(os.path.join(folder, f"code{code}_vt1.txt"), vdd)
        low.append(f_a)
        high.append(f_b)
        ratio += [r_a, r_b]
        print(f"# code {code:2d}: {f_a / 1e9:.4f} .. {f_b / 1e9:.4f} GHz,"
              f" H3/H1 {100 * r_a:.1f} / {100 * r_b:.1f} %,"
              f" collector excursion {x_a:.3f} / {x_b:.3f} V", flush=True)

    if any(b <= a for a, b in zip(low, high)):
        raise BenchError("vtune does not raise the frequency at every code")
    overlap = min(high[c + 1] - low[c] for c in range(CODES - 1))
    print(f"f_low_ghz = {3 * min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {3 * max(high) / 1e9:.4f}")
    print(f"overlap_mhz = {3 * overlap / 1e6:.1f}")
    print(f"h3_ratio_pct = {100 * min(ratio):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
