import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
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
    assert cp_tt == pytest.approx(10e-15, rel=1e-9, abs=0)
    assert cp_slow / cp_tt == pytest.approx(1.13)


def test_design_covers_the_band_at_every_corner():
    inputs = tank.load_inputs()
    d = tank.design(inputs)
    rows, failures = tank.check_corners(d, inputs)
    assert failures == []
    assert {name for name, _ in rows} == {"tt", "slow_cold", "fast_hot"}
    assert tank.tuning(d, inputs)["swing15"] >= 0.023


def test_equations_agree_with_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not installed: the tank check can't run")
    inputs = tank.load_inputs()
    rows, failures = tank.compare_with_ngspice(tank.design(inputs), inputs)
    assert failures == []
    assert len(rows) == 15


# BUILT TANK

def test_tank_line_parsed():
    nodes, values = tank.read_tank_line(os.path.join(CASES, "tank_osc_line.spice"))
    assert nodes == ["cp", "cn", "vct", "bn", "bp", "vbb"]
    assert values["lp"] == pytest.approx(226e-12, rel=1e-9, abs=0)
    assert values["ls"] == pytest.approx(25.99e-12, rel=1e-9, abs=0)
    assert values["k"] == pytest.approx(0.6)
    assert values["fp"] == pytest.approx(46.24e9)
    assert values["fs"] == pytest.approx(21.43e9)
    assert values["q"] == pytest.approx(10.0)


def test_spice_numbers():
    assert tank.spice_number("1meg") == pytest.approx(1e6)
    assert tank.spice_number("2m") == pytest.approx(2e-3, abs=0)
    assert tank.spice_number("1.5e-12") == pytest.approx(1.5e-12, abs=0)
    assert tank.spice_number("226pH") == pytest.approx(226e-12, abs=0)
    with pytest.raises(ValueError):
        tank.spice_number("{lp}")


def test_garbled_tank_line_fails():
    with pytest.raises(tank.TankError, match="k=O.6"):
        tank.read_tank_line(os.path.join(CASES, "tank_osc_garbled.spice"))


def test_tank_line_without_fs_fails():
    with pytest.raises(tank.TankError, match="no fs"):
        tank.read_tank_line(os.path.join(CASES, "tank_osc_missing.spice"))


def test_missing_wrapper_fails():
    with pytest.raises(tank.TankError, match="tank_no_such_osc.spice"):
        tank.read_tank_line(os.path.join(CASES, "tank_no_such_osc.spice"))


def test_winding_resonance_against_osc_figure():
    lp, fp = 226e-12, 46.24e9
    f = np.linspace(5e9, 100e9, 951)
    exact = np.full_like(f, 1 / ((2 * math.pi * fp) ** 2 * lp))
    built = tank.own_resonance(lp, f, exact)
    assert built == pytest.approx(fp, rel=1e-9)
    assert tank.winding_failure("fp", fp, built) is None
    assert tank.winding_failure("fp", fp, tank.own_resonance(lp, f, exact * 1.005**2)) is None
    for scale in (1.02, 0.98):
        shifted = tank.own_resonance(lp, f, exact / scale**2)
        assert shifted == pytest.approx(fp * scale, rel=1e-9)
        assert "fp 46.240 GHz" in tank.winding_failure("fp", fp, shifted)
    assert tank.winding_failure("fp", fp, tank.own_resonance(lp, f, exact * 2)) is not None


def test_capacitance_of_an_admittance():
    f = np.array([20e9, 60e9])
    c = 52e-15
    y = 1e-3 + 2j * np.pi * f * c
    assert tank.capacitance(f, y) == pytest.approx([c, c], rel=1e-12, abs=0)
    assert tank.capacitance(f, 1e-3 + 2j * np.pi * f * 2 * c) != pytest.approx([c, c], rel=0.01, abs=0)
    assert np.all(tank.capacitance(f, 1 / (2j * np.pi * f * 100e-12)) < 0)


def test_flat_capacitances_give_the_lossless_resonances():
    t = tank.Tank(lp=226e-12, ls=25.99e-12, cp=0.0, cs=0.0, k=0.6)
    f = np.linspace(5e9, 100e9, 951)
    cp, cs = np.full_like(f, 52e-15), np.full_like(f, 2.155e-12)
    f1, low, f3, high = tank.tank_resonances(t, f, cp, cs)
    low_w, high_w = tank.resonances(replace(t, cp=52e-15, cs=2.155e-12))
    assert f1 == pytest.approx(low_w / (2 * math.pi), rel=1e-6)
    assert f3 == pytest.approx(high_w / (2 * math.pi), rel=1e-6)
    assert (low.cp, high.cs) == pytest.approx((52e-15, 2.155e-12), rel=1e-9, abs=0)


def test_two_solutions_fail():
    f = np.linspace(0.0, 4.0, 5)
    with pytest.raises(tank.TankError, match="2 solutions"):
        tank.crossing(f, np.array([-1.0, 1.0, 1.0, -1.0, -1.0]), "test")


def test_check_fails_without_ngspice():
    with pytest.raises(tank.TankError, match="ngspice_not_installed not found"):
        tank.built_capacitances(ngspice="ngspice_not_installed")


def test_check_fails_without_the_extracted_core():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not installed: the tank check can't run")
    with pytest.raises(tank.TankError, match="tank_no_such_pex.spice missing"):
        tank.built_capacitances(pex=os.path.join(CASES, "tank_no_such_pex.spice"))


def test_garbled_port_sweep_fails():
    with pytest.raises(tank.TankError, match="garbled"):
        tank.read_ports("frequency a b c d\n1e9 1 2 3\n2e9 1 2 3 4\n")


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
