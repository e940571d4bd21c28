import importlib
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
VDD = 1.8
EDGE = 40e-12
GAIN = 6.6e-6 / 1e-12  # change of C2 per cycle for each ps of skew, as at tt


@pytest.fixture
def pump(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    monkeypatch.syspath_prepend(str(BENCHES))
    for module in ("pumpbench", "ngspice"):
        sys.modules.pop(module, None)
    return importlib.import_module("pumpbench")


def clock(time, rises, period):
    """Square wave with EDGE ramps whose rising mid-edges are at rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + period / 2 - EDGE / 2, VDD), (rise + period / 2 + EDGE / 2, 0.0)]
    points.append((time[-1], 0.0))
    t, v = zip(*points)
    return np.interp(time, t, v)


def write(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def sweep_file(pump, folder, zero, offset, gain=GAIN, pin_offset=0.0):
    """sweep.txt of a sweep around a pin offset, whose charge per cycle is gain times the skew past zero."""
    skews = pump.sweep_skews() - offset + pin_offset
    ref = pump.PERIOD * (1 + np.arange(len(skews) + 1))
    fb = ref[:-1] + skews
    time = np.arange(0, ref[-1] + pump.PERIOD, 5e-12)
    step = np.zeros_like(time)
    for edge, skew in zip(ref, skews):
        step[time > edge + 0.5e-9] += gain * (skew - zero)
    out = 1.0 + step
    main = np.full_like(time, 0.9)
    write(folder / "sweep.txt", [time, clock(time, ref, pump.PERIOD), clock(time, fb, pump.PERIOD), out, main])


# ZERO-CHARGE SKEW

def test_zero_is_found_in_both_signs(pump, tmp_path):
    for zero in (-7e-12, 12e-12):
        sweep_file(pump, tmp_path, zero, offset=90e-12, pin_offset=90e-12)
        found, zeros, pin_offset = pump.zero_charge_skew(90e-12)
        assert found == pytest.approx(zero, abs=0.05e-12)
        assert zeros == pytest.approx([zero, zero], abs=0.05e-12)
        assert pin_offset == pytest.approx(90e-12, abs=0.05e-12)


def test_pin_offset_is_the_pin_skew_less_the_source_skew(pump, tmp_path):
    sweep_file(pump, tmp_path, 3e-12, offset=80e-12, pin_offset=95e-12)
    found, _, pin_offset = pump.zero_charge_skew(80e-12)
    assert pin_offset == pytest.approx(95e-12, abs=0.05e-12)
    assert found == pytest.approx(3e-12, abs=0.05e-12)


def test_charge_against_the_skew_fails(pump, tmp_path):
    sweep_file(pump, tmp_path, 5e-12, offset=0.0, gain=-GAIN)
    with pytest.raises(ValueError, match="sign chain"):
        pump.zero_charge_skew(0.0)


def test_zero_outside_the_sweep_fails(pump, tmp_path):
    sweep_file(pump, tmp_path, 120e-12, offset=0.0)
    with pytest.raises(ValueError):
        pump.zero_charge_skew(0.0)


def test_missing_or_short_sweep_fails(pump, tmp_path):
    with pytest.raises(ValueError):
        pump.zero_charge_skew(0.0)
    time = np.arange(0, 50e-9, 1e-12)
    rises = pump.PERIOD * (1 + np.arange(5))
    wave = clock(time, rises, pump.PERIOD)
    write(tmp_path / "sweep.txt", [time, wave, wave, np.ones_like(time), np.ones_like(time)])
    with pytest.raises(ValueError, match="edges"):
        pump.zero_charge_skew(0.0)


# PATH OFFSET

def test_path_offset_reads_late_and_early_feedback(pump, tmp_path):
    ref = pump.PERIOD * (1 + np.arange(4))
    time = np.arange(0, ref[-1] + pump.PERIOD, 1e-12)
    for delay in (95e-12, -30e-12):
        write(tmp_path / "delay.txt", [time, clock(time, ref, pump.PERIOD), clock(time, ref + delay, pump.PERIOD)])
        assert pump.path_offset() == pytest.approx(delay, abs=0.05e-12)


def test_path_offset_with_a_missing_edge_fails(pump, tmp_path):
    ref = pump.PERIOD * (1 + np.arange(4))
    time = np.arange(0, ref[-1] + pump.PERIOD, 1e-12)
    write(tmp_path / "delay.txt", [time, clock(time, ref, pump.PERIOD), clock(time, ref[:2], pump.PERIOD)])
    with pytest.raises(ValueError):
        pump.path_offset()


# DIV16 SOURCE

def div16_wave(pump, text):
    values = [float(token) for token in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_div16_rises_twice_a_cycle_with_the_given_rise_second(pump):
    rises = np.array([8e-9, 16.004e-9, 23.996e-9])
    text = pump.fb_pwl(rises, 30e-9)
    assert text.startswith("vdiv16 div16 0 pwl(")
    time, volts = div16_wave(pump, text)
    assert np.all(np.diff(time) > 0)
    fine = np.arange(0, 30e-9, 0.1e-12)
    wave = np.interp(fine, time, volts)
    from measure import edges
    up = edges.crossings(fine, wave, VDD / 2, "rise")
    down = edges.crossings(fine, wave, VDD / 2, "fall")
    assert up[1::2] == pytest.approx(rises, abs=0.2e-12)
    assert up[0::2] == pytest.approx(rises - pump.PERIOD / 2, abs=0.2e-12)
    assert down == pytest.approx(np.sort(np.concatenate([rises - pump.PERIOD / 4, rises + pump.PERIOD / 4])),
                                 abs=0.2e-12)
    assert volts[0] == 0.0 and volts[-1] == 0.0


def test_div16_rise_inside_the_reset_fails(pump):
    with pytest.raises(ValueError, match="reset"):
        pump.fb_pwl(np.array([4.5e-9, 12.5e-9]), 20e-9)
