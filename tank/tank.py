#!/usr/bin/env python3
"""Dual-resonance transformer tank of the 20 GHz oscillator.

Equations from Zong, Babaie and Staszewski, "A 60 GHz Frequency Generator Based
on a 20 GHz Oscillator and an Implicit Multiplier" (Section II.A, equations 1
to 4, and Section IV.A, equation 12).
"""

import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DEFAULT_INPUTS = os.path.join(HERE, "tank.toml")
TRANSFORMER = os.path.join(ROOT, "spice", "transformer.spice")
CODES = 16
CMIM_FF_PER_UM2 = 1.516   # cap_cmim 10 um x 10 um at tt, with fringe


class TankError(Exception):
    pass


@dataclass(frozen=True)
class Tank:
    """Lumped differential tank: whole winding inductances and capacitances."""
    lp: float
    ls: float
    cp: float
    cs: float
    k: float
    rp: float = 0.0
    rs: float = 0.0


# EQUATIONS OF THE REFERENCE

def z_tank(w, t):
    """Equation 1: impedance at the primary."""
    w = np.asarray(w, dtype=float)
    reflected = w**2 * t.ls * t.cs * t.k**2 / (1 - w**2 * t.ls * t.cs + 1j * w * t.cs * t.rs)
    branch = 1j * w * t.lp * (1 + reflected) + t.rp
    return 1 / (1 / branch + 1j * w * t.cp)


def z_trans(w, t):
    """Equation 3: primary current to secondary voltage."""
    w = np.asarray(w, dtype=float)
    m = t.k * math.sqrt(t.lp * t.ls)
    primary = 1 + 1j * w * t.cp * t.rp - w**2 * t.lp * t.cp
    secondary = 1 + 1j * w * t.cs * t.rs - w**2 * t.ls * t.cs
    return 1j * w * m / (primary * secondary - w**4 * m**2 * t.cp * t.cs)


def winding_q(w, t):
    qp = w * t.lp / t.rp if t.rp > 0 else math.inf
    qs = w * t.ls / t.rs if t.rs > 0 else math.inf
    return qp, qs


def q_eq(w, t):
    """Equation 4: equivalent Q from the open-loop phase slope."""
    ap = w**2 * t.lp * t.cp
    as_ = w**2 * t.ls * t.cs
    qp, qs = winding_q(w, t)
    numerator = 1 + ap * as_ * t.k**2 - ap * as_
    denominator = ap / qp + as_ / qs - ap * as_ * (1 / qp + 1 / qs)
    return abs(numerator / denominator)


def gain_eq12(w, t):
    """Equation 12: secondary over primary voltage (reference's sign convention)."""
    as_ = w**2 * t.ls * t.cs
    qp, qs = winding_q(w, t)
    real = 1 - as_ * (1 - t.k**2) + as_ / (qp * qs)
    imag = as_ / qp + as_ / qs - 1 / qp
    return -t.k * math.sqrt(t.ls / t.lp) / complex(real, imag)


def resonances(t):
    """Lossless resonances (rad/s): roots of (1-ap)(1-as) = k^2 ap as."""
    a = (1 - t.k**2) * t.lp * t.cp * t.ls * t.cs
    b = t.lp * t.cp + t.ls * t.cs
    if a <= 0:
        return (1 / math.sqrt(b),)
    disc = math.sqrt(b * b - 4 * a)
    return tuple(sorted((math.sqrt((b - disc) / (2 * a)), math.sqrt((b + disc) / (2 * a)))))


def impedance_peaks(t, f_from=5e9, f_to=100e9):
    """Frequencies (Hz) and magnitudes of the local maxima of |Z_tank|."""
    f = np.geomspace(f_from, f_to, 20000)
    z = np.abs(z_tank(2 * np.pi * f, t))
    peaks = []
    for i in np.nonzero((z[1:-1] > z[:-2]) & (z[1:-1] >= z[2:]))[0] + 1:
        a, b = f[i - 1], f[i + 1]
        for _ in range(60):
            m1, m2 = a + (b - a) * 0.382, a + (b - a) * 0.618
            if abs(z_tank(2 * np.pi * m1, t)) > abs(z_tank(2 * np.pi * m2, t)):
                b = m2
            else:
                a = m1
        fp = (a + b) / 2
        peaks.append((fp, float(abs(z_tank(2 * np.pi * fp, t)))))
    return peaks


def losses(t, fp, fs, q):
    """Series winding resistances for Q = q at each winding's own resonance."""
    return replace(t, rp=2 * math.pi * fp * t.lp / q, rs=2 * math.pi * fs * t.ls / q)


# INPUTS

def load_inputs(path=DEFAULT_INPUTS):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError as error:
        raise TankError(f"input file missing: {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise TankError(f"input file unreadable: {path}: {error}") from error
    need = {
        "target": ["f_low_ghz", "f_high_ghz", "ratio", "gain", "varactor_swing_pct",
                   "band_low_ghz", "band_high_ghz", "margin_pct", "tolerance_pct"],
        "transformer": ["k", "lp_ph", "q"],
        "parasitics": ["collector_se_ff", "base_se_ff", "collector_load_se_ff",
                       "base_load_se_ff", "switch_off_pct"],
        "varactor": ["c_max_ff_per_um2", "c_min_ff_per_um2"],
        "calibration": ["pull_code0", "pull_code15"],
    }
    for section, keys in need.items():
        for key in keys:
            value = data.get(section, {}).get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise TankError(f"{path}: [{section}] {key} missing or not a number")
    for name, factors in data.get("corners", {}).items():
        for key in ("cmim", "cje", "cjc"):
            if not isinstance(factors.get(key), (int, float)):
                raise TankError(f"{path}: [corners.{name}] {key} missing or not a number")
    if not 0 < data["transformer"]["k"] < 1:
        raise TankError(f"{path}: k must lie between 0 and 1")
    if data["target"]["f_low_ghz"] >= data["target"]["f_high_ghz"]:
        raise TankError(f"{path}: f_low_ghz must be under f_high_ghz")
    return data


# CAPACITANCE GROUPS

@dataclass(frozen=True)
class Design:
    lp: float
    ls: float
    k: float
    q: float
    cp_extra: float      # fixed cmim on the primary (differential)
    cp_unit: float       # bank LSB on the primary (differential)
    cs_extra: float
    cs_unit: float
    var_area: float      # gate area of one varactor (um^2), one on each side
    fp: float = 0.0      # own resonances at code 8, for the winding losses
    fs: float = 0.0


def capacitances(d, inputs, code, vtune_high, corner=None):
    """Differential Cp and Cs for a bank code and vtune end (True: vtune at VCC)."""
    par, var = inputs["parasitics"], inputs["varactor"]
    f = {"cmim": 1.0, "cje": 1.0, "cjc": 1.0}
    if corner:
        f.update(inputs["corners"][corner])
    off = par["switch_off_pct"] / 100

    def bank(unit):
        on = code * unit * f["cmim"]
        unit_off = unit * f["cmim"] * off / (f["cmim"] + off) if off > 0 else 0.0
        return on + (CODES - 1 - code) * unit_off

    cp = (f["cjc"] * par["collector_se_ff"] + par["collector_load_se_ff"]) * 1e-15 / 2
    cp += f["cmim"] * d.cp_extra + bank(d.cp_unit)
    c_var = var["c_min_ff_per_um2"] if vtune_high else var["c_max_ff_per_um2"]
    cs = (f["cje"] * par["base_se_ff"] + par["base_load_se_ff"] + c_var * d.var_area) * 1e-15 / 2
    cs += f["cmim"] * d.cs_extra + bank(d.cs_unit)
    return cp, cs


def tank_of(d, inputs, code, vtune_high, corner=None, lossy=False):
    cp, cs = capacitances(d, inputs, code, vtune_high, corner)
    t = Tank(d.lp, d.ls, cp, cs, d.k)
    return losses(t, d.fp, d.fs, d.q) if lossy else t


def pull(inputs, code):
    """Oscillation frequency over the lossless lower resonance, measured at tt."""
    cal = inputs["calibration"]
    return cal["pull_code0"] + (cal["pull_code15"] - cal["pull_code0"]) * code / (CODES - 1)


def f_low(d, inputs, code, vtune_high, corner=None):
    """Predicted oscillation frequency (Hz)."""
    w = resonances(tank_of(d, inputs, code, vtune_high, corner))[0]
    return pull(inputs, code) * w / (2 * math.pi)


# DESIGN

def ideal_tank(k, ratio, gain, lp, f0):
    """Lossless tank with resonances f0 and ratio*f0 and the given gain at f0.

    The primary's own resonance is the higher one, so the primary carries the
    upper resonance and the secondary the lower one.
    """
    w0 = 2 * math.pi * f0
    total = (1 - k**2) * (1 + ratio**2) * w0**2
    product = (1 - k**2) * ratio**2 * w0**4
    disc = total**2 - 4 * product
    if disc < 0:
        raise TankError(f"no tank with ratio {ratio} at k = {k}")
    wp2 = (total + math.sqrt(disc)) / 2
    ws2 = (total - math.sqrt(disc)) / 2
    alpha_s = w0**2 / ws2
    ls = lp * (gain * (1 - alpha_s * (1 - k**2)) / k) ** 2
    return Tank(lp, ls, 1 / (wp2 * lp), 1 / (ws2 * ls), k)


def design(inputs):
    tg, tr = inputs["target"], inputs["transformer"]
    f_mid = math.sqrt(tg["f_low_ghz"] * tg["f_high_ghz"]) * 1e9
    ideal = ideal_tank(tr["k"], tg["ratio"], tg["gain"], tr["lp_ph"] * 1e-12, f_mid)
    rho = ideal.cp / ideal.cs
    step = (ideal.cs * 0.5) / (CODES - 1)
    x = np.array([ideal.cp * 0.3, step, ideal.cs * 0.3, 200.0])

    def build(v):
        return Design(ideal.lp, ideal.ls, ideal.k, tr["q"], v[0], rho * v[1], v[2], v[1], v[3])

    def residual(v):
        d = build(v)
        top = f_low(d, inputs, 0, True)
        bottom = f_low(d, inputs, CODES - 1, False)
        swing = f_low(d, inputs, CODES - 1, True) / bottom - 1
        mid = tank_of(d, inputs, 8, True)
        mid = replace(mid, cs=(mid.cs + tank_of(d, inputs, 8, False).cs) / 2)
        low, high = resonances(mid)
        return np.array([top / (tg["f_high_ghz"] * 1e9) - 1,
                         bottom / (tg["f_low_ghz"] * 1e9) - 1,
                         swing - tg["varactor_swing_pct"] / 100,
                         high / (low * pull(inputs, 8)) / tg["ratio"] - 1])

    scale = np.array([1e-15, 1e-15, 1e-15, 1.0])
    y = x / scale
    for _ in range(50):
        r = residual(y * scale)
        if np.max(np.abs(r)) < 1e-9:
            break
        jac = np.empty((4, 4))
        for i in range(4):
            dy = y.copy()
            dy[i] += 1e-4 * max(abs(y[i]), 1.0)
            jac[:, i] = (residual(dy * scale) - r) / (dy[i] - y[i])
        y = y - np.linalg.solve(jac, r)
    else:
        raise TankError("tank design did not converge")
    d = build(y * scale)
    if min(d.cp_extra, d.cs_extra, d.cs_unit, d.var_area) < 0:
        raise TankError(f"parasitics exceed the tank: {d}")
    mid = tank_of(d, inputs, 8, True)
    fp = 1 / (2 * math.pi * math.sqrt(mid.lp * mid.cp))
    fs = 1 / (2 * math.pi * math.sqrt(mid.ls * mid.cs))
    return replace(d, fp=fp, fs=fs)


# TABLES

def state(d, inputs, code, vtune_high, corner=None):
    t = tank_of(d, inputs, code, vtune_high, corner, lossy=True)
    wl, wh = resonances(t)
    peaks = impedance_peaks(t)
    return {
        "f1": wl / (2 * math.pi), "f3": wh / (2 * math.pi),
        "r1": peaks[0][1], "r3": peaks[-1][1],
        "peak1": peaks[0][0], "peak3": peaks[-1][0],
        "gain": abs(gain_eq12(wl, t)),
        "qeq1": q_eq(wl, t), "qeq3": q_eq(wh, t),
    }


def tuning(d, inputs, corner=None):
    """Lowest and highest fundamental, least code overlap and the code-15 varactor swing."""
    top = [f_low(d, inputs, c, True, corner) for c in range(CODES)]
    bottom = [f_low(d, inputs, c, False, corner) for c in range(CODES)]
    overlap = min(top[c + 1] - bottom[c] for c in range(CODES - 1))
    return {"f_min": min(bottom), "f_max": max(top), "overlap": overlap,
            "swing15": top[-1] / bottom[-1] - 1}


def check_corners(d, inputs):
    tg = inputs["target"]
    need_low = tg["band_low_ghz"] * 1e9 * (1 - tg["margin_pct"] / 100)
    need_high = tg["band_high_ghz"] * 1e9 * (1 + tg["margin_pct"] / 100)
    rows, failures = [], []
    for corner in [None] + list(inputs.get("corners", {})):
        tu = tuning(d, inputs, corner)
        name = corner or "tt"
        rows.append((name, tu))
        if tu["f_min"] > need_low:
            failures.append(f"{name}: lowest fundamental {tu['f_min'] / 1e9:.3f} GHz over {need_low / 1e9:.3f}")
        if tu["f_max"] < need_high:
            failures.append(f"{name}: highest fundamental {tu['f_max'] / 1e9:.3f} GHz under {need_high / 1e9:.3f}")
        if tu["overlap"] < 0:
            failures.append(f"{name}: adjacent codes leave a gap of {-tu['overlap'] / 1e6:.1f} MHz")
    return rows, failures


# NGSPICE CHECK

def ngspice_peaks(t, fp, fs, q, ngspice="ngspice"):
    """Peaks of the differential impedance of the same tank built from transformer.spice."""
    deck = f"""tank ac check
.include {TRANSFORMER}
X1 p1 p2 0 s1 s2 0 transformer lp={t.lp:.6e} ls={t.ls:.6e} k={t.k} fp={fp:.6e} fs={fs:.6e} q={q}
Cp p1 p2 {t.cp:.6e}
Cs s1 s2 {t.cs:.6e}
I1 p2 p1 dc 0 ac 1
.control
set num_threads=1
ac dec 4000 5g 100g
let zp = mag(v(p1)-v(p2))
let gr = real((v(s1)-v(s2))/(v(p1)-v(p2)))
meas ac f1 max_at zp from=5g to={math.sqrt(resonances(t)[0] * resonances(t)[1]) / (2 * math.pi):.6e}
meas ac z1 max zp from=5g to={math.sqrt(resonances(t)[0] * resonances(t)[1]) / (2 * math.pi):.6e}
meas ac f3 max_at zp from={math.sqrt(resonances(t)[0] * resonances(t)[1]) / (2 * math.pi):.6e} to=100g
meas ac z3 max zp from={math.sqrt(resonances(t)[0] * resonances(t)[1]) / (2 * math.pi):.6e} to=100g
echo "f1 = $&f1"
echo "z1 = $&z1"
echo "f3 = $&f3"
echo "z3 = $&z3"
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="tank_") as folder:
        path = os.path.join(folder, "tank.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        try:
            run = subprocess.run([ngspice, "-b", path], cwd=folder, capture_output=True,
                                 text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise TankError(f"ngspice did not run: {error}") from error
    text = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"\berror\b", text, re.I):
        raise TankError(f"ngspice failed (exit {run.returncode}):\n{text[-2000:]}")
    values = {}
    for name in ("f1", "z1", "f3", "z3"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise TankError(f"ngspice printed no {name}:\n{text[-2000:]}")
        values[name] = float(match.group(1))
    return values


def compare_with_ngspice(d, inputs, ngspice="ngspice"):
    tol = inputs["target"]["tolerance_pct"] / 100
    rows, failures = [], []
    for code, high in ((0, True), (8, True), (15, False)):
        t = tank_of(d, inputs, code, high, lossy=True)
        peaks = impedance_peaks(t)
        sim = ngspice_peaks(t, d.fp, d.fs, d.q, ngspice)
        pairs = [("f1", peaks[0][0], sim["f1"]), ("f3", peaks[-1][0], sim["f3"]),
                 ("r1", peaks[0][1], sim["z1"]), ("r3", peaks[-1][1], sim["z3"])]
        for name, calc, spice in pairs:
            error = spice / calc - 1
            limit = tol if name.startswith("f") else 4 * tol
            rows.append((code, high, name, calc, spice, error))
            if abs(error) > limit:
                failures.append(f"code {code}: {name} equations {calc:.5g}, ngspice {spice:.5g}")
    return rows, failures


# REPORT

def report(inputs, ngspice="ngspice", out=sys.stdout):
    d = design(inputs)
    failures = []
    p = lambda *a: print(*a, file=out)

    p("Tank (differential values)")
    p(f"  k {d.k:.3f}  Lp {d.lp * 1e12:.1f} pH  Ls {d.ls * 1e12:.2f} pH  q {d.q:g}")
    p(f"  own resonances at code 8: fp {d.fp / 1e9:.2f} GHz  fs {d.fs / 1e9:.2f} GHz")
    p(f"  primary cmim: fixed {d.cp_extra * 1e15:.2f} fF, LSB {d.cp_unit * 1e15:.3f} fF"
      f"  (per side {2 * d.cp_extra * 1e15:.2f} / {2 * d.cp_unit * 1e15:.3f} fF)")
    p(f"  secondary cmim: fixed {d.cs_extra * 1e15:.1f} fF, LSB {d.cs_unit * 1e15:.2f} fF"
      f"  (per side {2 * d.cs_extra * 1e15:.1f} / {2 * d.cs_unit * 1e15:.2f} fF)")
    p(f"  varactor gate area {d.var_area:.1f} um^2 per side")
    p("")
    p("States at tt (lossy; f1, f3: lossless resonances, fosc: f1 times the measured pull)")
    p("  code vtune   f1 GHz   f3 GHz  f3/fosc  R1 ohm  R3 ohm  R3/R1  gain   Qeq1   Qeq3")
    for code, high in ((0, True), (0, False), (8, True), (15, True), (15, False)):
        s = state(d, inputs, code, high)
        p(f"  {code:4d} {'VCC' if high else '0':>5s} {s['f1'] / 1e9:8.3f} {s['f3'] / 1e9:8.3f}"
          f" {s['f3'] / s['f1'] / pull(inputs, code):8.3f} {s['r1']:7.1f} {s['r3']:7.1f} {s['r3'] / s['r1']:6.2f}"
          f" {s['gain']:5.3f} {s['qeq1']:6.2f} {s['qeq3']:6.2f}")
        if s["r3"] < s["r1"]:
            failures.append(f"code {code}: R3 under R1")
        if not 0.35 <= s["gain"] <= 0.45:
            failures.append(f"code {code}: gain {s['gain']:.3f} outside 0.35..0.45")
    p("")
    rows, bad = check_corners(d, inputs)
    failures += bad
    p("Tuning (fundamental)")
    p("  corner       f_min GHz  f_max GHz  overlap MHz  code-15 swing %")
    for name, tu in rows:
        p(f"  {name:11s} {tu['f_min'] / 1e9:10.3f} {tu['f_max'] / 1e9:10.3f}"
          f" {tu['overlap'] / 1e6:12.1f} {100 * tu['swing15']:16.2f}")
    tg = inputs["target"]
    p(f"  needed: f_min <= {tg['band_low_ghz'] * (1 - tg['margin_pct'] / 100):.3f},"
      f" f_max >= {tg['band_high_ghz'] * (1 + tg['margin_pct'] / 100):.3f} at every corner")
    p("")
    rows, bad = compare_with_ngspice(d, inputs, ngspice)
    failures += bad
    p("Equations against ngspice AC (same lumped tank, transformer.spice)")
    p("  code vtune  figure   equations      ngspice   error %")
    for code, high, name, calc, spice, error in rows:
        scale = 1e9 if name.startswith("f") else 1.0
        p(f"  {code:4d} {'VCC' if high else '0':>5s}  {name:6s} {calc / scale:11.4f} {spice / scale:12.4f}"
          f" {100 * error:9.3f}")
    p("")
    for failure in failures:
        p(f"FAIL {failure}")
    p("PASS" if not failures else f"{len(failures)} check(s) failed")
    return d, failures


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT_INPUTS
    try:
        _, failures = report(load_inputs(path))
    except TankError as error:
        print(f"ERROR {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
