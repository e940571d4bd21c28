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


# REFERENCE STEP AND MOVE

def test_step_time_lies_halfway_between_two_edges():
    assert logic.step_between_edges(125e6, 37e-6, 0.5e-9) == pytest.approx(37e-6 + 2e-9 + 2.25e-9, abs=1e-15)
    from model import macro
    for f_ref in (121.9e6, 125e6, 128.1e6):
        for step in (0.5e-9, -0.5e-9):
            moment = logic.step_between_edges(f_ref, 37e-6, step)
            assert 37e-6 < moment < 37e-6 + 1 / f_ref
            macro.reference_edges({"f_hz": f_ref, "step_s": step, "step_time_s": moment}, 38e-6)


def test_moved_reference_needs_exactly_one_card():
    deck = "title\n" + logic.REFERENCE_CARD + "+ freq=1.219e+08\nnref ref_source 0 swavelo_reference_model\n"
    moved = logic.moved_reference(deck, 38.5e-6, 128.1e6, 121.9e6)
    assert "+ freq_step=6200000 freq_step_time=3.85e-05\n" in moved
    assert moved.index("freq_step=") < moved.index("+ freq=")
    with pytest.raises(RuntimeError):
        logic.moved_reference("title\nnref ref_source 0 other\n", 38.5e-6, 128.1e6, 121.9e6)
    with pytest.raises(RuntimeError):
        logic.moved_reference(deck + logic.REFERENCE_CARD, 38.5e-6, 128.1e6, 121.9e6)


def test_moved_reference_changes_the_period_in_ngspice(tmp_path):
    from model import macro
    stop, moment = 400e-9, 200e-9
    source, _ = macro.reference_source({"f_hz": 125e6}, stop, 1.8)
    lines = ["reference move", source, ".options method=trap reltol=1e-4", ".control"]
    lines += [f"pre_osdi {path}" for path in macro.osdi(str(tmp_path))]
    lines += [f"tran 10p {stop} 0 1n", "set filetype=binary", "write {raw} v(ref_in)", ".endc", ".end"]
    deck = logic.moved_reference("\n".join(lines) + "\n", moment, 100e6, 125e6)
    data = macro.run(deck, str(tmp_path), "move")
    rises = np.array([when for when, high in logic.edges(data["time"], data["ref_in"], 0.9) if high])
    before, after = np.diff(rises[rises < moment]), np.diff(rises[rises > moment + 10e-9])
    assert len(before) > 15 and len(after) > 15
    assert before == pytest.approx(8e-9, abs=5e-12)
    assert after == pytest.approx(10e-9, abs=5e-12)


# LOCK SPANS

def test_lock_spans_give_the_fall_the_return_and_the_hold_rises():
    t = np.linspace(0.0, 40e-9, 40001)
    lock = np.where((t < 10e-9) | (t > 22e-9), 1.8, 0.0)
    hold = np.where((t > 15e-9) & (t < 30e-9), 1.8, 0.0)
    fall, rise, opened = logic.lock_spans(t, lock, hold, 5e-9, 40e-9, 0.9)
    assert fall == pytest.approx(10e-9, abs=2e-12)
    assert rise == pytest.approx(22e-9, abs=2e-12)
    assert opened == [pytest.approx(15e-9, abs=2e-12)]
    assert logic.lock_spans(t, lock, hold, 5e-9, 14e-9, 0.9) == (pytest.approx(10e-9, abs=2e-12), None, [])
    assert logic.lock_spans(t, np.full_like(t, 1.8), hold, 5e-9, 40e-9, 0.9)[:2] == (None, None)
