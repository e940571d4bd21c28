from collections import namedtuple

import numpy as np

try:
    from . import edges
except ImportError:
    import edges

PeriodStats = namedtuple("PeriodStats", "periods mean minimum maximum deviation")


def _rises(t, v, level, t_start, t_stop):
    rises = edges.crossings(t, v, level, "rise")
    if t_start is not None:
        rises = rises[rises >= t_start]
    if t_stop is not None:
        rises = rises[rises <= t_stop]
    if len(rises) < 3:
        raise ValueError(f"{len(rises)} rising crossings of {level} in the window, at least 3 are needed")
    return rises


def mean_frequency(t, v, level, t_start=None, t_stop=None):
    """Mean frequency in Hz from the rising crossings in the window."""
    rises = _rises(t, v, level, t_start, t_stop)
    return (len(rises) - 1) / (rises[-1] - rises[0])


def period_stats(t, v, level, t_start=None, t_stop=None):
    """Periods between rising crossings in the window, with their statistics."""
    periods = np.diff(_rises(t, v, level, t_start, t_stop))
    return PeriodStats(periods, float(periods.mean()), float(periods.min()),
                       float(periods.max()), float(periods.std()))
