import math

import numpy as np

from . import edges, phase, settling

SETTLE_TOLERANCE = 50e-12
BAND = ("band3", "band2", "band1", "band0")
TRIM = ("trim2", "trim1", "trim0")


# EDGES OF LOGIC SIGNALS

def _signal(run, name):
    if name not in run:
        raise ValueError(f"the run has no {name} signal")
    return run[name]


def _rises(run, name, vdd, after=None):
    times = edges.crossings(run["time"], _signal(run, name), 0.5 * vdd, "rise")
    return times if after is None else times[times > after]


def _falls(run, name, vdd, after=None):
    times = edges.crossings(run["time"], _signal(run, name), 0.5 * vdd, "fall")
    return times if after is None else times[times > after]


def bus_value(run, names, vdd, at):
    """Unsigned value of the bus NAMES, MSB first, at time AT."""
    value = 0
    for name in names:
        sample = float(np.interp(at, run["time"], _signal(run, name)))
        if abs(sample - 0.5 * vdd) < 0.3 * vdd:
            raise ValueError(f"{name} is between levels ({sample:.3f} V) at {at * 1e6:.3f} us")
        value = 2 * value + int(sample > 0.5 * vdd)
    return value


def release_time(run, vdd):
    rises = _rises(run, "rst_n", vdd)
    if len(rises) != 1:
        raise ValueError(f"rst_n rises {len(rises)} times, once was expected")
    return float(rises[0])


def lock_assertion(run, vdd, release):
    """Last rise of lock after RELEASE; lock must then stay high to the end of the run."""
    rises = _rises(run, "lock", vdd, release)
    if not len(rises):
        raise ValueError("lock never rises")
    if len(_falls(run, "lock", vdd, rises[-1])) or _signal(run, "lock")[-1] < 0.5 * vdd:
        raise ValueError("lock falls again before the end of the run")
    return float(rises[-1])


def loop_release(run, vdd):
    """Last fall of hold, from which the detector compares."""
    falls = _falls(run, "hold", vdd)
    if not len(falls) or _signal(run, "hold")[-1] > 0.5 * vdd:
        raise ValueError("hold is not low at the end of the run")
    return float(falls[-1])


def first_pulse(run, vdd, start):
    """Signed length of the first detector comparison after START, positive when UP rises before DN."""
    up = _rises(run, "up", vdd, start)
    dn = _rises(run, "dn", vdd, start)
    if not len(up) or not len(dn):
        raise ValueError("no detector pulse after the loop is released")
    return float(dn[0] - up[0])


def detector_errors(run, vdd, start):
    """Phase error of each comparison after START as the detector sees it: DN's rise less UP's.

    Both detector flip-flops have the same clock delay, so the difference of
    their rises is the difference of the edges at their clocks, and a
    positive error means the feedback is late."""
    return phase.phase_errors(_rises(run, "up", vdd, start), _rises(run, "dn", vdd, start))


# ONE COLD START

def calibration(run, vdd):
    """Reset release, loop release, and the band and trim codes at the loop release."""
    if not vdd > 0 or not math.isfinite(vdd):
        raise ValueError("vdd must be positive")
    if _signal(run, "cal_fail")[-1] > 0.5 * vdd:
        raise ValueError("cal_fail is high at the end of the run")
    release = release_time(run, vdd)
    opened = loop_release(run, vdd)
    if opened <= release:
        raise ValueError("hold falls before rst_n rises")
    return {"band": bus_value(run, BAND, vdd, opened), "trim": bus_value(run, TRIM, vdd, opened),
            "release_s": release, "loop_release_s": opened}


def acquisition(run, vdd, release, opened, tolerance=SETTLE_TOLERANCE):
    """Lock time from RELEASE and the first detector comparison after OPENED.

    The lock time runs to the later of the last rise of lock and the last
    reference edge whose phase error is beyond TOLERANCE.
    """
    locked = lock_assertion(run, vdd, release)
    if locked < opened:
        raise ValueError("lock rises before the loop is released")
    times, errors = detector_errors(run, vdd, opened)
    settled = float(times[0]) + settling.settle_time(times, errors, tolerance)
    return {"lock_s": locked, "settled_s": settled, "lock_time_s": max(locked, settled) - release,
            "first_pulse_s": first_pulse(run, vdd, opened), "final_error_s": float(errors[-1])}


def cold_start(run, vdd, tolerance=SETTLE_TOLERANCE):
    result = calibration(run, vdd)
    result.update(acquisition(run, vdd, result["release_s"], result["loop_release_s"], tolerance))
    return result


# SMALL-SIGNAL OPEN LOOP

def sampled_closed_loop(moments, step_response, frequencies):
    """Closed-loop transfer of a sampled step response, each sample timed from the moved reference edge.

    The first sample must be the comparison at the moved edge itself (moment
    zero), and the samples one reference period apart."""
    moments = np.asarray(moments, dtype=float)
    response = np.asarray(step_response, dtype=float)
    if len(moments) < 8 or len(moments) != len(response):
        raise ValueError("the step response needs at least eight samples, one for each moment")
    if not np.all(np.isfinite(moments)) or not np.all(np.isfinite(response)):
        raise ValueError("the step response holds NaN or infinite values")
    period = float(np.median(np.diff(moments)))
    if period <= 0 or abs(moments[0]) > 0.01 * period or np.max(np.abs(np.diff(moments) - period)) > 0.01 * period:
        raise ValueError("the step response must start at its moved edge with samples one period apart")
    impulse = np.diff(np.concatenate([[0.0], response]))
    frequencies = np.asarray(frequencies, dtype=float)
    return np.exp(-2j * math.pi * np.outer(frequencies, moments)) @ impulse


def crossing_of(frequency, gain):
    """Unity-gain frequency and phase margin of a sampled open-loop gain, interpolated on log f."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(gain):
        raise ValueError("the open loop needs at least three points, one gain for each frequency")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise ValueError("the open loop holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the open loop needs a rising sweep of positive frequencies")
    magnitude = np.log(np.abs(gain))
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    rises = np.flatnonzero((magnitude[:-1] <= 0) & (magnitude[1:] > 0))
    if magnitude[0] <= 0 or len(falls) != 1 or len(rises):
        raise ValueError("the open loop does not cross unity gain exactly once")

    k = int(falls[0])
    weight = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    fc = math.exp(math.log(frequency[k]) + weight * math.log(frequency[k + 1] / frequency[k]))
    margin = np.degrees(np.unwrap(np.angle(-gain[:k + 2])))
    return fc, float(margin[k] + weight * (margin[k + 1] - margin[k]))
