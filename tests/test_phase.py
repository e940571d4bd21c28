import numpy as np
import pytest

from measure.phase import phase_errors, worst_over_last

PERIOD = 8e-9


def reference(count=10, start=1e-9):
    return start + PERIOD * np.arange(count)


def test_late_feedback_is_positive():
    ref = reference()
    times, errors = phase_errors(ref, ref + 37e-12)
    assert errors == pytest.approx(np.full(10, 37e-12), abs=1e-16)
    assert times == pytest.approx(ref)


def test_early_feedback_is_negative():
    ref = reference()
    _, errors = phase_errors(ref, ref - 52e-12)
    assert errors == pytest.approx(np.full(10, -52e-12), abs=1e-16)


def test_pairs_with_the_nearest_edge():
    ref = reference()
    fb = ref[2:6] + np.array([3.5e-9, -3.5e-9, 0.4e-9, -0.6e-9])
    times, errors = phase_errors(ref, fb)
    assert times == pytest.approx([ref[2], ref[3], ref[4], ref[5]])
    assert errors == pytest.approx([3.5e-9, -3.5e-9, 0.4e-9, -0.6e-9])


def test_edges_outside_the_reference_are_dropped():
    ref = reference(4, start=10e-9)
    fb = np.array([1e-9, 10.1e-9, 18.2e-9, 60e-9])
    times, errors = phase_errors(ref, fb)
    assert len(errors) == 2
    assert errors == pytest.approx([0.1e-9, 0.2e-9])


def test_worst_whichever_comes_first():
    assert worst_over_last([1e-9, 5e-12, -30e-12, 12e-12], 3) == pytest.approx(30e-12)
    assert worst_over_last([1e-9, 12e-12, 30e-12, -5e-12], 3) == pytest.approx(30e-12)
    assert worst_over_last([1e-9, -40e-12, 3e-12], 2) == pytest.approx(40e-12)
    assert worst_over_last([-40e-12, 3e-12, 1e-9], 2) == pytest.approx(1e-9)


def test_worst_needs_enough_errors():
    with pytest.raises(ValueError, match="last 32"):
        worst_over_last(np.zeros(31), 32)


@pytest.mark.parametrize("ref, fb, message", [
    ([], [1e-9], "no reference"),
    ([1e-9, 9e-9], [], "no feedback"),
    ([1e-9], [1e-9], "two reference"),
    ([0, 8e-9, 16e-9, 25e-9], [8e-9], "uneven"),
    ([0, 8e-9, 16e-9], [16e-9, 8e-9], "increase"),
    ([0, 8e-9, 16e-9], [40e-9], "half a reference"),
])
def test_bad_edges_raise(ref, fb, message):
    with pytest.raises(ValueError, match=message):
        phase_errors(ref, fb)
