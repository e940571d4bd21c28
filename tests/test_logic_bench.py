import importlib.util

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def pulse_wave(starts, width, stop=10e-9, edge=20e-12):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start - edge / 2, 0.0), (start + edge / 2, 1.8),
                   (start + width - edge / 2, 1.8), (start + width + edge / 2, 0.0)]
    points.append((stop, 0.0))
    t, v = zip(*points)
    grid = np.linspace(0.0, stop, 10001)
    return grid, np.interp(grid, t, v)


# EDGES

def test_edges_are_interpolated_at_the_threshold():
    t, v = pulse_wave([1e-9], 300e-12)
    found = logic.edges(t, v, 0.9)
    assert [rising for _, rising in found] == [True, False]
    assert [moment for moment, _ in found] == pytest.approx([1e-9, 1.3e-9], abs=1e-15)


# FIRST DETECTOR PULSE

def test_first_pulse_takes_the_earlier_of_up_and_dn():
    t, up = pulse_wave([1e-9], 300e-12)
    _, dn = pulse_wave([2e-9], 500e-12)
    start, name, width = logic.first_pulse(t, up, dn, 0.5e-9, 0.9)
    assert (name, start, width) == ("UP", pytest.approx(1e-9, abs=1e-15), pytest.approx(300e-12, abs=1e-15))
    start, name, width = logic.first_pulse(t, dn, up, 0.5e-9, 0.9)
    assert (name, width) == ("DN", pytest.approx(300e-12, abs=1e-15))


def test_first_pulse_skips_one_already_high_at_release():
    t, up = pulse_wave([1e-9, 3e-9], 400e-12)
    _, dn = pulse_wave([6e-9], 100e-12)
    start, name, width = logic.first_pulse(t, up, dn, 1.2e-9, 0.9)
    assert (name, start) == ("UP", pytest.approx(3e-9, abs=1e-15))


def test_first_pulse_without_pulses_is_none():
    t = np.array([0.0, 10e-9])
    flat = np.zeros(2)
    assert logic.first_pulse(t, flat, flat, 0.0, 0.9) is None


# SEARCH RULE

BANDS = [4e9 * 1.01 ** (band - 8) for band in range(16)]


@pytest.mark.parametrize("f_target, band, fail", [
    (BANDS[8] * 1.0045, 8, False),
    (BANDS[8] * 0.999, 8, False),
    (BANDS[7] * 1.006, 8, False),
    (BANDS[0] * 1.004, 0, False),
    (BANDS[0] / 1.015, 0, True),
    (BANDS[15] * 1.015, 15, True),
    (BANDS[15] * 1.005, 15, False),
])
def test_search_rule_on_known_bands(f_target, band, fail):
    assert logic.search_choice(BANDS, f_target / logic.N) == (band, fail)


# TAP CHANGE

def trace(lines):
    return logic.Trace("\n".join(lines + ["end 100.0"]))


def test_gated_change_accepts_a_change_inside_a_long_gate():
    good = trace(["trace 0.0 out_en 1", "trace 0.0 sel 0", "trace 10.0 out_en 0", "trace 26.0 sel 1",
                  "trace 58.0 out_en 1"])
    assert logic.gated_change(good)


def test_gated_change_refuses_a_change_with_out_en_high_or_a_short_gate():
    open_mux = trace(["trace 0.0 out_en 1", "trace 0.0 sel 0", "trace 26.0 sel 1"])
    short = trace(["trace 0.0 out_en 1", "trace 0.0 sel 0", "trace 10.0 out_en 0", "trace 26.0 sel 1",
                   "trace 42.0 out_en 1"])
    assert not logic.gated_change(open_mux)
    assert not logic.gated_change(short)


# RESET TEST LOG

def test_reset_log_gives_the_count():
    text = "\n".join(f"check {name}_after_2us outputs=0" for name in ("a", "b", "c")) + "\nreset_unknowns = 3\n"
    assert logic.reset_unknowns(text) == 3


def test_reset_log_that_stopped_early_fails():
    with pytest.raises(ValueError):
        logic.reset_unknowns("check a_after_2us outputs=0\nreset_unknowns = 0\n")
    with pytest.raises(ValueError):
        logic.reset_unknowns("garbled")


# RUNT PULSES

def test_runt_is_judged_by_the_tap_selected_when_it_starts():
    t, clk = pulse_wave([1e-9, 2e-9, 3e-9], 500e-12)
    _, short = pulse_wave([1e-9, 2e-9, 3e-9], 150e-12)
    low = np.zeros_like(t)
    high = np.full_like(t, 1.8)
    assert logic.runt_pulses(t, clk, low, high, 0.9, [125e-12, 500e-12, 1e-9, 4e-9]) == []
    runts = logic.runt_pulses(t, short, low, high, 0.9, [125e-12, 500e-12, 1e-9, 4e-9])
    assert [width for _, width, _ in runts] == pytest.approx([150e-12] * 3, abs=1e-15)
    assert logic.runt_pulses(t, short, low, low, 0.9, [125e-12, 500e-12, 1e-9, 4e-9]) == []
