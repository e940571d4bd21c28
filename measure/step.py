import numpy as np

BEFORE_CYCLES = 8
MIN_PEAK = 1e-12


def _series(times, errors, name):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or errors.ndim != 1:
        raise ValueError(f"{name} times and errors must be one-dimensional")
    if len(times) == 0:
        raise ValueError(f"no {name} samples")
    if len(times) != len(errors):
        raise ValueError(f"{name} has {len(times)} times but {len(errors)} errors")
    if not (np.isfinite(times).all() and np.isfinite(errors).all()):
        raise ValueError(f"{name} times or errors hold NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} times must increase")
    return times, errors


def error_before(times, errors, step_time, count=BEFORE_CYCLES):
    """Error at the step and its slope (s/s), from a line through the last count errors before it."""
    times, errors = _series(times, errors, "pre-step")
    before = times < step_time
    if np.count_nonzero(before) < count:
        raise ValueError(f"{np.count_nonzero(before)} errors before the step, {count} are needed")
    slope, offset = np.polyfit(times[before][-count:] - step_time, errors[before][-count:], 1)
    return float(offset), float(slope)


def response(times, errors, step_time, count=BEFORE_CYCLES):
    """Error after the step less the error just before it, against the time since the step."""
    times, errors = _series(times, errors, "step")
    base, _ = error_before(times, errors, step_time, count)
    after = times >= step_time
    if not after.any():
        raise ValueError("no errors after the step")
    return times[after] - step_time, errors[after] - base


def step_error_pct(transistor, model, window):
    """Largest gap between two step responses over the window, in percent of the first one's peak.

    Each response is a pair (time since the step, response). Every sample of the
    transistor response inside the window is matched to the model sample nearest
    in time, which must lie within a quarter of the sample spacing.
    """
    t_times, t_values = _series(*transistor, "transistor")
    m_times, m_values = _series(*model, "model")
    if not window > 0:
        raise ValueError(f"window must be positive, not {window}")
    if len(t_times) < 2 or len(m_times) < 2:
        raise ValueError("each response needs at least two samples")

    spacing = float(np.median(np.diff(t_times)))
    for name, times in (("transistor", t_times), ("model", m_times)):
        if times[0] > spacing or times[-1] < window - spacing:
            raise ValueError(f"the {name} response covers {times[0] * 1e9:.1f} to {times[-1] * 1e9:.1f} ns, "
                             f"not the {window * 1e9:.1f} ns window")

    inside = t_times <= window
    t_times, t_values = t_times[inside], t_values[inside]
    index = np.clip(np.searchsorted(m_times, t_times), 1, len(m_times) - 1)
    index = np.where(t_times - m_times[index - 1] <= m_times[index] - t_times, index - 1, index)
    distance = np.abs(m_times[index] - t_times)
    if np.any(distance > spacing / 4):
        worst = int(np.argmax(distance))
        raise ValueError(f"no model sample near the transistor sample at {t_times[worst] * 1e9:.2f} ns")

    peak = float(np.max(np.abs(t_values)))
    if peak < MIN_PEAK:
        raise ValueError(f"the transistor response has no peak ({peak * 1e12:.3g} ps)")
    gap = float(np.max(np.abs(t_values - m_values[index])))
    return 100 * gap / peak
