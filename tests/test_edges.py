import numpy as np
import pytest

from measure.edges import crossings, duty_cycle, full_swing_cycles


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
