#!/usr/bin/env python3
"""Phase noise estimate at 1 MHz from the 60 GHz carrier: impulse sensitivity by charge injection
in transient, and stationary noise densities from .noise at the operating point."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from kokako import bench, measure  # noqa: E402
from kokako.measure import MeasureError  # noqa: E402

PHASES = 16                # injection points over one period
CHARGE = 5e-15             # injected differential charge, well under the tank's swing charge
T_SETTLE = 6e-9            # from en to the first injection
SPACING_PERIODS = 10       # periods between injections, so each amplitude disturbance dies out
OFFSET = 1e6
HARMONICS = 5
BANK, VTUNE = 8, 0.6

CIRCUIT = """
.include $ROOT/spice/osc.spice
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
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail vbb vcc 0 osc
Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Cdp dp 0 30f
Cdn dn 0 30f
Xdiv bp bn vcc 0 divider_input
"""

TRANSIENT = """
Ven en_src 0 pwl(0 0 0.1n 0 0.15n {{vdd}})
Ren en_src en 50
Ikp 0 cp pulse(0 2u 0.1n 1p 1p 10p 1)
Ikn cn 0 pulse(0 2u 0.1n 1p 1p 10p 1)
Iinj cp cn pwl({pulses})
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(bp) v(bn)
tran 0.2p {stop} 0 0.2p
let vb = v(bp) - v(bn)
wrdata {name}.txt vb
.endc
.end
"""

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


def pulse_list(times, width=2e-12):
    if not times:
        return "0 0 1 0"
    current = CHARGE / width
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + 0.2e-12:.6e} {current:.6e}",
                   f"{start + width - 0.2e-12:.6e} {current:.6e}", f"{start + width:.6e} 0"]
    return " ".join(points)


def transient(env, name, pulses, stop):
    folder = env["SIGNOFF_DIR"]
    path = os.path.join(folder, f"{name}.body")
    with open(path, "w") as handle:
        handle.write(CIRCUIT + TRANSIENT.format(pulses=pulse_list(pulses), stop=f"{stop:.6e}", name=name))
    bench.write_deck(os.path.join(folder, f"{name}.sp"), path, env, {"bank": BANK, "vtune": VTUNE})
    bench.run_ngspice(folder, f"{name}.sp", f"{name}.log")
    waves = measure.read_wrdata(os.path.join(folder, f"{name}.txt"))
    return measure.column(waves, "time"), measure.column(waves, "vb")


def noise_densities(env, frequencies):
    folder = env["SIGNOFF_DIR"]
    lines = []
    for index, frequency in enumerate(frequencies):
        lines.append(f"noise v(cp,cn) Iinj lin 1 {frequency:.6e} {frequency:.6e}")
        lines.append(f"echo \"density_{index} = $&noise1.inoise_spectrum[0]\"")
        lines.append("destroy all")
    path = os.path.join(folder, "noise.body")
    with open(path, "w") as handle:
        handle.write(CIRCUIT + NOISE.format(lines="\n".join(lines)))
    bench.write_deck(os.path.join(folder, "noise.sp"), path, env, {"bank": BANK, "vtune": VTUNE})
    bench.run_ngspice(folder, "noise.sp", "noise.log")
    densities = {}
    with open(os.path.join(folder, "noise.log")) as handle:
        for line in handle:
            if line.startswith("density_"):
                name, value = line.split("=")
                densities[int(name.split("_")[1])] = float(value)
    if sorted(densities) != list(range(len(frequencies))):
        raise MeasureError("noise.log lacks a density")
    # inoise_spectrum is in A/sqrt(Hz)
    return [densities[index] ** 2 for index in range(len(frequencies))]


def sensitivity(t_ref, v_ref, t_hit, v_hit, injections, period):
    """Phase step per injected charge (rad/C) at each injection."""
    ref = measure.rising_crossings(t_ref, v_ref, t_from=injections[0] - 3 * period)
    hit = measure.rising_crossings(t_hit, v_hit, t_from=injections[0] - 3 * period)
    count = min(len(ref), len(hit))
    if count < len(injections) * SPACING_PERIODS:
        raise MeasureError("too few crossings after the first injection")
    ref, hit = ref[:count], hit[:count]
    if np.max(np.abs(hit - ref)) > 0.25 * period:
        raise MeasureError("perturbed run slipped by more than a quarter period")
    lag = -2 * np.pi * (hit - ref) / period
    steps = []
    for start in injections:
        before = lag[(ref > start - 2.5 * period) & (ref < start)]
        after = lag[(ref > start + (SPACING_PERIODS - 2.5) * period)
                    & (ref < start + (SPACING_PERIODS - 0.5) * period)]
        if len(before) == 0 or len(after) == 0:
            raise MeasureError("no crossings around an injection")
        steps.append((after.mean() - before.mean()) / CHARGE)
    return np.array(steps)


def phase_noise(steps, densities, low_density):
    """Single-sideband phase noise at OFFSET, in dBc/Hz at the fundamental."""
    coefficients = np.fft.rfft(steps) / len(steps)
    noise = abs(coefficients[0]) ** 2 * low_density
    for order in range(1, HARMONICS + 1):
        c = 2 * abs(coefficients[order])
        noise += c ** 2 / 2 * densities[order - 1]
    return 10 * math.log10(noise / (2 * (2 * math.pi * OFFSET) ** 2))


def main():
    try:
        env = bench.environment()
        # the reference run is long enough for any fundamental above 16 GHz
        stop = T_SETTLE + (PHASES + 1) * (SPACING_PERIODS + 1) / 16e9
        t_ref, v_ref = transient(env, "reference", [], stop)
        f0 = measure.base_frequency(t_ref, v_ref, t_from=T_SETTLE, t_to=T_SETTLE + 1e-9)
        period = 1 / f0
        start = measure.rising_crossings(t_ref, v_ref, t_from=T_SETTLE)[0]
        injections = [start + k * (SPACING_PERIODS * period) + (k / PHASES) * period
                      for k in range(PHASES)]
        t_hit, v_hit = transient(env, "injected", injections, stop)
        steps = sensitivity(t_ref, v_ref, t_hit, v_hit, injections, period)
        frequencies = [OFFSET] + [order * f0 for order in range(1, HARMONICS + 1)]
        densities = noise_densities(env, frequencies)
        pn = phase_noise(steps, densities[1:], densities[0]) + 20 * math.log10(3)
    except MeasureError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1
    print(f"f_osc_ghz = {f0 / 1e9:.6g}")
    print(f"isf_rms_rad_per_fc = {np.sqrt(np.mean(steps ** 2)) * 1e-15:.6g}")
    print(f"pn_1mhz_dbc = {pn:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
