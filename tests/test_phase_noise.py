import importlib.util
import math

import numpy as np
import pytest

from kokako import measure
from kokako.measure import MeasureError

CASES = "tests/cases"
F0 = 20e9
T = 1 / F0

spec = importlib.util.spec_from_file_location("phase_noise", "benches/phase_noise.py")
phase_noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phase_noise)


def stepped_sine(steps, injections, stop, step=0.25e-12):
    """A 20 GHz sine whose phase jumps by steps[k] at injections[k]."""
    t = np.arange(0, stop, step)
    phase = np.zeros_like(t)
    for size, start in zip(steps, injections):
        phase += size * (t >= start)
    return t, 0.15 * np.sin(2 * np.pi * F0 * t + phase)


# PHASE FROM ZERO CROSSINGS

def test_early_crossings_have_positive_phase():
    reference = np.arange(10) * T
    perturbed = reference.copy()
    perturbed[5:] -= 0.01 * T
    times, phases = phase_noise.crossing_phases(reference, perturbed, T)
    assert phases[:5] == pytest.approx(0, abs=1e-12)
    assert phases[5:] == pytest.approx(2 * np.pi * 0.01, rel=1e-9)


def test_phase_steps_of_known_sine():
    injections = [1e-9 + T / 32 + k * (8 + 1 / 16) * T for k in range(4)]
    known = [0.05, -0.02, 0.03, -0.04]
    stop = injections[-1] + 9 * T
    t, v = stepped_sine(known, injections, stop)
    t_ref, v_ref = stepped_sine([], [], stop)
    perturbed = measure.rising_crossings(t, v, t_from=0.5e-9)
    reference = measure.rising_crossings(t_ref, v_ref, t_from=0.5e-9)
    steps, angles = phase_noise.phase_steps(reference, perturbed, injections, T)
    assert steps == pytest.approx(known, abs=1e-4)
    # each injection comes a sixteenth of a period later on the waveform, plus the phase so far
    expected = 2 * np.pi * (1 / 32 + np.arange(4) / 16) + np.cumsum([0] + known[:-1])
    assert angles == pytest.approx(expected, abs=5e-3)


def test_phase_steps_need_crossings_around_each_injection():
    injections = [1e-9, 1e-9 + 8 * T]
    stop = injections[-1] + 3 * T
    t, v = stepped_sine([0.01, 0.01], injections, stop)
    t_ref, v_ref = stepped_sine([], [], stop)
    with pytest.raises(MeasureError):
        phase_noise.phase_steps(measure.rising_crossings(t_ref, v_ref),
                                measure.rising_crossings(t, v), injections, T)


def test_missing_crossing_fails():
    reference = np.arange(30) * T
    with pytest.raises(MeasureError):
        phase_noise.crossing_phases(reference, np.delete(reference, 12), T)


def test_slip_fails():
    reference = np.arange(30) * T
    perturbed = reference + np.linspace(0, 0.3 * T, 30)
    with pytest.raises(MeasureError):
        phase_noise.crossing_phases(reference, perturbed, T)


@pytest.mark.parametrize("period", [0.0, -T, float("nan")])
def test_bad_period_fails(period):
    with pytest.raises(MeasureError):
        phase_noise.crossing_phases(np.arange(10) * T, np.arange(10) * T, period)


# ISF FOURIER COEFFICIENTS

def test_isf_coefficients_of_known_series():
    angles = 2 * np.pi * np.arange(16) / 16 + 0.03 * np.sin(np.arange(16))
    values = -0.2 + 1.5 * np.cos(angles + 0.4) + 0.6 * np.sin(3 * angles) + 0.1 * np.cos(5 * angles)
    c0, amplitudes = phase_noise.isf_coefficients(angles, values)
    assert c0 == pytest.approx(-0.2, abs=1e-9)
    assert amplitudes == pytest.approx([1.5, 0, 0.6, 0, 0.1], abs=1e-9)


def test_isf_coefficients_need_enough_samples():
    angles = 2 * np.pi * np.arange(8) / 8
    with pytest.raises(MeasureError):
        phase_noise.isf_coefficients(angles, np.cos(angles))


def test_isf_coefficients_need_spread_angles():
    angles = np.linspace(0, 0.5, 16)
    with pytest.raises(MeasureError):
        phase_noise.isf_coefficients(angles, np.cos(angles))


def test_isf_coefficients_reject_nan():
    angles = 2 * np.pi * np.arange(16) / 16
    values = np.cos(angles)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        phase_noise.isf_coefficients(angles, values)


# L(1 MHz)

def test_white_noise_matches_hajimiri_lee():
    # Gamma_rms^2 / q^2 = c1^2 / 2, so L = c1^2 / 2 * S / (2 * (2 pi f)^2), -95.96 dBc/Hz
    pn = phase_noise.ssb_phase_noise(0.0, [2e13, 0, 0], 5.0, [1e-22, 1e-22, 1e-22], 1e6)
    assert pn == pytest.approx(10 * math.log10(2e26 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2)), abs=1e-9)
    assert pn == pytest.approx(-95.96, abs=0.01)


def test_flicker_enters_through_c0():
    pn = phase_noise.ssb_phase_noise(-1e13, [0, 0], 4e-22, [1e-18, 1e-18], 1e6)
    assert pn == pytest.approx(10 * math.log10(1e26 * 4e-22 / (2 * (2 * math.pi * 1e6) ** 2)), abs=1e-9)


def test_each_harmonic_weights_its_own_density():
    low = phase_noise.ssb_phase_noise(0.0, [1e13, 1e13], 0.0, [1e-22, 0.0], 1e6)
    high = phase_noise.ssb_phase_noise(0.0, [1e13, 1e13], 0.0, [0.0, 1e-22], 1e6)
    both = phase_noise.ssb_phase_noise(0.0, [1e13, 1e13], 0.0, [1e-22, 1e-22], 1e6)
    assert low == pytest.approx(high)
    assert both == pytest.approx(low + 10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("densities", [[1e-22], [1e-22, -1e-22], [1e-22, float("nan")]])
def test_bad_densities_fail(densities):
    with pytest.raises(MeasureError):
        phase_noise.ssb_phase_noise(0.0, [1e13, 1e13], 1e-20, densities, 1e6)


def test_zero_noise_fails():
    with pytest.raises(MeasureError):
        phase_noise.ssb_phase_noise(0.0, [0.0, 0.0], 1e-20, [1e-22, 1e-22], 1e6)


# NOISE LOG

def test_read_densities_squares_the_echoed_values():
    densities = phase_noise.read_densities(f"{CASES}/noise_densities.log", 3)
    assert densities == pytest.approx([6.25e-22, 1e-22, 9e-24], rel=1e-9)


@pytest.mark.parametrize("name", ["noise_densities_garbled.log", "noise_densities_missing.log",
                                  "noise_densities_nan.log", "no_such_file.log"])
def test_read_densities_rejects_bad_logs(name):
    with pytest.raises(MeasureError):
        phase_noise.read_densities(f"{CASES}/{name}", 3)
