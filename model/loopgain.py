import math
from dataclasses import dataclass, fields

import numpy as np

N_DIVIDE = 32
GRID = np.geomspace(10.0, 10e9, 4001)
BISECTIONS = 80


@dataclass(frozen=True)
class Loop:
    i_main: float     # A
    i_aux: float      # A, all auxiliary slices together
    r1: float         # ohm
    c1: float         # F
    c2: float         # F
    r4: float         # ohm
    c4: float         # F
    a0: float         # op-amp DC gain, V/V
    gbw: float        # Hz
    kvco: float       # Hz/V at the lock point
    n: int
    t_ref: float      # s
    c_main: float = 0.0   # F, op-amp inverting input, pump drain and wire
    c_aux: float = 0.0    # F, in parallel with C1
    c_vctrl: float = 0.0  # F, in parallel with C4

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"Loop.{item.name} is not a number: {value!r}")
            if math.isnan(value) or value < 0:
                raise ValueError(f"Loop.{item.name} must not be negative or NaN: {value!r}")
            if math.isinf(value) and item.name not in ("a0", "gbw"):
                raise ValueError(f"Loop.{item.name} must be finite")
        for name in ("i_main", "r1", "c2", "a0", "gbw", "kvco", "n"):
            if getattr(self, name) <= 0:
                raise ValueError(f"Loop.{name} must be positive")

    @property
    def b(self):
        return self.i_aux / self.i_main

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * (self.c1 + self.c_aux + self.b * self.c2))


# TRANSFER FUNCTIONS

def _s(f):
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be positive and finite")
    return 2j * math.pi * f


def filter_transimpedance(loop, f, node):
    """Volts at vctrl per ampere injected into node "main" or "aux", op-amp with a single pole."""
    s = _s(f)
    inverse_gain = 1 / loop.a0 + s / (2 * math.pi * loop.gbw)
    c_inverting = loop.c2 + loop.c_main
    integrator = s * (loop.c2 + c_inverting * inverse_gain)
    output_pole = 1 / (1 + s * loop.r4 * (loop.c4 + loop.c_vctrl))

    if node == "main":
        return -output_pole / integrator
    if node == "aux":
        z_aux = loop.r1 / (1 + s * loop.r1 * (loop.c1 + loop.c_aux))
        return z_aux * s * c_inverting / integrator * output_pole
    raise ValueError(f"unknown filter node {node!r}")


def vctrl_to_phase(loop, f):
    """Oscillator output phase in radians per volt at vctrl, open loop."""
    return 2 * math.pi * loop.kvco / _s(f)


def detector_currents(loop):
    """Average current injected into main and aux per radian of reference lead."""
    return -loop.i_main / (2 * math.pi), loop.i_aux / (2 * math.pi)


def open_loop(loop, f):
    s = _s(f)
    main, aux = detector_currents(loop)
    transimpedance = main * filter_transimpedance(loop, f, "main") + aux * filter_transimpedance(loop, f, "aux")
    sampling = np.exp(-s * loop.t_ref / 2)
    return transimpedance * vctrl_to_phase(loop, f) / loop.n * sampling


def closed_loop(loop, f):
    """Output phase over N times the reference phase."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


# FIGURES

def _refine(function, low, high):
    value_low = function(low)
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop):
    """Unity-gain frequency of the open loop and the phase margin there, in Hz and degrees."""
    magnitude = np.log(np.abs(open_loop(loop, GRID)))
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    rises = np.flatnonzero((magnitude[:-1] <= 0) & (magnitude[1:] > 0))
    if magnitude[0] <= 0 or len(falls) != 1 or len(rises):
        raise ValueError("the open loop does not cross unity gain exactly once")

    index = falls[0]
    fc = _refine(lambda f: math.log(abs(open_loop(loop, f))), GRID[index], GRID[index + 1])

    # Unwrap from low frequencies, where the phase of -L is near zero, so a margin beyond 180 degrees is not folded.
    path = np.append(GRID[:index + 1], fc)
    phase = np.unwrap(np.angle(-open_loop(loop, path)))
    return fc, math.degrees(phase[-1])


def closed_loop_3db(loop):
    """Highest frequency at which the closed-loop phase transfer falls 3 dB below its low-frequency value."""
    level = 1 / math.sqrt(2)
    magnitude = np.abs(closed_loop(loop, GRID))
    if abs(magnitude[0] - 1) > 1e-3:
        raise ValueError("the closed loop does not settle to unity at low frequency")
    below = np.flatnonzero(magnitude < level)
    if not len(below):
        raise ValueError("the closed loop never falls 3 dB")
    index = below[0] - 1
    if np.any(magnitude[below[0]:] >= level):
        raise ValueError("the closed loop rises back above -3 dB")
    return _refine(lambda f: abs(closed_loop(loop, f)) - level, GRID[index], GRID[index + 1])


def peaking_db(loop):
    return 20 * math.log10(float(np.max(np.abs(closed_loop(loop, GRID)))))


# BUILD FROM MEASUREMENTS

def lock_point(measured, band, f_ref, n=N_DIVIDE):
    """Control voltage and Kvco where BAND reaches N times F_REF on the measured tuning curve."""
    tuning = measured["tuning"]
    vctrl = np.asarray(tuning["vctrl_v"], dtype=float)
    frequency = np.asarray(tuning["bands"][str(band)], dtype=float)
    if len(vctrl) < 3 or len(vctrl) != len(frequency) or not np.all(np.isfinite(frequency)):
        raise ValueError(f"band {band} tuning curve is missing or garbled")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"band {band} tuning curve does not rise with vctrl")
    target = n * f_ref
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz")

    v_lock = float(np.interp(target, frequency, vctrl))

    # Slope of a parabola through the three nearest points, which follows the varactor's bend.
    nearest = np.sort(np.argsort(np.abs(vctrl - v_lock))[:3])
    coefficients = np.polyfit(vctrl[nearest], frequency[nearest], 2)
    kvco = float(np.polyval(np.polyder(coefficients), v_lock))
    if not kvco > 0:
        raise ValueError(f"band {band} has no positive gain at {v_lock:.3f} V")
    return v_lock, kvco


def from_loop(measured, band, trim, f_ref, kvco=None):
    """Loop at the lock point of BAND and TRIM for reference F_REF, from the block measurements."""
    if kvco is None:
        _, kvco = lock_point(measured, band, f_ref)
    pump = measured["pump"]
    opamp = measured["opamp"]
    part = measured["filter"]
    if not 0 <= trim < len(pump["main_a"]) or len(pump["aux_a"]) != len(pump["main_a"]):
        raise ValueError(f"no pump currents for trim code {trim}")
    return Loop(
        i_main=float(pump["main_a"][trim]),
        i_aux=float(pump["aux_a"][trim]),
        r1=float(part["r1_ohm"]),
        c1=float(part["c1_f"]),
        c2=float(part["c2_f"]),
        r4=float(part["r4_ohm"]),
        c4=float(part["c4_f"]),
        a0=10 ** (float(opamp["gain_db"]) / 20),
        gbw=float(opamp["gbw_hz"]),
        kvco=float(kvco),
        n=N_DIVIDE,
        t_ref=1 / f_ref,
        c_main=float(part.get("c_main_f", 0.0)),
        c_aux=float(part.get("c_aux_f", 0.0)),
        c_vctrl=float(part.get("c_vctrl_f", 0.0)),
    )
