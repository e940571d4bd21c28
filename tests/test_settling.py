import numpy as np
import pytest

from measure.settling import settle_time

TAU = 0.5e-6


def decay(start=600e-12, t0=0.0, sign=1.0):
    times = t0 + np.arange(0, 5e-6, 8e-9)
    return times, sign * start * np.exp(-(times - t0) / TAU)


def test_exponential_with_known_time_constant():
    times, errors = decay()
    expected = TAU * np.log(600 / 50)
    assert settle_time(times, errors, 50e-12) == pytest.approx(expected, abs=8e-9)


def test_negative_start_and_later_origin():
    times, errors = decay(sign=-1.0, t0=1e-6)
    expected = TAU * np.log(600 / 50)
    assert settle_time(times, errors, 50e-12) == pytest.approx(expected, abs=8e-9)
    assert settle_time(times, errors, 50e-12, t0=0.0) == pytest.approx(expected + 1e-6, abs=8e-9)


def test_late_excursion_counts():
    times, errors = decay()
    errors[400] = 70e-12
    assert settle_time(times, errors, 50e-12) == pytest.approx(times[400])


def test_inside_from_the_start():
    times, errors = decay(start=20e-12)
    assert settle_time(times, errors, 50e-12) == 0.0


def test_never_settles():
    times = np.arange(100) * 8e-9
    errors = 600e-12 * np.cos(np.arange(100))
    errors[-1] = 100e-12
    with pytest.raises(ValueError, match="not settled"):
        settle_time(times, errors, 50e-12)


@pytest.mark.parametrize("times, errors, tolerance, message", [
    ([], [], 50e-12, "no samples"),
    ([0, 1], [0], 50e-12, "times but"),
    ([0, 1], [np.nan, 0], 50e-12, "NaN"),
    ([0, 1], [0, 0], 0.0, "positive"),
])
def test_bad_input_raises(times, errors, tolerance, message):
    with pytest.raises(ValueError, match=message):
        settle_time(times, errors, tolerance)
