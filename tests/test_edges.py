import numpy as np
import pytest

from measure.edges import crossings, duty_cycle, full_swing_cycles, missed_cycles, rising_edge


def square(period=1e-9, high=0.3e-9, cycles=5, edge=20e-12, offset=0.1e-9):
    corners = []
    for k in range(cycles):
        start = offset + k * period
        corners += [(start, 0.0), (start + edge, 1.8),
                    (start + edge + high, 1.8), (start + 2 * edge + high, 0.0)]
    t, v = zip(*([(0.0, 0.0)] + corners + [(offset + cycles * period, 0.0)]))
    return np.array(t), np.array(v)


def test_rise_and_fall_of_a_known_pulse():
    t, v = square()
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    assert rises == pytest.approx(0.11e-9 + 1e-9 * np.arange(5), abs=1e-15)
    assert falls - rises == pytest.approx(np.full(5, 0.32e-9), abs=1e-15)


def test_both_merges_in_time_order():
    t, v = square(cycles=2)
    both = crossings(t, v, 0.9, "both")
    assert both == pytest.approx([0.11e-9, 0.43e-9, 1.11e-9, 1.43e-9], abs=1e-15)


def test_interpolation_off_the_midpoint():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 4.0, 0.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([1.75])


def test_sample_on_the_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([3.0])


def test_duty_of_rise_and_fall_differ():
    t, v = square()
    assert duty_cycle(t, v, 0.9) == pytest.approx(32.0, abs=1e-6)
    assert duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(68.0, abs=1e-6)


def test_duty_window():
    t, v = square(cycles=8)
    assert duty_cycle(t, v, 0.9, t_start=2e-9, t_stop=6.5e-9) == pytest.approx(32.0, abs=1e-6)


def test_full_swing_counts_only_complete_cycles():
    t = np.arange(10.0)
    v = np.array([0.0, 1.8, 0.0, 1.0, 0.0, 1.7, 0.1, 1.8, 0.9, 0.05])
    assert full_swing_cycles(t, v, 0.2, 1.6) == 3
    assert full_swing_cycles(t, v, 0.2, 1.75) == 2
    assert full_swing_cycles(t, v, 0.2, 1.6, t_start=3.0, t_stop=9.0) == 2


@pytest.mark.parametrize("t, v, edge, message", [
    ([0, 1], [0, 1], "up", "edge"),
    ([0, 1, 2], [0, 1], "rise", "samples"),
    ([0], [0], "rise", "two samples"),
    ([0, 1, 2], [0, np.nan, 1], "rise", "NaN"),
    ([0, 2, 1], [0, 1, 0], "rise", "increase"),
])
def test_bad_input_raises(t, v, edge, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5, edge)


def test_duty_without_cycles_raises():
    with pytest.raises(ValueError, match="two rising"):
        duty_cycle([0, 1, 2], [0, 1, 1], 0.5)


def test_full_swing_needs_ordered_levels():
    with pytest.raises(ValueError, match="below"):
        full_swing_cycles([0, 1], [0, 1], 1.6, 0.2)


def clock(frequency=4e9, phase=0.3, length=60e-9, step=5e-12, swing=1.8):
    t = np.arange(0, length, step)
    return t, swing * (np.sin(2 * np.pi * frequency * t + phase) > 0)


def high_pulse_after(t, v, when):
    start = np.nonzero((t[:-1] >= when) & (v[:-1] == 0) & (v[1:] > 0))[0][0] + 1
    stop = start
    while v[stop] > 0:
        stop += 1
    return slice(start, stop)


@pytest.mark.parametrize("phase", [0.0, 0.3, 2.0, 4.0])
def test_missed_cycles_clean_clock_misses_none(phase):
    t, v = clock(phase=phase)
    assert missed_cycles(t, v, 0.36, 1.44, 4e9, 10e-9, 50e-9) == 0


@pytest.mark.parametrize("phase", [0.0, 0.3, 2.0])
def test_missed_cycles_dropped_and_runt_pulses(phase):
    t, v = clock(phase=phase)
    dropped = v.copy()
    dropped[high_pulse_after(t, v, 20e-9)] = 0
    assert missed_cycles(t, dropped, 0.36, 1.44, 4e9, 10e-9, 50e-9) == 1
    runts = v.copy()
    runts[high_pulse_after(t, v, 20e-9)] = 0.9
    runts[high_pulse_after(t, v, 30e-9)] = 0.9
    assert missed_cycles(t, runts, 0.36, 1.44, 4e9, 10e-9, 50e-9) == 2


def test_missed_cycles_output_that_stops():
    t, v = clock()
    stopped = v.copy()
    stopped[t > 40e-9] = 0
    assert missed_cycles(t, stopped, 0.36, 1.44, 4e9, 10e-9, 50e-9) == pytest.approx(39, abs=1)
    assert missed_cycles(t, 0.5 * v, 0.36, 1.44, 4e9, 10e-9, 50e-9) == pytest.approx(160, abs=1)


def test_missed_cycles_half_rate_clock_misses_half():
    t, v = clock(frequency=2e9)
    assert missed_cycles(t, v, 0.36, 1.44, 4e9, 10e-9, 50e-9) == pytest.approx(80, abs=1)


def test_missed_cycles_bad_window_raises():
    t, v = clock()
    with pytest.raises(ValueError, match="outside"):
        missed_cycles(t, v, 0.36, 1.44, 4e9, 10e-9, 70e-9)
    with pytest.raises(ValueError, match="frequency"):
        missed_cycles(t, v, 0.36, 1.44, 0, 10e-9, 50e-9)


def ramp_train(rises, starts, low=0.0, high=1.8, stop=10e-9):
    """Rising ramps of the given 0 to 100% times, each falling 1 ns later in 10 ps."""
    points = [(0.0, low)]
    for rise, start in zip(rises, starts):
        points += [(start, low), (start + rise, high), (start + 1e-9, high), (start + 1e-9 + 10e-12, low)]
    points.append((stop, low))
    t, v = zip(*points)
    return np.array(t), np.array(v)


def test_rising_edge_first_and_last():
    t, v = ramp_train([100e-12, 40e-12], [2e-9, 5e-9])
    middle, rise = rising_edge(t, v, 1.8)
    assert middle == pytest.approx(2.05e-9, abs=1e-15)
    assert rise == pytest.approx(60e-12, abs=1e-15)
    middle, rise = rising_edge(t, v, 1.8, which="last")
    assert middle == pytest.approx(5.02e-9, abs=1e-15)
    assert rise == pytest.approx(24e-12, abs=1e-15)


def test_rising_edge_window():
    t, v = ramp_train([100e-12, 40e-12, 70e-12], [2e-9, 5e-9, 8e-9])
    middle, rise = rising_edge(t, v, 1.8, t_start=3e-9)
    assert (middle, rise) == pytest.approx((5.02e-9, 24e-12), abs=1e-15)
    middle, rise = rising_edge(t, v, 1.8, t_stop=7e-9, which="last")
    assert (middle, rise) == pytest.approx((5.02e-9, 24e-12), abs=1e-15)


def test_rising_edge_skips_a_runt():
    t, v = ramp_train([100e-12, 40e-12], [2e-9, 5e-9], high=1.8)
    v = np.where((t > 1.9e-9) & (t < 3.1e-9), np.minimum(v, 1.2), v)  # first rise stops at 67%
    middle, rise = rising_edge(t, v, 1.8)
    assert middle == pytest.approx(5.02e-9, abs=1e-15)


@pytest.mark.parametrize("kwargs, message", [
    ({"t_start": 6e-9}, "no rise"),
    ({"which": "middle"}, "which"),
    ({"supply": 0.0}, "supply"),
])
def test_rising_edge_bad_input_raises(kwargs, message):
    t, v = ramp_train([100e-12], [2e-9])
    arguments = {"supply": 1.8, **kwargs}
    with pytest.raises(ValueError, match=message):
        rising_edge(t, v, **arguments)


def test_rising_edge_garbled_time_raises():
    t, v = ramp_train([100e-12], [2e-9])
    with pytest.raises(ValueError, match="time must increase"):
        rising_edge(t[::-1], v, 1.8)
