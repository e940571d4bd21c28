import math

import numpy as np
import pytest

from benches.noise_sources import phase_steps
from model.noise import integrated_jitter, oscillator_phase_noise, windowed_density

CARRIER = 4.0e9


# INTEGRATED JITTER

def test_flat_spectrum():
    # -110 dBc/Hz over 10 kHz to 40 MHz, both sidebands counted
    expected = math.sqrt(2 * 1e-11 * (40e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert expected == pytest.approx(1.1254e-12, rel=1e-4)
    f = np.geomspace(10e3, 40e6, 50)
    assert integrated_jitter(f, np.full(f.shape, -110.0), CARRIER) == pytest.approx(expected, rel=1e-6)


def test_flat_spectrum_on_two_points():
    assert integrated_jitter([10e3, 40e6], [-110.0, -110.0], CARRIER) == pytest.approx(1.1254e-12, rel=1e-4)


def test_one_over_f_squared_on_a_coarse_grid():
    # L(f) = -100 dBc/Hz at 100 kHz falling 20 dB a decade: the integral is 1e-10 * 1e10 * (1/1e4 - 1/4e7)
    expected = math.sqrt(2 * (1e-4 - 2.5e-8)) / (2 * math.pi * CARRIER)
    assert expected == pytest.approx(5.626e-13, rel=1e-3)
    f = np.geomspace(1e3, 1e8, 11)
    level = -100 - 20 * np.log10(f / 1e5)
    assert integrated_jitter(f, level, CARRIER) == pytest.approx(expected, rel=1e-6)


def test_limits_clip_a_wider_spectrum():
    f = np.geomspace(1e3, 1e9, 25)
    wide = integrated_jitter(f, np.full(f.shape, -110.0), CARRIER)
    assert wide == pytest.approx(1.1254e-12, rel=1e-4)


def test_one_over_f_segment_is_exact():
    # -10 dB a decade gives a logarithm: L = 1e-9 * (1e4 / f)
    f = np.array([1e4, 1e5, 1e6, 1e7, 4e7])
    level = -90 - 10 * np.log10(f / 1e4)
    expected = math.sqrt(2 * 1e-9 * 1e4 * math.log(4e7 / 1e4)) / (2 * math.pi * CARRIER)
    assert integrated_jitter(f, level, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_louder_spectrum_gives_more_jitter_by_the_square_root():
    f = np.geomspace(10e3, 40e6, 10)
    quiet = integrated_jitter(f, np.full(f.shape, -113.0103), CARRIER)
    loud = integrated_jitter(f, np.full(f.shape, -110.0), CARRIER)
    assert loud / quiet == pytest.approx(math.sqrt(2), rel=1e-4)


@pytest.mark.parametrize("f, level", [
    ([10e3, 1e6, 40e6], [-110.0, float("nan"), -110.0]),
    ([10e3, 40e6, 1e6], [-110.0, -110.0, -110.0]),
    ([20e3, 1e6, 40e6], [-110.0, -110.0, -110.0]),
    ([10e3, 1e6, 20e6], [-110.0, -110.0, -110.0]),
    ([10e3, 1e6, 40e6], [-110.0, -110.0]),
    ([0.0, 1e6, 40e6], [-110.0, -110.0, -110.0]),
    ([10e3], [-110.0]),
])
def test_garbled_spectrum_fails(f, level):
    with pytest.raises(ValueError):
        integrated_jitter(f, level, CARRIER)


# PUMP WINDOW

def test_white_noise_is_scaled_by_the_duty():
    sweep = np.geomspace(1e3, 10e9, 29)
    density = np.full(sweep.shape, 1e-22)
    result = windowed_density([10e3, 1e6, 40e6], sweep, density, 0.03, 125e6)
    assert result == pytest.approx(np.full(3, 0.03e-22), rel=1e-6)


def test_slow_noise_is_scaled_by_the_square_of_the_duty():
    sweep = np.geomspace(1e3, 10e9, 57)
    density = 1e-22 * (1 + 1e9 / sweep)
    result = windowed_density([10e3], sweep, density, 0.04, 125e6)
    # 0.04^2 of the flicker at 10 kHz, 0.04 of the white floor, and a small alias of the flicker tail
    assert result[0] == pytest.approx(0.04 ** 2 * 1e5 * 1e-22 + 0.04 * 1e-22, rel=0.02)


def test_window_rejects_a_duty_outside_zero_to_one():
    sweep = np.geomspace(1e3, 10e9, 29)
    with pytest.raises(ValueError):
        windowed_density([1e6], sweep, np.full(sweep.shape, 1e-22), 1.5, 125e6)


# IMPULSE SENSITIVITY

def kicked_pair(steps, kick_times, period=250e-12, step=0.5e-12, stop=12e-9):
    """A quiet sine and a copy whose phase jumps by steps[k] at kick_times[k]."""
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * time / period
    kicked_phase = phase.copy()
    for jump, t in zip(steps, kick_times):
        kicked_phase[time >= t] += jump
    return time, np.sin(phase), np.sin(kicked_phase)


def test_phase_steps_recover_known_jumps_and_their_sign():
    period = 250e-12
    kicks = np.array([2e-9, 3.1e-9, 4.3e-9, 5.45e-9])
    steps = np.array([0.02, -0.01, 0.005, -0.03])
    time, quiet, kicked = kicked_pair(steps, kicks)
    phases, found, measured_period = phase_steps(time, quiet, kicked, kicks, 6.5e-9)
    assert measured_period == pytest.approx(period, rel=1e-6)
    assert found == pytest.approx(steps, abs=2e-4)
    expected = 2 * math.pi * (((kicks + 5e-12) / period) % 1.0)
    assert phases == pytest.approx(expected, abs=1e-3)


def test_phase_steps_fail_on_a_slipped_copy():
    kicks = np.array([2e-9, 3e-9])
    time, quiet, kicked = kicked_pair([2.0, 0.0], kicks)
    with pytest.raises(ValueError):
        phase_steps(time, quiet, kicked, kicks, 4e-9)


def test_white_oscillator_noise_from_a_constant_sensitivity():
    sweep = np.geomspace(1e3, 10e9, 29)
    densities = [np.full(sweep.shape, 4e-22)] * 4
    sensitivity = np.full(4, 1e11)
    f = np.array([1e5, 1e6])
    result = oscillator_phase_noise(f, sensitivity, densities, CARRIER, sweep)
    assert result == pytest.approx(1e22 * 4e-22 / (2 * math.pi * f) ** 2, rel=1e-6)


def test_flicker_cancels_on_an_odd_sensitivity():
    sweep = np.geomspace(1e3, 10e9, 57)
    density = 1e-22 * (1 + 1e8 / sweep)
    sensitivity = np.array([1e11, -1e11, 1e11, -1e11])
    f = np.array([1e4])
    result = oscillator_phase_noise(f, sensitivity, [density] * 4, CARRIER, sweep)
    white = float(np.interp(np.log(CARRIER), np.log(sweep), np.log(density)))
    assert result[0] == pytest.approx(1e22 * math.exp(white) / (2 * math.pi * 1e4) ** 2, rel=1e-6)

    same_sign = oscillator_phase_noise(f, np.abs(sensitivity), [density] * 4, CARRIER, sweep)
    assert same_sign[0] > 1e3 * result[0]


# DEVICE NOISE DECK

def test_device_deck_ties_the_varactor_power_down_to_the_deck_pd():
    from benches import noise_sources
    deck = noise_sources.device_deck("header.spice", "cells.spice", 1.8, 4, 0.79)
    assert "var_pd" not in deck
    assert "\nvpd pd 0 0\n" in deck
    switch = [line for line in deck.splitlines() if line.startswith("xvar_mpd ")]
    assert len(switch) == 1 and switch[0].split()[2] == "pd"
