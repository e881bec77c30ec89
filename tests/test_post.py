import math

import numpy as np
import pytest

from kokako import bench, post
from kokako.measure import MeasureError

F0 = 20.16e9
CASES = "tests/cases"


def record(stop=4e-9, step=0.25e-12):
    return np.arange(0, stop, step)


def chain_waves(a1=0.010, a3=0.45, vce=None):
    t = record()
    w = 2 * np.pi * F0
    waves = {
        "time": t,
        "vb": 0.15 * np.sin(w * t),
        "lo": a1 * np.sin(w * t + 0.3) + a3 * np.sin(3 * w * t),
        "isupply": np.full_like(t, 30e-3),
    }
    for name, (mean, swing) in (vce or {"q1": (0.9, 0.4), "q2": (1.0, 0.2)}).items():
        waves[f"vce_{name}"] = mean + swing * np.sin(w * t)
    return waves


# CHAIN

def test_chain_known_answer():
    figures = post.chain_figures(chain_waves(), vdd=1.2, t_en=0.1e-9)
    assert figures["hrr_db"] == pytest.approx(20 * math.log10(0.45 / 0.010), abs=0.05)
    assert figures["lo_amp_mv"] == pytest.approx(450, rel=0.01)
    assert figures["power_mw"] == pytest.approx(36.0, rel=1e-6)
    assert figures["f_lo_ghz"] == pytest.approx(3 * F0 / 1e9, rel=1e-4)


def test_chain_rejection_sign():
    figures = post.chain_figures(chain_waves(a1=0.45, a3=0.010), vdd=1.2, t_en=0.1e-9)
    assert figures["hrr_db"] < -30


@pytest.mark.parametrize("order", [("q1", "q2"), ("q2", "q1")])
def test_vce_worst_in_both_orders(order):
    table = {"q1": (0.9, 0.4), "q2": (1.0, 0.2)}
    waves = chain_waves(vce={name: table[name] for name in order})
    figures = post.vce_figures(waves, t_from=0.1e-9)
    assert figures["vce_peak_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["vce_peak_device"] == "q1"
    assert figures["vce_min_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["vce_min_device"] == "q1"


def test_vce_needs_columns():
    waves = chain_waves()
    for name in [name for name in waves if name.startswith("vce_")]:
        del waves[name]
    with pytest.raises(MeasureError):
        post.vce_figures(waves, t_from=0.1e-9)


# SYSTEM

def system_waves(amplitude=0.42, done_at=30e-9, code=5, stop=34e-9):
    t = record(stop=stop, step=0.4e-12)
    w = 2 * np.pi * F0
    waves = {
        "time": t,
        "lo": amplitude * np.sin(3 * w * t) + 0.01 * np.sin(w * t),
        "tap": 0.2 * np.sin(w * t),
        "done": np.where(t > done_at, 1.2, 0.0),
    }
    for bit in range(3):
        waves[f"g{bit}"] = np.full_like(t, 1.2 * ((code >> bit) & 1))
    return waves


def test_system_known_answer():
    figures = post.system_figures(system_waves(), t_done_expected=33e-9)
    assert figures["lo_ratio"] == pytest.approx(3.0, abs=1e-3)
    assert figures["lo_amp_mv"] == pytest.approx(420, rel=0.01)
    assert figures["gain_code"] == 5
    assert figures["t_done_ns"] == pytest.approx(30.0, abs=0.01)


def test_system_fails_when_calibration_never_ends():
    with pytest.raises(MeasureError):
        post.system_figures(system_waves(done_at=40e-9), t_done_expected=33e-9)


def test_system_fails_when_late():
    with pytest.raises(MeasureError):
        post.system_figures(system_waves(done_at=33.5e-9), t_done_expected=33e-9)


# BAND EDGES

def test_band_edges_known_table():
    settings = bench.band_edges("tt", f"{CASES}/band_edges_small.toml")
    assert settings == [("low", 9, 0.0), ("high", 2, 1.2)]


@pytest.mark.parametrize("corner, name", [
    ("tt", "band_edges_missing_vtune.toml"),
    ("tt", "band_edges_garbled.toml"),
    ("slow_cold", "band_edges_small.toml"),
    ("fast_hot", "band_edges_small.toml"),
    ("tt", "no_such_table.toml"),
])
def test_band_edges_rejects_bad_tables(corner, name):
    with pytest.raises(MeasureError):
        bench.band_edges(corner, f"{CASES}/{name}")
