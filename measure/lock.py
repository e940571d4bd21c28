import numpy as np

try:
    from . import phase
except ImportError:
    import phase


def mean_over_last(errors, count):
    """Signed mean of the last count errors."""
    return float(np.mean(phase.last(errors, count)))


def count_errors(ref_edges, fb_edges, tank_rises, ratio):
    """Feedback edges missing against the reference, plus feedback cycles without ratio tank cycles.

    Every edge list is the rising edges inside the window that is judged.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    tank_rises = np.asarray(tank_rises, dtype=float)
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise ValueError(f"{len(ref_edges)} reference and {len(fb_edges)} feedback edges, two of each are needed")
    if len(tank_rises) < ratio:
        raise ValueError(f"{len(tank_rises)} tank edges, fewer than one feedback cycle")
    errors = abs(len(fb_edges) - len(ref_edges))
    for first, second in zip(fb_edges[:-1], fb_edges[1:]):
        cycles = np.count_nonzero((tank_rises >= first) & (tank_rises < second))
        errors += int(cycles != ratio)
    return errors


def cycle_errors(ref_edges, fb_edges):
    """Phase error at every reference edge; a reference edge without its feedback edge raises."""
    times, errors = phase.phase_errors(ref_edges, fb_edges)
    if len(errors) != len(ref_edges):
        raise ValueError(f"{len(ref_edges)} reference edges but {len(errors)} paired feedback edges")
    return times, errors


def corrections(ahead, behind):
    """Correction in each cycle of a pair of runs from the same preset, one reference ahead and one behind.

    ahead and behind are the phase errors (feedback minus reference) at each reference edge.
    What the feedback gains on the reference in a cycle is the preset's own drift plus the loop's
    correction. The drift is common to both runs, so half the difference of the two gains is the
    correction, positive when it has the right sign.
    """
    ahead = np.asarray(ahead, dtype=float)
    behind = np.asarray(behind, dtype=float)
    if len(ahead) != len(behind) or len(ahead) < 2:
        raise ValueError(f"{len(ahead)} and {len(behind)} errors, two equal runs of at least two are needed")
    if not ahead[0] > 0 > behind[0]:
        raise ValueError(f"the runs start at {ahead[0]:.4g} s and {behind[0]:.4g} s, not behind and ahead")
    return (np.diff(behind) - np.diff(ahead)) / 2


def cycle_means(time, values, edges):
    """Time average of values over each interval between consecutive edges, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise ValueError(f"{len(time)} times and {len(values)} values, two equal series are needed")
    if np.isnan(values).any() or np.any(np.diff(time) <= 0):
        raise ValueError("values hold NaN or time does not increase")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{len(edges)} edges, two or more increasing edges are needed")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("the edges reach outside the waveform")

    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        levels = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
        means.append(np.trapezoid(levels, points) / (stop - start))
    return np.array(means)


def static_point(errors, slopes, levels):
    """Phase error at which the integrator stands still, and each level there.

    errors are the fixed phase errors of open-loop runs, slopes the integrator's
    change per cycle in each run and levels a dict of one value per run. Lines
    through the runs give the error where the slope is zero and the levels at it.
    Returns (error, integrator gain per unit error, {name: (level, gain per unit error)}).
    """
    errors = np.asarray(errors, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if len(errors) < 2 or len(slopes) != len(errors):
        raise ValueError(f"{len(errors)} errors and {len(slopes)} slopes, two or more of each are needed")
    if np.isnan(errors).any() or np.isnan(slopes).any():
        raise ValueError("errors or slopes contain NaN")
    if np.ptp(errors) == 0:
        raise ValueError("the runs share one error, so no gain can be read")
    gain, offset = np.polyfit(errors, slopes, 1)
    if not gain > 0:
        raise ValueError(f"the integrator moves against the error ({gain:.4g} per unit error)")
    error = -offset / gain

    found = {}
    for name, values in levels.items():
        values = np.asarray(values, dtype=float)
        if len(values) != len(errors) or np.isnan(values).any():
            raise ValueError(f"level {name} needs one number for each run")
        level_gain, level_offset = np.polyfit(errors, values, 1)
        found[name] = (float(level_offset + level_gain * error), float(level_gain))
    return float(error), float(gain), found


def slow_pole(proportional, integral):
    """Slower pole of a type-II loop, the root of s^2 + proportional s + integral nearer zero.

    proportional and integral are the loop's gains, Kvco/f0 times the filter's
    proportional and integral gains per unit phase error, in 1/s and 1/s^2.
    A complex pair gives its real part, the decay rate of both.
    """
    if not proportional > 0 or not integral > 0:
        raise ValueError(f"gains must be positive, not {proportional:.4g} and {integral:.4g}")
    discriminant = max(proportional ** 2 - 4 * integral, 0.0)
    # This form keeps precision when the integral gain is small.
    return float(-2 * integral / (proportional + np.sqrt(discriminant))) if discriminant > 0 else -proportional / 2


def release_errors(chain_delay, band_step, offset_steps, f_target, ratio, prescaler_ratio=2):
    """Least and largest first detector error after the divider's release, positive with the feedback late.

    In the model's retimed release div_rst falls on a reference edge, so the
    first feedback edge lags the next one by the chain delay, by ratio tank
    cycles of the tank's offset from the target (up to offset_steps relative
    band steps either way), and by up to one period of the free-running
    prescaler, prescaler_ratio tank cycles.
    """
    if chain_delay < 0 or band_step <= 0 or offset_steps < 0 or f_target <= 0 or ratio <= 0:
        raise ValueError("release errors need a chain delay, a band step, an offset and a target")
    drift = ratio / f_target * offset_steps * band_step
    return chain_delay - drift, chain_delay + drift + prescaler_ratio / f_target
