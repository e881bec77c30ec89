#!/usr/bin/env python3
"""Dual-resonance transformer tank of the 20 GHz oscillator.

Equations from Zong, Babaie and Staszewski, "A 60 GHz Frequency Generator Based
on a 20 GHz Oscillator and an Implicit Multiplier" (Section II.A, equations 1
to 4, and Section IV.A, equation 12).
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from kokako import fixtures  # noqa: E402

DEFAULT_INPUTS = os.path.join(HERE, "tank.toml")
TRANSFORMER = os.path.join(ROOT, "spice", "transformer.spice")
OSC = os.path.join(ROOT, "spice", "osc.spice")
PEX = os.path.join(ROOT, "build", "pex", "osc_core.spice")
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

def figures(t):
    """Resonances, impedance peaks, gain and Q_eq of a lossy tank."""
    wl, wh = resonances(t)
    peaks = impedance_peaks(t)
    return {
        "f1": wl / (2 * math.pi), "f3": wh / (2 * math.pi),
        "r1": peaks[0][1], "r3": peaks[-1][1],
        "peak1": peaks[0][0], "peak3": peaks[-1][0],
        "gain": abs(gain_eq12(wl, t)),
        "qeq1": q_eq(wl, t), "qeq3": q_eq(wh, t),
    }


def state(d, inputs, code, vtune_high, corner=None):
    return figures(tank_of(d, inputs, code, vtune_high, corner, lossy=True))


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

def run_ngspice(deck, name, ngspice="ngspice", spiceinit=None, timeout=120):
    """Run one deck in a temporary folder and return its output and the folder's files."""
    if shutil.which(ngspice) is None:
        raise TankError(f"{ngspice} not found")
    with tempfile.TemporaryDirectory(prefix="tank_") as folder:
        path = os.path.join(folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        if spiceinit:
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(spiceinit)
        try:
            run = subprocess.run([ngspice, "-b", path], cwd=folder, capture_output=True,
                                 text=True, timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise TankError(f"ngspice did not run: {error}") from error
        text = run.stdout + run.stderr
        if run.returncode != 0 or re.search(r"\berror\b|simulation interrupted|aborted", text, re.I):
            raise TankError(f"ngspice failed on {name} (exit {run.returncode}):\n{text[-2000:]}")
        files = {}
        for entry in os.listdir(folder):
            if entry.endswith(".txt"):
                with open(os.path.join(folder, entry)) as handle:
                    files[entry] = handle.read()
    return text, files


def ngspice_peaks(t, fp, fs, q, ngspice="ngspice"):
    """Peaks of the differential impedance of the same tank built from transformer.spice,
    and the gain at the lossless lower resonance."""
    low, high = resonances(t)
    middle = math.sqrt(low * high) / (2 * math.pi)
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
let gs = mag((v(s1)-v(s2))/(v(p1)-v(p2)))
meas ac f1 max_at zp from=5g to={middle:.6e}
meas ac z1 max zp from=5g to={middle:.6e}
meas ac f3 max_at zp from={middle:.6e} to=100g
meas ac z3 max zp from={middle:.6e} to=100g
meas ac g1 find gs at={low / (2 * math.pi):.6e}
echo "f1 = $&f1"
echo "z1 = $&z1"
echo "f3 = $&f3"
echo "z3 = $&z3"
echo "g1 = $&g1"
.endc
.end
"""
    text, _ = run_ngspice(deck, "tank", ngspice)
    values = {}
    for name in ("f1", "z1", "f3", "z3", "g1"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise TankError(f"ngspice printed no {name}:\n{text[-2000:]}")
        values[name] = float(match.group(1))
    return values


def compare_tank(t, fp, fs, q, tol, ngspice="ngspice"):
    """Rows (figure, equations, ngspice, error) and failures for one lossy tank."""
    calc = figures(t)
    sim = ngspice_peaks(t, fp, fs, q, ngspice)
    pairs = [("f1", calc["peak1"], sim["f1"]), ("f3", calc["peak3"], sim["f3"]),
             ("r1", calc["r1"], sim["z1"]), ("r3", calc["r3"], sim["z3"]),
             ("gain", calc["gain"], sim["g1"])]
    rows, failures = [], []
    for name, equations, spice in pairs:
        error = spice / equations - 1
        limit = tol if name.startswith("f") else 4 * tol
        rows.append((name, equations, spice, error))
        if abs(error) > limit:
            failures.append(f"{name} equations {equations:.5g}, ngspice {spice:.5g}")
    return rows, failures


def compare_with_ngspice(d, inputs, ngspice="ngspice"):
    tol = inputs["target"]["tolerance_pct"] / 100
    rows, failures = [], []
    for code, high in ((0, True), (8, True), (15, False)):
        t = tank_of(d, inputs, code, high, lossy=True)
        tank_rows, bad = compare_tank(t, d.fp, d.fs, d.q, tol, ngspice)
        rows += [(code, high, *row) for row in tank_rows]
        failures += [f"code {code}: {failure}" for failure in bad]
    return rows, failures


# BUILT TANK

CHECK_CODE = 8
CHECK_VDD = 1.2
CHECK_TEMP = 27
WINDING_LIMIT = 0.01          # fp, fs against the built windings' own resonances
PAIR_LEAST_CURRENT = 2e-3     # en low leaves the pair about 0.5 mA
SWEEP = (5e9, 100e9, 951)     # 100 MHz steps
TANK_PARAMETERS = ("lp", "ls", "k", "fp", "fs", "q")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
MODEL_LIBS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
              ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
              ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
LOADS = ("spice/bias.spice", "spice/transformer.spice", "spice/buffer.spice",
         "spice/driver.spice", "benches/loads/divider_input.spice",
         "benches/loads/mixer_quad.spice")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_tank_line(path=OSC):
    """Nodes and lp, ls, k, fp, fs, q (SI) of the Xtank line of the oscillator wrapper."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TankError(f"{path}: {error.strerror}") from error
    lines = [line for line in text.splitlines() if re.match(r"\s*xtank\s", line, re.I)]
    if len(lines) != 1:
        raise TankError(f"{path}: {len(lines)} Xtank lines, need exactly one")
    line = lines[0]
    words = line.split()
    nodes = words[1:7]
    if len(words) < 8 or words[7].lower() != "transformer" or any("=" in node for node in nodes):
        raise TankError(f"{path}: Xtank line is not six nodes and a transformer: {line.strip()}")
    pairs = {}
    for word in words[8:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise TankError(f"{path}: Xtank: garbled parameter {word!r}")
        pairs[key.lower()] = value
    values = {}
    for name in TANK_PARAMETERS:
        if name not in pairs:
            raise TankError(f"{path}: Xtank line has no {name}")
        try:
            values[name] = spice_number(pairs[name])
        except ValueError:
            raise TankError(f"{path}: Xtank {name}={pairs[name]} is not a number") from None
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise TankError(f"{path}: Xtank {name}={pairs[name]} must be positive")
    if values["k"] >= 1:
        raise TankError(f"{path}: Xtank k={pairs['k']} must lie under 1")
    return nodes, values


def capacitance(f, y):
    """Effective capacitance of an admittance: Im(Y) / w."""
    return np.imag(np.asarray(y)) / (2 * np.pi * np.asarray(f, dtype=float))


def crossing(f, g, what):
    """The one frequency in f where g crosses zero (linear between points)."""
    f, g = np.asarray(f, dtype=float), np.asarray(g, dtype=float)
    found = [i for i in range(len(f) - 1)
             if np.isfinite(g[i]) and np.isfinite(g[i + 1]) and (g[i] == 0 or g[i] * g[i + 1] < 0)]
    if len(found) != 1:
        raise TankError(f"{what}: {len(found)} solutions from {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz,"
                        " need exactly one")
    i = found[0]
    return float(f[i] - g[i] * (f[i + 1] - f[i]) / (g[i + 1] - g[i]))


def own_resonance(l, f, c):
    """A winding's own resonance with a capacitance c(f) sampled on f."""
    f = np.asarray(f, dtype=float)
    return crossing(f, f - 1 / (2 * np.pi * np.sqrt(l * np.asarray(c))), "own resonance")


def winding_failure(name, given, built, limit=WINDING_LIMIT):
    """Message if the osc.spice figure lies more than limit off the built resonance, else None."""
    error = given / built - 1
    if abs(error) <= limit:
        return None
    return (f"{name} {given / 1e9:.3f} GHz in osc.spice lies {100 * error:+.2f}% off the built"
            f" winding's own resonance {built / 1e9:.3f} GHz (limit {100 * limit:g}%)")


def tank_resonances(tank, f, cp, cs):
    """Lower and upper resonances with Cp and Cs taken at each resonance itself, and the
    lossless tanks that give them."""
    f = np.asarray(f, dtype=float)
    built = [replace(tank, cp=a, cs=b) for a, b in zip(cp, cs)]
    low = np.array([resonances(t)[0] for t in built]) / (2 * np.pi)
    high = np.array([resonances(t)[-1] for t in built]) / (2 * np.pi)
    f1 = crossing(f, f - low, "lower resonance")
    f3 = crossing(f, f - high, "upper resonance")
    at = lambda x, c: float(np.interp(x, f, c))
    return (f1, replace(tank, cp=at(f1, cp), cs=at(f1, cs)),
            f3, replace(tank, cp=at(f3, cp), cs=at(f3, cs)))


# OSCILLATOR CORE DECK

def kit_files():
    """The tt model libraries and the .spiceinit of the kit under $PDK_ROOT."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TankError("PDK_ROOT not set")
    base = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    libs = [(os.path.join(base, "models", name), section) for name, section in MODEL_LIBS]
    osdi = [os.path.join(base, "osdi", name) for name in OSDI]
    missing = [path for path, _ in libs if not os.path.isfile(path)]
    missing += [path for path in osdi if not os.path.isfile(path)]
    if missing:
        raise TankError(f"kit files missing: {', '.join(missing)}")
    spiceinit = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    spiceinit += [f"osdi {path}" for path in osdi]
    return "\n".join(f".lib {path} {section}" for path, section in libs), "\n".join(spiceinit) + "\n"


def open_wrapper(path=OSC):
    """The oscillator wrapper with its transformer replaced by DC feeds to the centre taps."""
    nodes, _ = read_tank_line(path)
    with open(path) as handle:
        text = handle.read()
    p1, p2, pct, s1, s2, sct = nodes
    # 1 H holds the bias and is open at 5 GHz and above.
    feeds = "\n".join(f"Lfeed{i} {a} {b} 1" for i, (a, b) in
                      enumerate(((p1, pct), (p2, pct), (s1, sct), (s2, sct))))
    return re.sub(r"^\s*xtank\s.*$", lambda _: feeds, text, count=1, flags=re.I | re.M), nodes


def core_deck(models, wrapper, nodes, pex=PEX, code=CHECK_CODE, vdd=CHECK_VDD):
    p1, p2, _, s1, s2, _ = nodes
    bits = "\n".join(f"Vb{b} b{b} 0 {vdd * ((code >> b) & 1)}" for b in range(4))
    includes = "\n".join(f".include {os.path.join(ROOT, path)}" for path in LOADS)
    start, stop, points = SWEEP
    return f"""tank check: extracted core at tt, code {code}, vtune {vdd / 2:g} V
{models}
.temp {CHECK_TEMP}
.include {pex}
{includes}
{wrapper}

* SUPPLIES AND BANK
Vcc vcc 0 {vdd}
{bits}
Vt vtune 0 {vdd / 2}

* BIAS NETWORK, ENABLED
{fixtures.bias(vdd)}

* CORE WITHOUT ITS TRANSFORMER
Vct vcc vct 0
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vct vcc 0 osc

* LOADS
{fixtures.collector_load(vdd)}
Xdiv bp bn vcc 0 divider_input

* DIFFERENTIAL PROBES, 1 A EACH
Iprimary cn cp dc 0 ac 1
Isecondary bn bp dc 0 ac 0

.control
set num_threads=1
op
let pair = vct#branch
echo "pair = $&pair"
ac lin {points} {start:g} {stop:g}
alter @isecondary[acmag]=1
alter @iprimary[acmag]=0
ac lin {points} {start:g} {stop:g}
set wr_vecnames
set wr_singlescale
wrdata ports.txt ac1.v(cp)-ac1.v(cn) ac2.v(bp)-ac2.v(bn)
.endc
.end
"""


def read_ports(text):
    """Frequency and the differential impedances at the primary and the secondary."""
    rows = [line.split() for line in text.splitlines()[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise TankError(f"port sweep garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 3 or not np.all(np.isfinite(data)):
        raise TankError(f"port sweep garbled: shape {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def built_capacitances(ngspice="ngspice", pex=PEX, osc=OSC):
    """Effective differential Cp(f) and Cs(f) of the extracted core with its loads, and the
    pair's current."""
    if shutil.which(ngspice) is None:
        raise TankError(f"{ngspice} not found")
    if not os.path.isfile(pex):
        raise TankError(f"{pex} missing: run make layout")
    models, spiceinit = kit_files()
    wrapper, nodes = open_wrapper(osc)
    text, files = run_ngspice(core_deck(models, wrapper, nodes, pex), "core", ngspice,
                              spiceinit, timeout=300)
    match = re.search(r"^pair = ([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise TankError(f"ngspice printed no pair current:\n{text[-2000:]}")
    pair = abs(float(match.group(1)))
    if pair < PAIR_LEAST_CURRENT:
        raise TankError(f"pair carries {pair * 1e3:.2f} mA: not biased")
    if "ports.txt" not in files:
        raise TankError(f"ngspice wrote no port sweep:\n{text[-2000:]}")
    f, zp, zs = read_ports(files["ports.txt"])
    cp, cs = capacitance(f, 1 / zp), capacitance(f, 1 / zs)
    for name, c in (("primary", cp), ("secondary", cs)):
        if np.any(c <= 0):
            bad = f[np.argmax(c <= 0)]
            raise TankError(f"{name} admittance is inductive at {bad / 1e9:.1f} GHz")
    return f, cp, cs, pair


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


def check_report(inputs, ngspice="ngspice", out=sys.stdout, pex=PEX, osc=OSC):
    """Equations of the tank that is built: osc.spice's windings with the extracted core's
    capacitances at code 8."""
    _, given = read_tank_line(osc)
    f, cp, cs, pair = built_capacitances(ngspice, pex, osc)
    lossless = Tank(given["lp"], given["ls"], 0.0, 0.0, given["k"])
    f1, low_tank, f3, high_tank = tank_resonances(lossless, f, cp, cs)
    tol = inputs["target"]["tolerance_pct"] / 100
    failures = []
    p = lambda *a: print(*a, file=out)

    p(f"Built tank: extracted core with buffer, driver and divider, tt, {CHECK_VDD:g} V,"
      f" {CHECK_TEMP} C, code {CHECK_CODE}, vtune {CHECK_VDD / 2:g} V")
    p(f"  osc.spice: Lp {given['lp'] * 1e12:.2f} pH  Ls {given['ls'] * 1e12:.2f} pH  k {given['k']:.3f}"
      f"  fp {given['fp'] / 1e9:.3f} GHz  fs {given['fs'] / 1e9:.3f} GHz  q {given['q']:g}")
    p(f"  pair current {pair * 1e3:.2f} mA")
    p("  differential capacitance    at f1     at f3")
    p(f"  Cp fF                   {low_tank.cp * 1e15:9.2f} {high_tank.cp * 1e15:9.2f}")
    p(f"  Cs fF                   {low_tank.cs * 1e15:9.1f} {high_tank.cs * 1e15:9.1f}")
    p("")

    # RESONANCES
    low = figures(losses(low_tank, given["fp"], given["fs"], given["q"]))
    high = figures(losses(high_tank, given["fp"], given["fs"], given["q"]))
    p("Resonances (lossless, Cp and Cs taken at each)")
    p(f"  lower f1 {f1 / 1e9:.3f} GHz  upper f3 {f3 / 1e9:.3f} GHz  f3/f1 {f3 / f1:.4f}")
    p(f"  R1 {low['r1']:.1f} ohm  R3 {high['r3']:.1f} ohm  gain at f1 {low['gain']:.3f}"
      f"  Qeq1 {low['qeq1']:.2f}  Qeq3 {high['qeq3']:.2f}")
    p("")

    # EQUATIONS AGAINST NGSPICE
    p("Equations against ngspice AC (same lumped tank, transformer.spice)")
    p("  C at  figure   equations      ngspice   error %")
    for label, t in (("f1", low_tank), ("f3", high_tank)):
        rows, bad = compare_tank(losses(t, given["fp"], given["fs"], given["q"]),
                                 given["fp"], given["fs"], given["q"], tol, ngspice)
        failures += [f"C at {label}: {failure}" for failure in bad]
        for name, calc, spice, error in rows:
            scale = 1e9 if name.startswith("f") else 1.0
            p(f"  {label:4s}  {name:6s} {calc / scale:11.4f} {spice / scale:12.4f} {100 * error:9.3f}")
    p("")

    # OWN RESONANCES OF THE WINDINGS
    # Each winding is taken with its capacitance at its own resonance, where Q = q in
    # transformer.spice. The values with Cp and Cs at f1 and f3 are shown for reference.
    own = {"fp": own_resonance(given["lp"], f, cp), "fs": own_resonance(given["ls"], f, cs)}
    p("Windings' own resonances against osc.spice")
    p("  figure  osc.spice GHz  built GHz  error %   C at f1 GHz  C at f3 GHz")
    for name, l, c1, c3 in (("fp", given["lp"], low_tank.cp, high_tank.cp),
                            ("fs", given["ls"], low_tank.cs, high_tank.cs)):
        at1 = 1 / (2 * math.pi * math.sqrt(l * c1))
        at3 = 1 / (2 * math.pi * math.sqrt(l * c3))
        p(f"  {name:6s}  {given[name] / 1e9:13.3f} {own[name] / 1e9:10.3f}"
          f" {100 * (given[name] / own[name] - 1):8.2f} {at1 / 1e9:13.3f} {at3 / 1e9:12.3f}")
        failure = winding_failure(name, given[name], own[name])
        if failure:
            failures.append(failure)
    p("")
    for failure in failures:
        p(f"FAIL {failure}")
    p("PASS" if not failures else f"{len(failures)} check(s) failed")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(prog="tank.py")
    parser.add_argument("inputs", nargs="?", default=DEFAULT_INPUTS)
    parser.add_argument("--check", action="store_true",
                        help="check the tank of spice/osc.spice on the extracted core")
    args = parser.parse_args(argv[1:])
    try:
        inputs = load_inputs(args.inputs)
        if args.check:
            failures = check_report(inputs)
        else:
            _, failures = report(inputs)
    except TankError as error:
        print(f"ERROR {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
