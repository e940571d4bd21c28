import pathlib

import numpy as np
import pytest

from measure.frequency import mean_frequency, period_stats
from measure.wave import read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def uneven_sine(frequency, duration, points=20000, seed=7):
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0.0, duration, points))
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t + 0.3)


def test_four_gigahertz_sine_sampled_unevenly():
    t, v = uneven_sine(4.0e9, 10e-9)
    assert mean_frequency(t, v, 0.9) == pytest.approx(4.0e9, rel=1e-3)


def test_window_picks_the_second_tone():
    t1, v1 = uneven_sine(2.0e9, 10e-9, seed=1)
    t2, v2 = uneven_sine(4.0e9, 10e-9, seed=2)
    t = np.concatenate([t1, t2 + 10e-9])
    v = np.concatenate([v1, v2])
    assert mean_frequency(t, v, 0.9, t_stop=10e-9) == pytest.approx(2.0e9, rel=1e-3)
    assert mean_frequency(t, v, 0.9, t_start=10.2e-9) == pytest.approx(4.0e9, rel=1e-3)


def test_ngspice_sine():
    time, sine, _ = read_wrdata(CASES / "single_names.txt")
    assert mean_frequency(time, sine, 0.9) == pytest.approx(1.0e9, rel=1e-3)


def test_period_stats():
    t, v = uneven_sine(125e6, 100e-9)
    stats = period_stats(t, v, 0.9)
    assert len(stats.periods) >= 11
    assert stats.mean == pytest.approx(8e-9, rel=1e-3)
    assert stats.minimum <= stats.mean <= stats.maximum
    assert stats.deviation < 1e-11


def test_too_few_crossings_raises():
    t, v = uneven_sine(4.0e9, 0.6e-9)
    with pytest.raises(ValueError, match="at least 3"):
        mean_frequency(t, v, 0.9)


def test_flat_signal_raises():
    with pytest.raises(ValueError, match="at least 3"):
        mean_frequency(np.arange(10.0), np.zeros(10), 0.9)
