import numpy as np

UNEVEN_LIMIT = 0.10  # reference period spread, fraction of the median


def _edge_array(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0:
        raise ValueError(f"no {name} edges")
    if np.isnan(times).any():
        raise ValueError(f"{name} edges contain NaN")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} edges must increase")
    return times


def phase_errors(ref_times, fb_times):
    """Pair each feedback edge with the nearest reference edge.

    Returns (times, errors), where times are the reference edges and
    error = fb - ref, positive when the feedback is late (the reference
    leads, which asks for UP). Feedback edges more than half a reference
    period from every reference edge are dropped.
    """
    ref = _edge_array(ref_times, "reference")
    fb = _edge_array(fb_times, "feedback")
    if len(ref) < 2:
        raise ValueError("at least two reference edges are needed to know the period")

    intervals = np.diff(ref)
    period = float(np.median(intervals))
    spread = np.max(np.abs(intervals - period)) / period
    if spread > UNEVEN_LIMIT:
        raise ValueError(f"reference edges are uneven by {100 * spread:.1f}% of the period")

    after = np.clip(np.searchsorted(ref, fb), 1, len(ref) - 1)
    before = after - 1
    nearest = np.where(fb - ref[before] <= ref[after] - fb, before, after)
    errors = fb - ref[nearest]
    keep = np.abs(errors) <= 0.5 * period
    if not keep.any():
        raise ValueError("no feedback edge lies within half a reference period of a reference edge")
    return ref[nearest][keep], errors[keep]


def last(errors, count):
    """The last count errors, checked for length and NaN."""
    errors = np.asarray(errors, dtype=float)
    if count < 1:
        raise ValueError(f"count must be at least 1, not {count}")
    if len(errors) < count:
        raise ValueError(f"{len(errors)} errors given, the last {count} were asked for")
    tail = errors[-count:]
    if np.isnan(tail).any():
        raise ValueError("errors contain NaN")
    return tail


def worst_over_last(errors, count):
    """Largest magnitude among the last count errors."""
    return float(np.max(np.abs(last(errors, count))))
