import numpy as np
import pytest

from measure.step import error_before, response, step_error_pct

PERIOD = 8e-9
STEP_TIME = 200e-9
DELAY = 0.25e-9


def edges(count=150):
    times = 8e-9 + PERIOD * np.arange(count)
    return np.where(times >= STEP_TIME, times + DELAY, times)


def second_order(delay, peak=-250e-12):
    return peak * np.exp(-delay / 150e-9) * np.cos(2 * np.pi * delay / 900e-9)


def errors(scale=1.0, base=-30e-12, slope=0.0):
    times = edges()
    after = times >= STEP_TIME
    values = base + slope * (times - STEP_TIME)
    values[after] += scale * second_order(times[after] - STEP_TIME)
    return times, values


def test_error_before_reads_offset_and_slope():
    times, values = errors(slope=2e-5)
    offset, slope = error_before(times, values, STEP_TIME)
    assert offset == pytest.approx(-30e-12, abs=1e-16)
    assert slope == pytest.approx(2e-5, rel=1e-6)


def test_response_starts_from_its_own_error():
    times, values = errors(base=45e-12)
    delay, change = response(times, values, STEP_TIME)
    assert delay[0] == pytest.approx(DELAY, abs=1e-15)
    assert change[0] == pytest.approx(-250e-12 * np.exp(-DELAY / 150e-9) * np.cos(2 * np.pi * DELAY / 900e-9))
    assert change == pytest.approx(second_order(delay), abs=1e-16)


def test_equal_responses_from_different_offsets_agree():
    transistor = response(*errors(base=-36e-12), STEP_TIME)
    model = response(*errors(base=4e-12), STEP_TIME)
    assert step_error_pct(transistor, model, 1e-6) == pytest.approx(0.0, abs=1e-9)


def test_factor_of_two():
    transistor = response(*errors(), STEP_TIME)
    model = response(*errors(scale=2.0), STEP_TIME)
    assert step_error_pct(transistor, model, 1e-6) == pytest.approx(100.0)


def test_swapped_sign():
    transistor = response(*errors(), STEP_TIME)
    model = response(*errors(scale=-1.0), STEP_TIME)
    assert step_error_pct(transistor, model, 1e-6) == pytest.approx(200.0)


def test_both_orders_use_the_first_peak():
    large = response(*errors(scale=1.0), STEP_TIME)
    small = response(*errors(scale=0.8), STEP_TIME)
    assert step_error_pct(large, small, 1e-6) == pytest.approx(20.0)
    assert step_error_pct(small, large, 1e-6) == pytest.approx(25.0)


@pytest.mark.parametrize("where", [3, 100])
def test_gap_found_early_or_late(where):
    transistor = response(*errors(), STEP_TIME)
    delay, change = response(*errors(), STEP_TIME)
    change = change.copy()
    change[where] += 30e-12
    peak = np.max(np.abs(transistor[1][transistor[0] <= 1e-6]))
    assert step_error_pct(transistor, (delay, change), 1e-6) == pytest.approx(100 * 30e-12 / peak)


def test_gap_outside_the_window_is_left_out():
    transistor = response(*errors(), STEP_TIME)
    delay, change = response(*errors(), STEP_TIME)
    change = np.where(delay > 0.8e-6, change + 100e-12, change)
    assert step_error_pct(transistor, (delay, change), 0.7e-6) == pytest.approx(0.0, abs=1e-9)
    assert step_error_pct(transistor, (delay, change), 1e-6) > 30


def test_samples_are_matched_by_time():
    transistor = response(*errors(), STEP_TIME)
    delay, change = response(*errors(), STEP_TIME)
    shifted = (delay + 40e-12, change)
    assert step_error_pct(transistor, shifted, 1e-6) == pytest.approx(0.0, abs=1e-9)


def test_short_response_fails():
    transistor = response(*errors(), STEP_TIME)
    delay, change = response(*errors(), STEP_TIME)
    inside = delay < 0.5e-6
    with pytest.raises(ValueError, match="window"):
        step_error_pct(transistor, (delay[inside], change[inside]), 1e-6)
    with pytest.raises(ValueError, match="window"):
        step_error_pct((delay[inside], change[inside]), transistor, 1e-6)


def test_missing_model_samples_fail():
    transistor = response(*errors(), STEP_TIME)
    delay, change = response(*errors(), STEP_TIME)
    keep = np.ones(len(delay), dtype=bool)
    keep[40] = False
    with pytest.raises(ValueError, match="no model sample"):
        step_error_pct(transistor, (delay[keep], change[keep]), 1e-6)


@pytest.mark.parametrize("times, values, message", [
    ([], [], "no step samples"),
    (edges(), np.full(150, np.nan), "NaN"),
    (edges(), np.zeros(149), "149 errors"),
    (edges()[::-1], np.zeros(150), "increase"),
    (edges()[24:], np.zeros(126), "errors before the step"),
    (edges()[:24], np.zeros(24), "no errors after"),
])
def test_bad_series_fail(times, values, message):
    with pytest.raises(ValueError, match=message):
        response(times, values, STEP_TIME)


def test_flat_transistor_response_fails():
    flat = response(*errors(scale=0.0), STEP_TIME)
    model = response(*errors(), STEP_TIME)
    with pytest.raises(ValueError, match="no peak"):
        step_error_pct(flat, model, 1e-6)


def test_bad_window_fails():
    transistor = response(*errors(), STEP_TIME)
    with pytest.raises(ValueError, match="window must be positive"):
        step_error_pct(transistor, transistor, 0.0)
