import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import oscillator_deck  # noqa: E402


def write_tank(path, frequency, amplitude, common_mode, current, start=4e-9, stop=9e-9, step=5e-12,
               gate_shift=0.0, bias=1.5):
    time = np.arange(start, stop, step)
    positive = common_mode + 0.5 * amplitude * np.sin(2 * np.pi * frequency * time)
    negative = common_mode - 0.5 * amplitude * np.sin(2 * np.pi * frequency * time)
    supply = np.full_like(time, -current)
    gate_a = bias + gate_shift + 0.4 * np.sin(2 * np.pi * frequency * time)
    gate_b = bias + gate_shift - 0.4 * np.sin(2 * np.pi * frequency * time)
    np.savetxt(path, np.column_stack([time, positive, negative, supply, gate_a, gate_b, np.full_like(time, bias)]))


def test_known_tank(tmp_path):
    path = tmp_path / "tank.txt"
    write_tank(path, 4.1e9, 1.2, 0.63, 4.0e-3)
    point = oscillator_deck.read_point(path, 9, 0.9)
    assert point.f_hz == pytest.approx(4.1e9, rel=1e-3)
    assert point.swing_v == pytest.approx(1.2, rel=1e-2)
    assert point.common_mode_v == pytest.approx(0.63, abs=1e-3)
    assert point.current_a == pytest.approx(4.0e-3, rel=1e-6)
    assert (point.band, point.vctrl) == (9, 0.9)
    assert point.gate_shift_v == pytest.approx(0.0, abs=1e-4)
    assert point.correction_hz == 0.0


def test_gate_shift_is_read_against_the_bias_node(tmp_path):
    path = tmp_path / "tank.txt"
    write_tank(path, 4.0e9, 1.2, 0.63, 4.0e-3, gate_shift=-0.055, bias=1.52)
    assert oscillator_deck.read_point(path, 9, 0.9).gate_shift_v == pytest.approx(-0.055, abs=2e-4)
    write_tank(path, 4.0e9, 1.2, 0.63, 4.0e-3, gate_shift=0.012, bias=1.61)
    assert oscillator_deck.read_point(path, 9, 0.9).gate_shift_v == pytest.approx(0.012, abs=2e-4)


def test_window_skips_the_start(tmp_path):
    path = tmp_path / "tank.txt"
    time = np.arange(4e-9, 9e-9, 5e-12)
    frequency = np.where(time < 5e-9, 2.0e9, 4.0e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 5e-12
    tank = 0.5 * np.sin(phase)
    flat = np.full_like(time, 1.5)
    np.savetxt(path, np.column_stack([time, 0.65 + tank, 0.65 - tank, np.full_like(time, -3e-3), flat, flat, flat]))
    assert oscillator_deck.read_point(path, 0, 0.3).f_hz == pytest.approx(4.0e9, rel=2e-3)


def test_dead_tank_fails(tmp_path):
    path = tmp_path / "tank.txt"
    write_tank(path, 4.0e9, 0.1, 0.65, 1e-3)
    with pytest.raises(ValueError, match="does not oscillate"):
        oscillator_deck.read_point(path, 3, 0.9)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        oscillator_deck.read_point(tmp_path / "none.txt", 0, 0.9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("4e-9 0.6 0.7 -1e-3 1.5 1.5 1.5\n4.005e-9 0.6 nonsense -1e-3 1.5 1.5 1.5\n")
    with pytest.raises(ValueError):
        oscillator_deck.read_point(garbled, 0, 0.9)
    short = tmp_path / "short.txt"
    time = np.arange(4e-9, 9e-9, 5e-12)
    tank = 0.5 * np.sin(2 * np.pi * 4e9 * time)
    np.savetxt(short, np.column_stack([time, 0.65 + tank, 0.65 - tank, np.full_like(time, -3e-3)]))
    with pytest.raises(ValueError, match="signals"):
        oscillator_deck.read_point(short, 0, 0.9)


def test_deck_sets_band_bits_and_control_voltage():
    text = oscillator_deck.oscillator_deck([(5, 0.3), (10, 1.5)], "case", "h.spice", "n.spice", 1.8)
    first, second = text.split("\nreset\n")[:2]
    assert "alterparam vc=0.3000" in first
    assert "alterparam bit3=0\nalterparam bit2=1\nalterparam bit1=0\nalterparam bit0=1" in first
    assert "alterparam vc=1.5000" in second
    assert "alterparam bit3=1\nalterparam bit2=0\nalterparam bit1=1\nalterparam bit0=0" in second
    assert "wrdata case_0.txt" in text and "wrdata case_1.txt" in text
    assert ".ic v(tankp)=0.6500 v(tankn)=0.6500" in text
    assert "v(xdiv.xscl.mn)=1.300" in text


def test_deck_keeps_r4_and_a_1_ma_kick_unless_asked():
    text = oscillator_deck.oscillator_deck([(8, 0.9)], "case", "h.spice", "n.spice", 1.8)
    assert "xr4 vset vctrl 0 sky130_fd_pr__res_high_po w=1 l=14.3" in text
    assert "pulse(0 0.001 10p" in text

    text = oscillator_deck.oscillator_deck([(8, 0.9)], "case", "h.spice", "n.spice", 1.8, kick=8e-3, vctrl_ohms=50,
                                           stop=4e-9)
    assert "xr4" not in text and "\nr4 vset vctrl 50\n" in text
    assert "pulse(0 0.008 10p" in text
    assert "tran 5.0000e-12 4.0000e-09" in text


def test_deck_presets_the_gates_from_their_bias_node():
    text = oscillator_deck.oscillator_deck([(8, 0.9), (2, 0.3)], "case", "h.spice", "n.spice", 1.8,
                                           gate_offsets=[0.055, 0.0421])
    assert ".ic v(xosc.xvaractor.ga)={gate} v(xosc.xvaractor.gb)={gate}" in text
    assert text.index('set gatebias = "$&v(xosc.xvaractor.vb)"') < text.index("tran ")
    first, second = text.split("\nreset\n")[:2]
    assert "let preset = $gatebias + 0.05500\nalterparam gate=$&preset" in first
    assert "let preset = $gatebias + 0.04210" in second
    assert "v(xosc.xvaractor.ga) v(xosc.xvaractor.gb) v(xosc.xvaractor.vb)" in text

    plain = oscillator_deck.oscillator_deck([(8, 0.9)], "case", "h.spice", "n.spice", 1.8)
    assert "gatebias" not in plain and ".ic v(xosc.xvaractor.ga)" not in plain
    with pytest.raises(ValueError):
        oscillator_deck.oscillator_deck([(8, 0.9), (2, 0.3)], "case", "h.spice", "n.spice", 1.8,
                                        gate_offsets=[0.05])


def test_calibration_band_has_most_points_then_nearest_the_middle():
    assert oscillator_deck.calibration_band([(3, 0.3), (3, 0.9), (8, 0.9)]) == 3
    assert oscillator_deck.calibration_band([(0, 0.3), (15, 0.3), (8, 0.3), (7, 0.9)]) == 7
    assert oscillator_deck.calibration_band([(12, 0.3), (1, 0.3)]) == 12
    assert oscillator_deck.calibration_band([(1, 0.3), (12, 0.3)]) == 12


def tuning(band, vctrl, f_hz, gate_shift_v):
    return oscillator_deck.Tuning(band, vctrl, f_hz, 1.2, 0.63, 4e-3, gate_shift_v)


def test_preset_offset_on_a_line_through_two_runs():
    unset = [tuning(8, 0.3, 3.80e9, -0.030), tuning(8, 0.9, 3.90e9, -0.040)]
    preset = [tuning(8, 0.3, 3.80e9, -0.015), tuning(8, 0.9, 3.90e9, -0.010)]
    offsets = oscillator_deck.preset_offsets(unset, preset)
    assert offsets[0.3] == pytest.approx(0.060)
    assert offsets[0.9] == pytest.approx(0.040 / 0.75)

    # A small shift is tried with a fixed 10 mV step.
    offsets = oscillator_deck.preset_offsets([tuning(8, 0.9, 3.9e9, -0.002)], [tuning(8, 0.9, 3.9e9, 0.004)])
    assert offsets[0.9] == pytest.approx(0.002 / 0.6)
    assert oscillator_deck.trial_offset(0.003) == 0.01 and oscillator_deck.trial_offset(0.012) == -0.012

    with pytest.raises(ValueError, match="a volt of preset"):
        oscillator_deck.preset_offsets([tuning(8, 0.9, 3.9e9, -0.040)], [tuning(8, 0.9, 3.9e9, -0.039)])
    with pytest.raises(ValueError, match="a volt of preset"):
        oscillator_deck.preset_offsets([tuning(8, 0.9, 3.9e9, -0.040)], [tuning(8, 0.9, 3.9e9, -0.080)])
    with pytest.raises(ValueError, match="do not match"):
        oscillator_deck.preset_offsets([tuning(8, 0.9, 3.9e9, -0.040)], [tuning(7, 0.9, 3.9e9, 0.0)])


def test_gate_slope_from_a_line_through_the_runs():
    unset = [tuning(8, 0.3, 3.800e9, -0.060), tuning(8, 0.9, 3.900e9, -0.050)]
    preset = [tuning(8, 0.3, 3.799e9, -0.020), tuning(8, 0.9, 3.896e9, -0.025)]
    last = [tuning(8, 0.3, 3.7985e9, 0.000), tuning(8, 0.9, 3.892e9, 0.000)]
    slopes = oscillator_deck.gate_slopes([unset, preset, last])
    assert slopes[0.3][0] == pytest.approx(-1.5e6 / 0.060, rel=0.05)
    assert slopes[0.3][1] == 3.7985e9
    assert slopes[0.9][0] == pytest.approx(-8e6 / 0.050, rel=1e-6)

    with pytest.raises(ValueError, match="moved the gates"):
        oscillator_deck.gate_slopes([[tuning(8, 0.9, 3.9e9, -0.050)], [tuning(8, 0.9, 3.899e9, -0.049)]])
    with pytest.raises(ValueError, match="do not match"):
        oscillator_deck.gate_slopes([[tuning(8, 0.9, 3.9e9, -0.050)], [tuning(7, 0.9, 3.9e9, 0.0)]])


def test_settle_moves_along_the_slope_scaled_as_f_cubed():
    slope = -130e6
    point = oscillator_deck.settle(tuning(3, 0.9, 4.0e9, 0.010), slope, 4.0e9)
    assert point.f_hz == pytest.approx(4.0e9 + 1.3e6, abs=1.0)
    assert point.correction_hz == pytest.approx(1.3e6, abs=1.0)
    point = oscillator_deck.settle(tuning(3, 0.9, 4.4e9, -0.010), slope, 4.0e9)
    assert point.correction_hz == pytest.approx(-1.3e6 * 1.1 ** 3, abs=1.0)
    with pytest.raises(ValueError, match="off its bias"):
        oscillator_deck.settle(tuning(3, 0.9, 4.0e9, -0.045), slope, 4.0e9)


# FAKE OSCILLATOR
# Each band's frequency falls linearly with the gate mean, with a slope that goes as f cubed,
# and the swing pulls the gate mean down by an amount that differs between bands.

def settled(band, vctrl):
    return 3.6e9 * (1 + 0.011 * band) * (1 + 0.03 * (vctrl - 0.9))


def slope(band, vctrl):
    return -(100e6 + 60e6 * vctrl) * (settled(band, vctrl) / 4e9) ** 3


# The gate mean follows only 60% of the preset, as in the oscillator, and at 1.5 V the
# calibration band hardly moves at all without one.
def shift(band, vctrl, offset):
    return -0.050 - 0.002 * band + 0.01 * vctrl + 0.048 * (vctrl == 1.5) + 0.6 * offset


def fake_runner(calls):
    def fake_run(points, name, gate_offsets=None, **options):
        gate_offsets = gate_offsets or [0.0] * len(points)
        calls.append((name, list(points), list(gate_offsets)))
        found = []
        for (band, vctrl), offset in zip(points, gate_offsets):
            gate = shift(band, vctrl, offset)
            found.append(tuning(band, vctrl, settled(band, vctrl) + slope(band, vctrl) * gate, gate))
        return found
    return fake_run


def test_tune_returns_the_frequency_at_the_settled_gate(monkeypatch):
    calls = []
    monkeypatch.setattr(oscillator_deck, "run_points", fake_runner(calls))
    points = [(0, 0.3), (0, 0.9), (15, 1.5), (8, 0.9), (8, 0.3), (8, 1.5)]
    result = oscillator_deck.tune(points, run_dir="r", header="h", netlist="n", vdd=1.8)
    assert [(p.band, p.vctrl) for p in result] == points
    for point in result:
        early = settled(point.band, point.vctrl) + slope(point.band, point.vctrl) * shift(point.band, point.vctrl, 0)
        if (point.band, point.vctrl) != (8, 1.5):
            assert abs(early - settled(point.band, point.vctrl)) > 3e6
        assert point.f_hz == pytest.approx(settled(point.band, point.vctrl), abs=0.05e6)
    assert calls[0][1] == [(8, 0.3), (8, 0.9), (8, 1.5)] and calls[0][2] == [0.0, 0.0, 0.0]
    assert calls[1][2][0] == pytest.approx(-shift(8, 0.3, 0))
    assert calls[2][2][3] == pytest.approx(-shift(8, 0.9, 0) / 0.6)
    assert calls[1][2][2] == 0.01 and calls[2][2][2] == pytest.approx(-shift(8, 1.5, 0) / 0.6)
    assert abs(result[3].gate_shift_v) < 1e-9 and abs(result[0].gate_shift_v) > 0.01

    calls.clear()
    plain = oscillator_deck.tune(points, run_dir="r", header="h", netlist="n", vdd=1.8, settled=False)
    assert len(calls) == 1 and plain[0].correction_hz == 0.0


def test_shared_calibration_runs_once(monkeypatch):
    calls = []
    monkeypatch.setattr(oscillator_deck, "run_points", fake_runner(calls))
    calibration = oscillator_deck.Calibration()
    setup = dict(run_dir="r", header="h", netlist="n", vdd=1.8, stop=4e-9, calibration=calibration)
    oscillator_deck.tune([(8, 0.9)], name="first", **setup)
    assert [name for name, _, _ in calls] == ["first_gates", "first_gates_preset", "first"]

    calls.clear()
    later = oscillator_deck.tune([(3, 0.9), (12, 0.9)], name="later", **setup)
    assert [name for name, _, _ in calls] == ["later"]
    assert calls[0][1] == [(3, 0.9), (12, 0.9)]
    assert calls[0][2] == [pytest.approx(-shift(8, 0.9, 0) / 0.6)] * 2
    alone = oscillator_deck.tune([(3, 0.9), (12, 0.9), (8, 0.9)], run_dir="r", header="h", netlist="n", vdd=1.8,
                                 stop=4e-9)
    assert [point.f_hz for point in later] == [point.f_hz for point in alone[:2]]
    for point in later:
        assert point.f_hz == pytest.approx(settled(point.band, point.vctrl), abs=0.05e6)

    # A new control voltage is calibrated on the same band, and only that one.
    calls.clear()
    oscillator_deck.tune([(3, 0.3)], name="low", **setup)
    assert [(name, points) for name, points, _ in calls] == [("low_gates", [(8, 0.3)]),
                                                             ("low_gates_preset", [(8, 0.3)]),
                                                             ("low", [(3, 0.3), (8, 0.3)])]


def test_shared_calibration_keeps_its_deck_setup(monkeypatch):
    monkeypatch.setattr(oscillator_deck, "run_points", fake_runner([]))
    calibration = oscillator_deck.Calibration()
    oscillator_deck.tune([(8, 0.9)], run_dir="r", header="h", netlist="n", vdd=1.8, calibration=calibration,
                         title="first")
    oscillator_deck.tune([(5, 0.9)], run_dir="other", header="h", netlist="n", vdd=1.8, calibration=calibration,
                         title="second")
    with pytest.raises(ValueError, match="another deck setup"):
        oscillator_deck.tune([(5, 0.9)], run_dir="r", header="h", netlist="n", vdd=1.8, calibration=calibration,
                             kick=8e-3)
    with pytest.raises(ValueError, match="another deck setup"):
        oscillator_deck.tune([(5, 0.9)], run_dir="r", header="h2", netlist="n", vdd=1.8, calibration=calibration)
