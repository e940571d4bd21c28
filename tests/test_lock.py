import numpy as np
import pytest

from measure.lock import (corrections, count_errors, cycle_errors, cycle_means, mean_over_last, release_errors,
                          slow_pole, static_point)

PERIOD = 8e-9
TANK = PERIOD / 32


def reference(count=11, start=20e-9):
    return start + PERIOD * np.arange(count)


def tank_edges(start, stop, period=TANK):
    return np.arange(start - 0.3 * period, stop, period)


# MEAN OVER THE LAST CYCLES

def test_mean_keeps_the_sign():
    errors = np.concatenate([np.full(20, 400e-12), np.full(32, -12e-12)])
    assert mean_over_last(errors, 32) == pytest.approx(-12e-12)


def test_mean_takes_only_the_tail():
    errors = np.concatenate([np.full(8, 1e-9), np.linspace(-10e-12, 30e-12, 32)])
    assert mean_over_last(errors, 32) == pytest.approx(10e-12)
    assert mean_over_last(errors, 2) == pytest.approx(np.mean(errors[-2:]))


def test_mean_needs_enough_errors():
    with pytest.raises(ValueError):
        mean_over_last(np.zeros(31), 32)
    with pytest.raises(ValueError):
        mean_over_last(np.full(40, np.nan), 32)
    with pytest.raises(ValueError):
        mean_over_last(np.zeros(40), 0)


# DIVIDE COUNT

def test_right_count_has_no_errors():
    ref = reference()
    fb = ref + 150e-12
    assert count_errors(ref, fb, tank_edges(fb[0], fb[-1] + TANK), 32) == 0


def test_missing_feedback_edge_counts():
    ref = reference()
    fb = np.delete(ref + 150e-12, 5)
    # Two feedback edges now hold 64 tank cycles between them, which is one more error.
    assert count_errors(ref, fb, tank_edges(fb[0], fb[-1] + TANK), 32) == 2


def test_divide_by_31_is_caught():
    ref = reference()
    fb = ref[0] + 150e-12 + 31 * TANK * np.arange(11)
    assert count_errors(ref, fb, tank_edges(fb[0], fb[-1] + TANK), 32) == 10
    assert count_errors(ref, fb, tank_edges(fb[0], fb[-1] + TANK), 31) == 0


def test_count_needs_edges():
    with pytest.raises(ValueError):
        count_errors(reference(), [20e-9], tank_edges(20e-9, 100e-9), 32)
    with pytest.raises(ValueError):
        count_errors(reference(), reference(), [], 32)


# CORRECTION SIGN

def test_drift_cancels_between_the_two_runs():
    cycles = np.arange(11)
    drift = -4e-12 * cycles
    ahead = 200e-12 * 0.9 ** cycles + drift
    behind = -200e-12 * 0.9 ** cycles + drift
    correction = corrections(ahead, behind)
    assert correction == pytest.approx(200e-12 * (0.9 ** cycles[:-1] - 0.9 ** cycles[1:]), abs=1e-16)
    assert np.all(correction > 0)


def test_wrong_sign_is_negative():
    cycles = np.arange(11)
    ahead = 200e-12 * 1.1 ** cycles
    behind = -200e-12 * 1.1 ** cycles
    correction = corrections(ahead, behind)
    assert np.all(correction < 0)
    assert correction[0] == pytest.approx(-20e-12, abs=1e-16)


def test_one_bad_cycle_is_found():
    ahead = np.array([200, 180, 210, 150]) * 1e-12
    behind = np.array([-200, -180, -160, -150]) * 1e-12
    assert corrections(ahead, behind) == pytest.approx(np.array([20, -5, 35]) * 1e-12, abs=1e-16)


def test_swapped_runs_are_refused():
    late = np.array([200, 180, 160]) * 1e-12
    with pytest.raises(ValueError):
        corrections(-late, late)
    with pytest.raises(ValueError):
        corrections(late, -late[:2])


def test_every_reference_edge_needs_its_feedback_edge():
    ref = reference()
    times, errors = cycle_errors(ref, ref + 150e-12)
    assert errors == pytest.approx(np.full(11, 150e-12), abs=1e-16)
    with pytest.raises(ValueError):
        cycle_errors(ref, np.delete(ref + 150e-12, 3))


# CYCLE MEANS

def test_cycle_means_of_a_ramp_and_a_pulse():
    time = np.linspace(0, 40e-9, 4001)
    ramp = 1e6 * time
    pulse = np.where((time % PERIOD) < 2e-9, 1.0, 0.0)
    edges = PERIOD * np.arange(1, 5)
    assert cycle_means(time, ramp, edges) == pytest.approx(1e6 * (edges[:-1] + PERIOD / 2), rel=1e-9)
    assert cycle_means(time, pulse, edges) == pytest.approx(np.full(3, 0.25), abs=2e-3)


def test_cycle_means_refuse_bad_input():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(ValueError):
        cycle_means(time, np.zeros(400), [8e-9, 16e-9])
    with pytest.raises(ValueError):
        cycle_means(time, np.zeros(401), [16e-9, 8e-9])
    with pytest.raises(ValueError):
        cycle_means(time, np.zeros(401), [8e-9, 48e-9])
    with pytest.raises(ValueError):
        cycle_means(time, np.full(401, np.nan), [8e-9, 16e-9])


# STATIC POINT

def test_static_point_from_two_runs():
    # Integrator: 0.5 mV a cycle per 100 ps, still at +12 ps. Level: 0.33 mV/ps from 0.886 V at zero.
    errors = [100e-12, -100e-12]
    slopes = [5e-6 * (e - 12e-12) / 1e-12 for e in errors]
    levels = {"aux": [0.886 + 0.33e-3 * e / 1e-12 for e in errors]}
    error, gain, found = static_point(errors, slopes, levels)
    assert error == pytest.approx(12e-12, abs=1e-16)
    assert gain == pytest.approx(5e6)
    assert found["aux"][0] == pytest.approx(0.886 + 0.33e-3 * 12)
    assert found["aux"][1] == pytest.approx(0.33e9)
    # The order of the runs does not matter.
    again = static_point(errors[::-1], slopes[::-1], {"aux": levels["aux"][::-1]})
    assert again[0] == pytest.approx(error, abs=1e-16)


def test_static_point_refuses_a_wrong_sign_or_one_error():
    with pytest.raises(ValueError):
        static_point([100e-12, -100e-12], [-1e-3, 1e-3], {})
    with pytest.raises(ValueError):
        static_point([100e-12, 100e-12], [1e-3, 2e-3], {})
    with pytest.raises(ValueError):
        static_point([100e-12], [1e-3], {})
    with pytest.raises(ValueError):
        static_point([100e-12, -100e-12], [1e-3, -1e-3], {"aux": [0.9]})


# SLOW POLE

def test_slow_pole_of_known_roots():
    fast, slow = 1.03e7, 2.6e6
    assert slow_pole(fast + slow, fast * slow) == pytest.approx(-slow)
    assert slow_pole(fast + 3 * slow, fast * 3 * slow) == pytest.approx(-3 * slow)


def test_complex_pair_gives_its_real_part():
    assert slow_pole(1e7, 1e14) == pytest.approx(-5e6)
    assert slow_pole(1e7, 2.5e13) == pytest.approx(-5e6)


def test_slow_pole_refuses_negative_gains():
    with pytest.raises(ValueError):
        slow_pole(-1e7, 1e13)
    with pytest.raises(ValueError):
        slow_pole(1e7, 0.0)


# RELEASE ERRORS

def test_release_errors_add_the_offset_and_prescaler_period():
    least, largest = release_errors(1.0e-9, 0.01, 0.5, 4e9, 32)
    assert least == pytest.approx(1.0e-9 - 40e-12)
    assert largest == pytest.approx(1.0e-9 + 40e-12 + 0.5e-9)
    least, largest = release_errors(0.7e-9, 0.02, 0.7, 4e9, 32, prescaler_ratio=4)
    assert least == pytest.approx(0.7e-9 - 112e-12)
    assert largest == pytest.approx(0.7e-9 + 112e-12 + 1.0e-9)


def test_release_errors_refuse_missing_inputs():
    with pytest.raises(ValueError):
        release_errors(-1e-9, 0.01, 0.5, 4e9, 32)
    with pytest.raises(ValueError):
        release_errors(1e-9, 0.0, 0.5, 4e9, 32)
    with pytest.raises(ValueError):
        release_errors(1e-9, 0.01, 0.5, 0.0, 32)
