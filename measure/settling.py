import numpy as np


def settle_time(times, errors, tolerance, t0=None):
    """Time from t0 to the last sample with |error| above tolerance.

    t0 defaults to the first time. A run that is inside the tolerance from
    t0 on gives 0.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(times) == 0:
        raise ValueError("no samples to judge settling on")
    if len(times) != len(errors):
        raise ValueError(f"{len(times)} times but {len(errors)} errors")
    if np.isnan(times).any() or np.isnan(errors).any():
        raise ValueError("times or errors contain NaN")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    if t0 is None:
        t0 = times[0]

    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(errors) - 1:
        raise ValueError(f"not settled: the last error {errors[-1]:.4g} is outside {tolerance:.4g}")
    return max(0.0, float(times[last] - t0))
