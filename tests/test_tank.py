import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tank"))

import tank  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# KNOWN ANSWERS

def test_uncoupled_windings_resonate_alone():
    t = tank.Tank(lp=300e-12, ls=40e-12, cp=50e-15, cs=1.5e-12, k=1e-9)
    low, high = tank.resonances(t)
    assert high == pytest.approx(1 / math.sqrt(300e-12 * 50e-15), rel=1e-9)
    assert low == pytest.approx(1 / math.sqrt(40e-12 * 1.5e-12), rel=1e-9)
    assert abs(tank.gain_eq12(high, replace(t, k=0.0))) == 0.0


def test_hand_computed_point():
    # (1-k^2) Lp Cp Ls Cs w^4 - (Lp Cp + Ls Cs) w^2 + 1 = 0, solved by hand
    t = tank.Tank(lp=400e-12, ls=30e-12, cp=30e-15, cs=1.95e-12, k=0.6)
    low, high = tank.resonances(t)
    assert low / (2 * math.pi) == pytest.approx(19.986e9, rel=2e-4)
    assert high / (2 * math.pi) == pytest.approx(59.794e9, rel=2e-4)
    # -k sqrt(Ls/Lp) / (1 - as (1 - k^2)) with as = 0.92249
    assert tank.gain_eq12(low, t) == pytest.approx(-0.40115, rel=1e-3)


def test_lossless_tank_impedance_peaks_at_resonances():
    t = tank.Tank(lp=400e-12, ls=30e-12, cp=30e-15, cs=1.95e-12, k=0.6)
    lossy = tank.losses(t, 46e9, 21e9, 10)
    peaks = tank.impedance_peaks(lossy)
    assert len(peaks) == 2
    low, high = tank.resonances(t)
    assert peaks[0][0] == pytest.approx(low / (2 * math.pi), rel=0.01)
    assert peaks[1][0] == pytest.approx(high / (2 * math.pi), rel=0.01)


def test_ideal_tank_meets_its_targets():
    t = tank.ideal_tank(0.65, 3.0, 0.4, 300e-12, 20e9)
    low, high = tank.resonances(t)
    assert low / (2 * math.pi) == pytest.approx(20e9, rel=1e-9)
    assert high / low == pytest.approx(3.0, rel=1e-9)
    assert abs(tank.gain_eq12(low, t)) == pytest.approx(0.4, rel=1e-9)
    assert t.lp * t.cp < t.ls * t.cs


# CORNERS

def test_corner_factors_scale_each_group():
    inputs = tank.load_inputs()
    for key in inputs["parasitics"]:
        inputs["parasitics"][key] = 0.0
    d = tank.Design(lp=300e-12, ls=26e-12, k=0.65, q=10, cp_extra=100e-15, cp_unit=0.0,
                    cs_extra=1e-12, cs_unit=0.0, var_area=0.0)
    cp_tt, cs_tt = tank.capacitances(d, inputs, 0, True)
    cp_slow, cs_slow = tank.capacitances(d, inputs, 0, True, "slow_cold")
    cp_fast, _ = tank.capacitances(d, inputs, 0, True, "fast_hot")
    assert cp_slow / cp_tt == pytest.approx(1.10)
    assert cs_slow / cs_tt == pytest.approx(1.10)
    assert cp_fast / cp_tt == pytest.approx(0.90)
    f_tt = tank.f_low(d, inputs, 0, True)
    assert tank.f_low(d, inputs, 0, True, "slow_cold") == pytest.approx(f_tt / math.sqrt(1.1))

    inputs["parasitics"]["collector_se_ff"] = 20.0
    d = replace(d, cp_extra=0.0)
    cp_tt, _ = tank.capacitances(d, inputs, 0, True)
    cp_slow, _ = tank.capacitances(d, inputs, 0, True, "slow_cold")
    assert cp_tt == pytest.approx(10e-15)
    assert cp_slow / cp_tt == pytest.approx(1.13)


def test_design_covers_the_band_at_every_corner():
    inputs = tank.load_inputs()
    d = tank.design(inputs)
    rows, failures = tank.check_corners(d, inputs)
    assert failures == []
    assert {name for name, _ in rows} == {"tt", "slow_cold", "fast_hot"}
    assert tank.tuning(d, inputs)["swing15"] >= 0.023


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_equations_agree_with_ngspice():
    inputs = tank.load_inputs()
    rows, failures = tank.compare_with_ngspice(tank.design(inputs), inputs)
    assert failures == []
    assert len(rows) == 12


# BAD INPUTS

def test_missing_input_file_fails():
    with pytest.raises(tank.TankError, match="missing"):
        tank.load_inputs(os.path.join(CASES, "tank_no_such_file.toml"))


def test_garbled_input_file_fails():
    with pytest.raises(tank.TankError, match="unreadable"):
        tank.load_inputs(os.path.join(CASES, "tank_garbled.toml"))


def test_missing_key_fails():
    with pytest.raises(tank.TankError, match="collector_se_ff"):
        tank.load_inputs(os.path.join(CASES, "tank_missing_key.toml"))


def test_command_line_fails_on_bad_input():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tank", "tank.py"),
                          os.path.join(CASES, "tank_garbled.toml")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "ERROR" in run.stderr
