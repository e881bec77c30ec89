#!/usr/bin/env python3
"""Phase noise at 1 MHz from the 60 GHz carrier. This is an estimate, and it assumes:

- Noise densities of the circuit at rest. ngspice .noise linearises the oscillator at its
  operating point, where it does not oscillate, so the cyclostationary noise of the switching
  pair is not weighted by a noise modulating function.
- Only noise that appears as a differential current across the collectors. Noise that reaches the
  phase through the common mode (tail current noise near 2 f0, flicker upconversion through the
  tail and the varactor) is left out, so the figure is optimistic by that amount.
- An ISF from 5 fC differential pulses across the collectors, 2 ps wide, phase read at the bases
  against a reference run. The ISF of a symmetric pair has odd harmonics only, so flicker noise
  at the offset enters through c0 alone, which symmetry keeps near zero.
- Three times the phase of the fundamental at the 60 GHz output, so +20 log10(3).
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from kokako import bench, measure  # noqa: E402
from kokako.measure import MeasureError  # noqa: E402

PHASES = 16                # injections, one at each sixteenth of a period
CHARGE = 5e-15             # differential charge a pulse, a few % of the tank's swing charge
PULSE = 2e-12              # pulse width, 4% of a period
T_SETTLE = 2.5e-9          # from the kick until the amplitude is within 5% of its final value
F_LOWEST = 18e9            # sets the length of the reference run
SPACING_PERIODS = 6        # periods between injections, so the amplitude disturbance dies out
WINDOW_PERIODS = 1.5       # crossings averaged before and after each injection
STEP = 0.6e-12             # largest step, though the error control keeps it near 0.4 ps
OFFSET = 1e6
HARMONICS = 5
OUTPUT_HARMONIC = 3
BANK, VTUNE = 8, 0.6

CIRCUIT = """
.include $ROOT/spice/osc.spice
.include $ROOT/benches/loads/mixer_quad.spice
.include $ROOT/benches/loads/divider_input.spice
Vcc vcc 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 100k
Xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias
Vb0 b0 0 {vdd*(bank-2*floor(bank/2))}
Vb1 b1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vb2 b2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
Vb3 b3 0 {vdd*floor(bank/8)}
Vt vtune 0 {vtune}
Vgain gain_src 0 {vdd}
Rgain0 gain_src g0 50
Rgain1 gain_src g1 50
Rgain2 gain_src g2 50
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vcc vcc 0 osc
Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad
Xdiv bp bn vcc 0 divider_input
"""

# The transient starts from the operating point with en high, so the pair has its current
# when the 1 mV kick comes. The injection source is in both runs, and the runs stay identical
# up to the first pulse.
TRANSIENT = """
Ven en 0 {{vdd}}
Ikp 0 cp pulse(0 16u 20p 1p 1p 10p 1)
Ikn cn 0 pulse(0 16u 20p 1p 1p 10p 1)
Iinj cp cn pwl({pulses})
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(bp) v(bn)
tran {step} {stop} 0 {step}
let vb = v(bp) - v(bn)
wrdata {name}.txt vb
.endc
.end
"""

# KLU breaks .noise, so the deck keeps the default solver
NOISE = """
Ven en 0 {{vdd}}
Iinj cp cn dc 0 ac 1
.control
set num_threads=1
op
{lines}
.endc
.end
"""


# MEASUREMENT

def crossing_phases(reference, perturbed, period):
    """Phase of each rising crossing of the perturbed run against the same crossing of the
    reference run, in rad. A crossing that comes early has a positive phase."""
    reference = np.asarray(reference, dtype=float)
    perturbed = np.asarray(perturbed, dtype=float)
    if not period > 0:
        raise MeasureError(f"period {period!r} is not positive")
    count = min(len(reference), len(perturbed))
    if reference.ndim != 1 or perturbed.ndim != 1 or count < 2:
        raise MeasureError("need at least two crossings in each run")
    reference, perturbed = reference[:count], perturbed[:count]
    for crossings in (reference, perturbed):
        intervals = np.diff(crossings) / period
        if np.any(intervals < 0.75) or np.any(intervals > 1.25):
            raise MeasureError("a crossing interval is more than 25% off the period")
    lag = perturbed - reference
    if np.max(np.abs(lag)) > 0.25 * period:
        raise MeasureError("the perturbed run slipped by more than a quarter period")
    return reference, -2 * np.pi * lag / period


def phase_steps(reference, perturbed, injections, period, spacing=SPACING_PERIODS,
                window=WINDOW_PERIODS):
    """Phase step made by each injection, and the phase of the waveform at which it came (rad).

    The step is the mean crossing phase in the last window before the next injection less the
    mean in the window just before this one. The injection phase is measured from the last
    rising crossing of the perturbed run before it.
    """
    injections = np.asarray(injections, dtype=float)
    if len(injections) == 0:
        raise MeasureError("no injections")
    if np.any(np.diff(injections) < spacing * period * 0.99):
        raise MeasureError("injections closer than the spacing")
    times, phases = crossing_phases(reference, perturbed, period)
    perturbed = np.asarray(perturbed, dtype=float)
    steps, angles = [], []
    for start in injections:
        before = (times > start - window * period) & (times < start)
        after = ((times > start + (spacing - window - 0.5) * period)
                 & (times < start + (spacing - 0.5) * period))
        if not (np.any(before) and np.any(after)):
            raise MeasureError(f"too few crossings around the injection at {start:g} s")
        steps.append(phases[after].mean() - phases[before].mean())
        last = perturbed[perturbed < start][-1]
        angles.append(2 * np.pi * (start - last) / period)
    return np.array(steps), np.array(angles)


def isf_coefficients(angles, values, harmonics=HARMONICS):
    """Least-squares Fourier series of samples at the given angles.

    Returns c0 and the amplitudes c1..cH of values = c0 + sum cn cos(n x + theta_n).
    """
    angles = np.asarray(angles, dtype=float)
    values = np.asarray(values, dtype=float)
    if angles.shape != values.shape or angles.ndim != 1:
        raise MeasureError("angles and values differ in shape")
    if len(values) < 2 * harmonics + 1:
        raise MeasureError(f"{len(values)} samples cannot give {harmonics} harmonics")
    if not (np.all(np.isfinite(angles)) and np.all(np.isfinite(values))):
        raise MeasureError("a sample is not finite")
    columns = [np.ones_like(angles)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angles), np.sin(order * angles)]
    basis = np.column_stack(columns)
    if np.linalg.cond(basis) > 1e3:
        raise MeasureError("the angles do not spread over the period")
    solution = np.linalg.lstsq(basis, values, rcond=None)[0]
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    return float(solution[0]), amplitudes


def ssb_phase_noise(c0, amplitudes, low_density, densities, offset):
    """L(offset) in dBc/Hz at the fundamental (Hajimiri and Lee, eq. 20 in one-sided densities).

    c0 and amplitudes are the ISF coefficients in rad/C, densities the one-sided current noise
    densities in A^2/Hz at the offset and at each harmonic of f0.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if len(densities) != len(amplitudes):
        raise MeasureError(f"{len(densities)} densities for {len(amplitudes)} harmonics")
    if not offset > 0:
        raise MeasureError(f"offset {offset!r} is not positive")
    if not (low_density >= 0 and np.all(densities >= 0)):
        raise MeasureError("a noise density is negative or not a number")
    phase_density = c0 ** 2 * low_density + np.sum(amplitudes ** 2 / 2 * densities)
    phase_density /= (2 * math.pi * offset) ** 2
    if not phase_density > 0:
        raise MeasureError("no phase noise: the ISF or the densities are zero")
    return 10 * math.log10(phase_density / 2)


def read_densities(path, count):
    """Current noise densities (A^2/Hz) echoed as 'density_N = value' in A/sqrt(Hz)."""
    densities = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.startswith("density_"):
                    continue
                name, _, value = line.partition("=")
                try:
                    densities[int(name.strip()[len("density_"):])] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: garbled line '{line.strip()}'") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if sorted(densities) != list(range(count)):
        raise MeasureError(f"{path}: needs density_0 to density_{count - 1}")
    values = np.array([densities[index] for index in range(count)])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{path}: a density is not a positive number")
    return values ** 2


# SIMULATION

def pulse_list(times):
    if len(times) == 0:
        return "0 0 1 0"
    current = CHARGE / (PULSE - 0.2e-12)
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + 0.2e-12:.6e} {current:.6e}",
                   f"{start + PULSE - 0.2e-12:.6e} {current:.6e}", f"{start + PULSE:.6e} 0"]
    return " ".join(points)


def transient(env, name, pulses, stop):
    folder = env["SIGNOFF_DIR"]
    path = os.path.join(folder, f"{name}.body")
    with open(path, "w") as handle:
        handle.write(CIRCUIT + TRANSIENT.format(pulses=pulse_list(pulses), step=f"{STEP:.3e}",
                                                stop=f"{stop:.6e}", name=name))
    bench.write_deck(os.path.join(folder, f"{name}.sp"), path, env, {"bank": BANK, "vtune": VTUNE})
    bench.run_ngspice(folder, f"{name}.sp", f"{name}.log")
    waves = measure.read_wrdata(os.path.join(folder, f"{name}.txt"))
    return measure.column(waves, "time"), measure.column(waves, "vb")


def noise_densities(env, frequencies):
    folder = env["SIGNOFF_DIR"]
    lines = []
    for index, frequency in enumerate(frequencies):
        # a one-point vector can't be indexed in echo, so take its mean
        lines += [f"noise v(cp,cn) Iinj lin 1 {frequency:.6e} {frequency:.6e}",
                  "let density = mean(inoise_spectrum)",
                  f"echo \"density_{index} = $&density\"",
                  "destroy all"]
    path = os.path.join(folder, "noise.body")
    with open(path, "w") as handle:
        handle.write(CIRCUIT + NOISE.format(lines="\n".join(lines)))
    bench.write_deck(os.path.join(folder, "noise.sp"), path, env, {"bank": BANK, "vtune": VTUNE})
    bench.run_ngspice(folder, "noise.sp", "noise.log")
    return read_densities(os.path.join(folder, "noise.log"), len(frequencies))


def main():
    try:
        env = bench.environment()

        # reference, long enough for the injections at the lowest fundamental
        stop = T_SETTLE + (PHASES * (SPACING_PERIODS + 1 / PHASES) + SPACING_PERIODS + 3) / F_LOWEST
        t_ref, v_ref = transient(env, "reference", [], stop)
        f0 = measure.base_frequency(t_ref, v_ref, t_from=T_SETTLE - 1e-9, t_to=T_SETTLE)
        period = 1 / f0
        last = measure.rising_crossings(t_ref, v_ref, t_from=T_SETTLE - 1e-9, t_to=T_SETTLE)[-1]

        # one pulse every SPACING_PERIODS periods, each a sixteenth of a period later
        first = last + 3 * period
        injections = [first + k * (SPACING_PERIODS + 1 / PHASES) * period for k in range(PHASES)]
        stop = injections[-1] + (SPACING_PERIODS + 0.5) * period
        if stop > t_ref[-1]:
            raise MeasureError(f"fundamental {f0:g} Hz is below {F_LOWEST:g} Hz")
        t_hit, v_hit = transient(env, "injected", injections, stop)
        reference = measure.rising_crossings(t_ref, v_ref, t_from=T_SETTLE - 1e-9, t_to=stop)
        perturbed = measure.rising_crossings(t_hit, v_hit, t_from=T_SETTLE - 1e-9, t_to=stop)
        steps, angles = phase_steps(reference, perturbed, injections, period)
        sensitivity = steps / CHARGE
        c0, amplitudes = isf_coefficients(angles, sensitivity)

        frequencies = [OFFSET] + [order * f0 for order in range(1, HARMONICS + 1)]
        densities = noise_densities(env, frequencies)
        pn = ssb_phase_noise(c0, amplitudes, densities[0], densities[1:], OFFSET)
        pn += 20 * math.log10(OUTPUT_HARMONIC)
    except MeasureError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    for angle, value in zip(angles, sensitivity):
        print(f"isf at {math.degrees(angle):6.1f} deg: {value * 1e-15:+.5f} rad/fC", file=sys.stderr)
    print(f"isf c0 {c0 * 1e-15:.4g}, c1..c{HARMONICS} "
          + " ".join(f"{value * 1e-15:.4g}" for value in amplitudes) + " rad/fC", file=sys.stderr)
    print("noise densities (A/sqrt(Hz)) at the offset and m*f0: "
          + " ".join(f"{value:.3g}" for value in np.sqrt(densities)), file=sys.stderr)
    print(f"f_osc_ghz = {f0 / 1e9:.6g}")
    print(f"isf_rms_rad_per_fc = {math.sqrt(c0 ** 2 + np.sum(amplitudes ** 2) / 2) * 1e-15:.6g}")
    print(f"pn_1mhz_dbc = {pn:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
