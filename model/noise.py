import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from model import loopgain  # noqa: E402

F_LOW = 10e3
F_HIGH = 40e6
POINTS_PER_DECADE = 20

SOURCES = ("pump_main", "pump_aux", "opamp", "r1", "r4", "varactor_gate", "oscillator")


# INTEGRATION

def integrated_jitter(f_hz, l_dbc, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    """RMS jitter in seconds of a single-sideband phase noise L(f) in dBc/Hz, integrated from f_low to f_high.

    L(f) is taken as a power law between the given points, and both
    sidebands are counted, so the phase variance is 2 times the integral of L.
    """
    f = np.asarray(f_hz, dtype=float)
    level = np.asarray(l_dbc, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or len(f) < 2:
        raise ValueError("phase noise needs matching frequency and level vectors of two points or more")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(level)):
        raise ValueError("phase noise holds a NaN or infinite value")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if not f_carrier > 0 or not 0 < f_low < f_high:
        raise ValueError("carrier and integration limits must be positive and ordered")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")

    # Clip the spectrum to the limits, interpolating the end points in log-log
    log_f = np.log(f)
    log_l = level * math.log(10) / 10
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate([[math.log(f_low)], log_f[inside], [math.log(f_high)]])
    values = np.interp(grid, log_f, log_l)

    total = 0.0
    for k in range(len(grid) - 1):
        f1, f2 = math.exp(grid[k]), math.exp(grid[k + 1])
        p1, p2 = math.exp(values[k]), math.exp(values[k + 1])
        slope = (values[k + 1] - values[k]) / (grid[k + 1] - grid[k])
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * (grid[k + 1] - grid[k])
        else:
            total += (p2 * f2 - p1 * f1) / (slope + 1)
    return math.sqrt(2 * total) / (2 * math.pi * f_carrier)


def budget_grid(f_low=F_LOW, f_high=F_HIGH, per_decade=POINTS_PER_DECADE):
    decades = math.log10(f_high / f_low)
    return np.geomspace(f_low, f_high, int(round(decades * per_decade)) + 1)


def interpolate_density(f_from, density, f_to):
    """Noise density at f_to, interpolated in log-log from a sweep."""
    f_from = np.asarray(f_from, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise density is zero, negative or not finite")
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(density)))


def windowed_density(f, sweep, density, duty, f_ref, harmonics=None):
    """Baseband density of a stationary noise passed only for duty of each reference period.

    A rectangular window of that duty has Fourier coefficients
    duty * sinc(k * duty), so the density at f gathers the source density at
    every |f - k f_ref| weighted by their squares. Beyond the sweep the
    source is taken at its last value, which adds the rest of the window's
    power, duty minus the sum over the harmonics used.
    """
    f = np.asarray(f, dtype=float)
    sweep = np.asarray(sweep, dtype=float)
    if not 0 < duty < 1:
        raise ValueError(f"the duty {duty} is not between 0 and 1")
    if harmonics is None:
        harmonics = int(sweep[-1] // f_ref)
    k = np.arange(-harmonics, harmonics + 1)
    weights = (duty * np.sinc(k * duty)) ** 2
    shifted = np.abs(f[:, None] - k[None, :] * f_ref)
    shifted = np.clip(shifted, sweep[0], sweep[-1])
    values = interpolate_density(sweep, density, shifted.ravel()).reshape(shifted.shape)
    return values @ weights + (duty - weights.sum()) * float(density[-1])


# OSCILLATOR

def oscillator_phase_noise(f, sensitivity, densities, f_carrier, sweep):
    """Phase noise density (rad^2/Hz, single-sided) of one injection port.

    sensitivity is the phase step per coulomb at each bias point of the
    cycle, and densities the port's noise current sweeps (A^2/Hz) there over
    the frequencies of sweep. Noise at the offset f is slow against the
    cycle, so it acts through the mean of the sensitivity weighted by its
    amplitude at each point. Noise near the carrier and its harmonics acts
    through the rest of the mean square, taken at the carrier.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(sensitivity, dtype=float)
    slow = np.array([interpolate_density(sweep, density, f) for density in densities])
    carrier = np.array([float(interpolate_density(sweep, density, f_carrier)) for density in densities])
    baseband = np.mean(h[:, None] * np.sqrt(slow), axis=0) ** 2
    folded = float(np.mean(h ** 2 * carrier) - np.mean(h * np.sqrt(carrier)) ** 2)
    return (baseband + folded) / (2 * math.pi * f) ** 2


# BUDGET

def budget(loop, duty, sweeps, ports, period):
    """Output phase noise by source (dBc/Hz) and jitter (ps) from F_LOW to F_HIGH.

    sweeps holds the noise sweep (frequencies, density) of each loop source
    by name: the pumps' output currents, the op-amp's input voltage, the
    short-circuit currents of R1 and R4, and the varactor gate's voltage.
    duty is the part of the reference period in which the pumps conduct.
    ports lists the oscillator's injection ports, each as its phase step per
    coulomb at the bias points of the cycle, the sweep frequencies and the
    port's noise current sweeps at those points. Each source is carried
    through the loop's transfer functions to the output.
    """
    f_carrier = loop.n / loop.t_ref
    f = budget_grid()
    s = 2j * math.pi * f
    error = 1 / (1 + loopgain.open_loop(loop, f))
    to_phase = np.abs(loopgain.vctrl_to_phase(loop, f)) ** 2 * np.abs(error) ** 2
    output_pole = 1 / (1 + s * loop.r4 * (loop.c4 + loop.c_vctrl))

    # SOURCES AT THE OUTPUT
    spectra = {}
    for name, node in (("pump_main", "main"), ("pump_aux", "aux")):
        sweep, density = sweeps[name]
        current = windowed_density(f, sweep, density, duty, 1 / loop.t_ref)
        spectra[name] = current * np.abs(loopgain.filter_transimpedance(loop, f, node)) ** 2 * to_phase
    sweep, density = sweeps["r1"]
    spectra["r1"] = (interpolate_density(sweep, density, f) * np.abs(loopgain.filter_transimpedance(loop, f, "aux")) ** 2
                     * to_phase)
    sweep, density = sweeps["opamp"]
    noise_gain = 1 + loop.c_main / loop.c2
    spectra["opamp"] = interpolate_density(sweep, density, f) * noise_gain ** 2 * np.abs(output_pole) ** 2 * to_phase
    sweep, density = sweeps["r4"]
    spectra["r4"] = interpolate_density(sweep, density, f) * np.abs(loop.r4 * output_pole) ** 2 * to_phase
    sweep, density = sweeps["varactor_gate"]
    spectra["varactor_gate"] = interpolate_density(sweep, density, f) * to_phase

    oscillator = np.zeros_like(f)
    for sensitivity, sweep, densities in ports:
        oscillator += oscillator_phase_noise(f, sensitivity, densities, 1 / period, sweep)
    spectra["oscillator"] = oscillator * np.abs(error) ** 2

    # FIGURES
    levels = {name: 10 * np.log10(spectra[name] / 2) for name in SOURCES}
    total = 10 * np.log10(sum(spectra[name] for name in SOURCES) / 2)
    return {"f_hz": f, "levels": levels, "total": total,
            "jitter_ps": integrated_jitter(f, total, f_carrier) * 1e12,
            "sources": {name: integrated_jitter(f, levels[name], f_carrier) * 1e12 for name in SOURCES}}
