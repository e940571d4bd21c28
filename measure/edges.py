import numpy as np

EDGES = ("rise", "fall", "both")


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} samples but the signal has {len(v)}")
    if len(t) < 2:
        raise ValueError("at least two samples are needed")
    if np.isnan(t).any() or np.isnan(v).any():
        raise ValueError("time or signal contains NaN")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, v


def _window(times, t_start, t_stop):
    if t_start is not None:
        times = times[times >= t_start]
    if t_stop is not None:
        times = times[times <= t_stop]
    return times


def crossings(t, v, level, edge="rise"):
    """Linear-interpolated times where v crosses level.

    A sample exactly at level counts as high, so a signal that touches the
    level from below gives a rise and a fall at the same instant.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _checked(t, v)
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    above = v >= level
    offset = v - level
    result = []
    if edge in ("rise", "both"):
        index = np.nonzero(~above[:-1] & above[1:])[0]
        result.append(index)
    if edge in ("fall", "both"):
        index = np.nonzero(above[:-1] & ~above[1:])[0]
        result.append(index)
    index = np.sort(np.concatenate(result))

    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def duty_cycle(t, v, level, t_start=None, t_stop=None):
    """High time over period, in percent, over whole cycles in the window."""
    rises = _window(crossings(t, v, level, "rise"), t_start, t_stop)
    falls = _window(crossings(t, v, level, "fall"), t_start, t_stop)
    if len(rises) < 2:
        raise ValueError(f"duty cycle needs two rising crossings of {level} in the window, found {len(rises)}")

    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling crossings between rises at {first:.6e} s and {second:.6e} s")
        high += inside[0] - first
    return 100.0 * high / (rises[-1] - rises[0])


def full_swing_cycles(t, v, low, high, t_start=None, t_stop=None):
    """Count cycles in the window that go above high and come back below low."""
    t, v = _checked(t, v)
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")
    inside = np.ones(len(t), dtype=bool)
    if t_start is not None:
        inside &= t >= t_start
    if t_stop is not None:
        inside &= t <= t_stop

    count = 0
    state = None
    for value in v[inside]:
        if value <= low:
            if state == "high":
                count += 1
            state = "low"
        elif value >= high and state == "low":
            state = "high"
    return count


def missed_cycles(t, v, low, high, frequency, t_start, t_stop):
    """Cycles of a clock at frequency that fail to cross both low and high in the window.

    Cycles are counted between the first and the last fall below low, which
    makes the count exact, and any stretch of more than one period at either
    end of the window without such a fall counts as missed cycles too.
    """
    t, v = _checked(t, v)
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, not {frequency}")
    if not t_start < t_stop:
        raise ValueError("the window must start before it stops")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError("the window reaches outside the waveform")
    falls = _window(crossings(t, v, low, "fall"), t_start, t_stop)
    if len(falls) < 2:
        return int(round((t_stop - t_start) * frequency))

    expected = int(round((falls[-1] - falls[0]) * frequency))
    # Half a period past the last fall takes in the sample that completes it.
    counted = full_swing_cycles(t, v, low, high, falls[0], falls[-1] + 0.5 / frequency)
    uncovered = (max(0, int(round((falls[0] - t_start) * frequency)) - 1)
                 + max(0, int(round((t_stop - falls[-1]) * frequency)) - 1))
    return abs(expected - counted) + uncovered


def rising_edge(t, v, supply, t_start=None, t_stop=None, which="first"):
    """Mid-supply time and 20 to 80% rise time of the first or last full rise in the window."""
    if which not in ("first", "last"):
        raise ValueError(f"which must be 'first' or 'last', not {which!r}")
    if not supply > 0:
        raise ValueError("supply must be positive")
    middles = _window(crossings(t, v, 0.5 * supply, "rise"), t_start, t_stop)
    lows = crossings(t, v, 0.2 * supply, "rise")
    highs = crossings(t, v, 0.8 * supply, "rise")
    falls = crossings(t, v, 0.5 * supply, "fall")
    for middle in (middles if which == "first" else middles[::-1]):
        # the 20% and 80% points must belong to this rise, not to a neighbour
        after = falls[falls > middle]
        before = falls[falls < middle]
        low = lows[(lows <= middle) & (lows > (before[-1] if len(before) else -np.inf))]
        high = highs[(highs >= middle) & (highs < (after[0] if len(after) else np.inf))]
        if len(low) and len(high):
            return float(middle), float(high[0] - low[-1])
    raise ValueError("no rise through 20% and 80% of the supply in the window")
