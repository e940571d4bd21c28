import math
import pathlib

import numpy as np
import pytest

from benches import block_figures as blocks
from benches.block_figures import (build_tuning, chain_delay, compliance, detector_timing, device_lines, filter_parts,
                          filter_without_parts, first_wide_cycle, mapped_curve, printed, tuning_plan)

CASES = pathlib.Path(__file__).parent / "cases" / "blocks"


# COMPLIANCE

def pump_current(offset, low_edge, high_edge):
    """Flat current that falls 0.2 per volt beyond 50 mV inside each edge, so it is 1% off exactly at the edge."""
    offset = np.asarray(offset)
    below = np.clip(-offset - (low_edge - 0.05), 0, None)
    above = np.clip(offset - (high_edge - 0.05), 0, None)
    return 24e-6 * (1 - 0.2 * below - 0.2 * above)


def test_compliance_edges_are_interpolated():
    offset = np.linspace(-0.6, 0.6, 49)
    low, high = compliance(offset, pump_current(offset, 0.25, 0.4))
    assert low == pytest.approx(0.25, abs=1e-9)
    assert high == pytest.approx(0.4, abs=1e-9)


def test_compliance_keeps_each_side_in_both_orders():
    offset = np.linspace(-0.6, 0.6, 49)
    low, high = compliance(offset, pump_current(offset, 0.4, 0.25))
    assert (low, high) == pytest.approx((0.4, 0.25), abs=1e-9)


def test_compliance_reads_a_sinking_current():
    offset = np.linspace(-0.6, 0.6, 49)
    low, high = compliance(offset, -pump_current(offset, 0.3, 0.45))
    assert (low, high) == pytest.approx((0.3, 0.45), abs=1e-9)


def test_compliance_stops_at_the_sweep_ends():
    offset = np.linspace(-0.6, 0.6, 49)
    assert compliance(offset, np.full(offset.shape, 24e-6)) == pytest.approx((0.6, 0.6))


@pytest.mark.parametrize("offset, current", [
    (np.linspace(0.1, 0.6, 11), np.full(11, 24e-6)),
    (np.linspace(0.6, -0.6, 11), np.full(11, 24e-6)),
    (np.linspace(-0.6, 0.6, 11), np.array([24e-6] * 5 + [float("nan")] + [24e-6] * 5)),
    (np.linspace(-0.6, 0.6, 11), np.zeros(11)),
    (np.linspace(-0.6, 0.6, 11), np.full(10, 24e-6)),
])
def test_compliance_fails_on_a_garbled_sweep(offset, current):
    with pytest.raises(ValueError):
        compliance(offset, current)


# DIVIDER CHAIN

def toggled(time, edge_times, high=1.8, edge=10e-12):
    """A square wave that toggles at each of edge_times, starting low."""
    levels = np.zeros_like(time)
    for k, t in enumerate(edge_times):
        ramp = np.clip((time - t) / edge + 0.5, 0, 1)
        levels = np.where(k % 2 == 0, levels + high * ramp, levels - high * ramp)
    return levels


def divide_chain(delays, f_tank=4e9, stop=20e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    tank = np.sin(2 * math.pi * f_tank * time)
    stages = [tank]
    rising = np.arange(1, int(stop * f_tank)) / f_tank
    for delay in delays:
        toggles = rising + delay
        toggles = toggles[toggles < stop - 50e-12]
        wave = toggled(time, toggles)
        stages.append(wave)
        rising = toggles[0::2]
    return time, stages


def test_chain_delay_adds_every_stage():
    delays = [30e-12, 60e-12, 70e-12, 80e-12, 90e-12]
    time, stages = divide_chain(delays)
    assert chain_delay(time, stages, 1e-9) == pytest.approx(sum(delays), abs=1e-12)


def test_chain_delay_takes_the_rising_clock_edge_of_a_slow_stage():
    # 300 ps is beyond half the 2 GHz clock period, so only the edge's direction tells which one caused it
    delays = [30e-12, 300e-12, 70e-12, 80e-12, 90e-12]
    time, stages = divide_chain(delays)
    assert chain_delay(time, stages, 1e-9) == pytest.approx(sum(delays), abs=1e-12)


def test_chain_delay_fails_without_a_tap32_edge():
    time, stages = divide_chain([30e-12, 60e-12, 70e-12, 80e-12, 90e-12])
    stages[-1] = np.zeros_like(time)
    with pytest.raises(ValueError):
        chain_delay(time, stages, 1e-9)


# LOCK WINDOW

def test_first_wide_cycle_is_the_cycle_holding_the_rise():
    ref = 2e-9 + 8e-9 * np.arange(10)
    assert first_wide_cycle(ref, np.array([ref[5] + 4.3e-9])) == 5
    assert first_wide_cycle(ref, np.array([ref[3] + 4.3e-9])) == 3


def test_first_wide_cycle_leaves_out_a_rise_at_the_start():
    ref = 2e-9 + 8e-9 * np.arange(10)
    assert first_wide_cycle(ref, np.array([ref[0] + 4.3e-9, ref[6] + 4.3e-9])) == 6


@pytest.mark.parametrize("rises", [np.array([]), np.array([42e-9, 58e-9]), np.array([19e-9])])
def test_first_wide_cycle_fails_without_one_rise_inside_the_ramp(rises):
    ref = 2e-9 + 8e-9 * np.arange(10)
    with pytest.raises(ValueError):
        first_wide_cycle(ref, rises)


# FILTER DEVICE LINES

def test_filter_parts_found_by_kind_and_nodes():
    parts = filter_parts(device_lines(CASES / "loop_filter_split.spice"))
    assert len(parts["c2"]) == 2
    assert parts["r1"] == ["xr1 aux vcm vss sky130_fd_pr__res_high_po w=1 l=64"]
    assert parts["c1"][0].startswith("xc1 aux vss")
    assert parts["r4"][0].startswith("xr4 out vctrl")
    assert parts["c4"] == ["xc4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"]


def test_filter_without_parts_keeps_the_wire_loads_and_renames_the_output():
    kept = filter_without_parts(device_lines(CASES / "loop_filter_split.spice")).splitlines()
    assert "xfamp aux main fout ib_opamp pd vdd 0 opamp" in kept
    assert "cfwout vctrl 0 30f" in kept
    assert not any("res_high_po" in line or "cap_mim" in line for line in kept)


def test_filter_without_a_part_fails():
    with pytest.raises(ValueError):
        filter_parts(device_lines(CASES / "loop_filter_no_c1.spice"))


# TUNING CURVES

def lc_frequency(c_band, c_varactor, inductance=1.2e-9):
    return 1 / (2 * math.pi * np.sqrt(inductance * (c_band + c_varactor)))


def test_mapped_curve_is_exact_for_an_lc_tank():
    vctrl = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    varactor = 0.25e-12 - 0.1e-12 * np.tanh(3 * (vctrl - 0.9))
    shape = lc_frequency(1.0e-12, varactor)
    other = lc_frequency(0.7e-12, varactor)
    assert mapped_curve(other[2], shape, shape[2]) == pytest.approx(other, rel=1e-12)


def test_tuning_plan_and_build_from_an_lc_tank():
    bands = list(range(16))
    vctrl = [0.3, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.5]
    varactor = 0.25e-12 - 0.1e-12 * np.tanh(3 * (np.array(vctrl) - 0.9))
    shape, plan = tuning_plan(bands, 1.8)
    assert shape == 8
    assert len(plan) == 9 + 15 + 2
    assert sorted(v for band, v in plan if band == 3) == [0.9]
    assert sorted(v for band, v in plan if band == 15) == [0.3, 0.9]
    assert sorted(v for band, v in plan if band == 0) == [0.3, 0.9]
    results = {(band, v): float(lc_frequency(1.2e-12 - 0.03e-12 * band, varactor[vctrl.index(v)]))
               for band, v in plan}
    tuning = build_tuning(results, bands, 1.8)
    assert tuning["vctrl_v"] == vctrl
    assert tuning["mapping_error_max_pct"] < 1e-9
    assert tuning["bands"]["3"] == pytest.approx(lc_frequency(1.2e-12 - 0.09e-12, varactor), rel=1e-12)


def test_tuning_fails_on_a_missing_point():
    bands = [4, 8]
    _, plan = tuning_plan(bands, 1.8)
    results = {point: 4e9 + 1e8 * point[1] for point in plan[1:]}
    with pytest.raises(ValueError):
        build_tuning(results, bands, 1.8)


def test_tuning_fails_on_a_falling_curve():
    bands = [8]
    _, plan = tuning_plan(bands, 1.8)
    results = {point: 4e9 - 1e8 * point[1] for point in plan}
    with pytest.raises(ValueError):
        build_tuning(results, bands, 1.8)


# PRINTED FIGURES

def test_printed_takes_the_last_value():
    report = "gain_db = 80.1\nother = 3\ngain_db             =  8.312e+01 at= 10\n"
    assert printed(report, "gain_db") == pytest.approx(83.12)


@pytest.mark.parametrize("report", ["other = 3\n", "gain_db = nan\n", "gain_db = high\n", "gain_db =\n"])
def test_printed_fails_on_a_missing_or_garbled_value(report):
    with pytest.raises(ValueError):
        printed(report, "gain_db")


# DETECTOR RAMPS

def pulses(time, starts, stops, high=1.8, edge=20e-12):
    level = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        level += high * (np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - stop) / edge + 0.5, 0, 1))
    return level


def detector_signals(reset=0.22e-9, ref_to_up=0.23e-9, buffer=0.2e-9, lag_threshold=412e-12, lead_threshold=388e-12):
    cycles = np.arange(blocks.PFD_CYCLES)
    time = np.arange(0.0, 8e-9 * (blocks.PFD_CYCLES + 1), 1e-12)
    source = 2e-9 + 8e-9 * cycles
    pin = source + buffer
    error = 250e-12 + 25e-12 * cycles
    signals = {"buffer_in": pulses(time, source, source + 4e-9)}
    for side, threshold in (("lag", lag_threshold), ("lead", lead_threshold)):
        fb = pin + error if side == "lag" else pin - error
        up_rise, dn_rise = pin + ref_to_up, fb + ref_to_up
        end = np.maximum(up_rise, dn_rise) + reset
        wide = int(np.argmax(error > threshold))
        signals[f"{side}_ref"] = pulses(time, pin, pin + 4e-9)
        signals[f"{side}_fb"] = pulses(time, fb, fb + 4e-9)
        signals[f"{side}_up"] = pulses(time, up_rise, end)
        signals[f"{side}_dn"] = pulses(time, dn_rise, end)
        signals[f"{side}_lockwin"] = pulses(time, [pin[wide] + 4.3e-9], [time[-1] + 1e-9])
    return time, signals


def test_detector_timing_from_known_ramps():
    time, signals = detector_signals()
    pfd, buffer = detector_timing(time, signals, 1.8)
    assert pfd["reset_delay_s"] == pytest.approx(0.22e-9, abs=1e-13)
    assert pfd["ref_to_up_s"] == pytest.approx(0.23e-9, abs=1e-13)
    assert buffer == pytest.approx(0.2e-9, abs=1e-13)
    # 412 ps falls between the 400 ps and 425 ps cycles, 388 ps between 375 ps and 400 ps
    assert pfd["lockwin_threshold_lag_s"] == pytest.approx(412.5e-12, abs=1e-13)
    assert pfd["lockwin_threshold_lead_s"] == pytest.approx(387.5e-12, abs=1e-13)
    assert pfd["lockwin_threshold_s"] == pytest.approx(400e-12, abs=1e-13)


def test_detector_timing_keeps_the_sides_apart():
    time, signals = detector_signals(lag_threshold=360e-12, lead_threshold=460e-12)
    pfd, _ = detector_timing(time, signals, 1.8)
    assert pfd["lockwin_threshold_lag_s"] == pytest.approx(362.5e-12, abs=1e-13)
    assert pfd["lockwin_threshold_lead_s"] == pytest.approx(462.5e-12, abs=1e-13)


def test_detector_timing_fails_when_the_ramp_never_turns_wide():
    time, signals = detector_signals()
    signals["lag_lockwin"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        detector_timing(time, signals, 1.8)


# DETECTOR GRID

def grid_corners(deck):
    start = deck.index("vgrid grid 0 pwl(")
    text = deck[start:deck.index(")", start)].split("pwl(")[1].replace("\n+", " ")
    values = text.split()
    return np.array([float(t) for t in values[0::2]]), values[1::2]


def test_detector_grid_holds_the_step_over_the_measured_cycles():
    times, levels = grid_corners(blocks.pfd_deck("header.spice", "cells.spice", 1.8))
    assert set(levels) == {"0m", "1m"}
    assert levels[0] != levels[1]

    # Windows of 10 ps corners, one around each of the cycles 1 to 3 that the delays are read from
    gaps = np.diff(times)
    breaks = np.flatnonzero(gaps > 20e-12)
    assert len(breaks) == 2
    assert np.allclose(np.delete(gaps, breaks), 10e-12, rtol=1e-3)
    pins = [2e-9 + blocks.PFD_EDGE / 2 + blocks.PFD_BUFFER_GUESS + k * blocks.PFD_PERIOD for k in (1, 2, 3)]
    for window, pin in zip(np.split(times, breaks + 1), pins):
        assert window[0] == pytest.approx(pin - 0.4e-9, abs=1e-13)
        assert window[-1] == pytest.approx(pin + 1.0e-9, abs=1e-13)


# TUNING JOBS

def test_tuning_calibrates_the_gates_once(monkeypatch, tmp_path):
    from benches import oscillator_deck

    calls = []

    # The gate mean sits 40 mV low and follows 60% of its preset.
    def fake_run(points, name, gate_offsets=None, **options):
        calls.append((name, list(points)))
        offsets = gate_offsets or [0.0] * len(points)
        found = []
        for (band, vctrl), offset in zip(points, offsets):
            gate = -0.04 + 0.6 * offset
            f_hz = 3.6e9 * (1 + 0.011 * band) * (1 + 0.05 * vctrl) - 1e8 * gate
            found.append(oscillator_deck.Tuning(band, vctrl, f_hz, 1.2, 0.63, 4e-3, gate))
        return found

    monkeypatch.setattr(oscillator_deck, "run_points", fake_run)
    monkeypatch.setattr(blocks.ngspice, "simulate", lambda name, text, run_dir: "vcm_v = 0.9")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    measured = blocks.measure_blocks(tmp_path, str(header), "n.spice", 1.8, parts=("tuning",))

    calibrating = [name for name, _ in calls if name.endswith(("_gates", "_gates_preset"))]
    assert calibrating == ["tuning_shape_gates", "tuning_shape_gates_preset"]
    _, plan = tuning_plan(list(range(16)), 1.8)
    run = [point for name, points in calls if name not in calibrating for point in points]
    assert sorted(run) == sorted(plan)
    assert set(measured["tuning"]["bands"]) == {str(band) for band in range(16)}


# DETECTOR RAMP

def pulse_of(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    values = [float(value.replace("p", "e-12")) for value in line.split("pulse(")[1].rstrip(")").split()]
    return values[2] + values[3] / 2, values[6]   # mid-rise of the first edge, period


def test_detector_lag_ramp_reaches_past_the_slowest_threshold():
    deck = blocks.pfd_deck("header.spice", "cells.spice", 1.71, blocks.PFD_LONG_CYCLES)
    reference_mid, period = pulse_of(deck, "vref")
    lag_mid, lag_period = pulse_of(deck, "vlag")
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    cycles = int((stop - reference_mid) // period) + 1
    errors = [lag_mid + k * lag_period - (reference_mid + k * period + blocks.PFD_BUFFER_GUESS) for k in range(cycles)]
    assert errors[0] == pytest.approx(225e-12, rel=1e-6)
    assert errors[1] - errors[0] == pytest.approx(25e-12, rel=1e-6)
    assert errors[-1] > 0.75e-9


def test_first_wide_cycle_tells_a_short_ramp_from_a_broken_one():
    ref_rises = 8e-9 * np.arange(17)
    with pytest.raises(blocks.ShortRamp):
        first_wide_cycle(ref_rises, [])
    with pytest.raises(ValueError) as raised:
        first_wide_cycle(ref_rises, [50e-9, 90e-9])
    assert not isinstance(raised.value, blocks.ShortRamp)


def fake_detector_runs(monkeypatch, short_at):
    runs = []
    monkeypatch.setattr(blocks.ngspice, "simulate", lambda name, text, run_dir: runs.append((name, text)) or "")

    def read(run_dir, vdd, cycles=blocks.PFD_CYCLES):
        if cycles in short_at:
            raise blocks.ShortRamp("lockwin rose 0 times over the rising ramp, once is expected")
        return {"cycles": cycles}, {"delay_s": 2.3e-10}

    monkeypatch.setattr(blocks, "read_detector", read)
    return runs


def stop_of(deck):
    return float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])


def test_detector_keeps_the_short_ramp_where_lockwin_rises(monkeypatch, tmp_path):
    runs = fake_detector_runs(monkeypatch, short_at=())
    pfd, _ = blocks.detector_figures("header.spice", "cells.spice", 1.8, str(tmp_path))
    assert pfd["cycles"] == 17
    assert [name for name, _ in runs] == ["detector"]


def test_detector_runs_the_long_ramp_after_a_short_one(monkeypatch, tmp_path):
    runs = fake_detector_runs(monkeypatch, short_at=(17,))
    pfd, _ = blocks.detector_figures("header.spice", "cells.spice", 1.71, str(tmp_path))
    assert pfd["cycles"] == 25
    assert [name for name, _ in runs] == ["detector", "detector_long"]
    assert stop_of(runs[1][1]) - stop_of(runs[0][1]) == pytest.approx(8 * blocks.PFD_PERIOD, rel=1e-6)


def test_detector_fails_when_the_long_ramp_is_short_too(monkeypatch, tmp_path):
    fake_detector_runs(monkeypatch, short_at=(17, 25))
    with pytest.raises(ValueError, match="rose 0 times"):
        blocks.detector_figures("header.spice", "cells.spice", 1.71, str(tmp_path))


# OP-AMP OPERATING POINT

def fake_opamp_runs(monkeypatch, notes):
    runs = []

    def simulate(name, text, run_dir):
        runs.append((name, text))
        note = notes[len(runs) - 1]
        (pathlib.Path(run_dir) / (name + ".err")).write_text(note)
        if "Error" in note:
            raise RuntimeError(f"ngspice failed on {name}.sp")
        return f"gain_db = {80 + len(runs)}"

    monkeypatch.setattr(blocks.ngspice, "simulate", simulate)
    return runs


def test_opamp_runs_once_where_source_stepping_converges(monkeypatch, tmp_path):
    runs = fake_opamp_runs(monkeypatch, ["Note: Starting source stepping\n"])
    report = blocks.opamp_report("header.spice", "cells.spice", 1.8, str(tmp_path))
    assert printed(report, "gain_db") == 81
    assert [name for name, _ in runs] == ["opamp"]
    assert ".options noopiter gminsteps=0\n" in runs[0][1]


def test_opamp_runs_again_with_gmin_stepping_after_a_transient_op(monkeypatch, tmp_path):
    runs = fake_opamp_runs(monkeypatch, ["Note: Starting source stepping\nNote: Transient op started\n", ""])
    report = blocks.opamp_report("header.spice", "cells.spice", 1.71, str(tmp_path))
    assert printed(report, "gain_db") == 82
    assert [name for name, _ in runs] == ["opamp", "opamp_gmin"]
    assert ".options noopiter\n" in runs[1][1]
    assert "gminsteps=0" not in runs[1][1]


def test_opamp_runs_again_after_a_transient_op_that_failed_its_measures(monkeypatch, tmp_path):
    failed = "Note: Transient op started\nError: measure  gbw_mhz  find(AT) : out of interval\n"
    runs = fake_opamp_runs(monkeypatch, [failed, ""])
    report = blocks.opamp_report("header.spice", "cells.spice", 1.71, str(tmp_path))
    assert printed(report, "gain_db") == 82
    assert [name for name, _ in runs] == ["opamp", "opamp_gmin"]


def test_opamp_keeps_an_error_of_its_own(monkeypatch, tmp_path):
    runs = fake_opamp_runs(monkeypatch, ["Error: measure  gbw_mhz  find(AT) : out of interval\n", ""])
    with pytest.raises(RuntimeError):
        blocks.opamp_report("header.spice", "cells.spice", 1.8, str(tmp_path))
    assert [name for name, _ in runs] == ["opamp"]


def test_opamp_fails_when_both_steppings_need_a_transient(monkeypatch, tmp_path):
    fake_opamp_runs(monkeypatch, ["Note: Transient op started\n"] * 2)
    with pytest.raises(ValueError, match="transient"):
        blocks.opamp_report("header.spice", "cells.spice", 1.71, str(tmp_path))


def test_opamp_fails_without_the_notes_of_its_run(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.ngspice, "simulate", lambda name, text, run_dir: "gain_db = 80")
    with pytest.raises(OSError):
        blocks.opamp_report("header.spice", "cells.spice", 1.8, str(tmp_path))
