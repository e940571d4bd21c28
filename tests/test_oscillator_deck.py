import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import oscillator_deck  # noqa: E402


def write_tank(path, frequency, amplitude, common_mode, current, start=4e-9, stop=9e-9, step=5e-12):
    time = np.arange(start, stop, step)
    positive = common_mode + 0.5 * amplitude * np.sin(2 * np.pi * frequency * time)
    negative = common_mode - 0.5 * amplitude * np.sin(2 * np.pi * frequency * time)
    supply = np.full_like(time, -current)
    np.savetxt(path, np.column_stack([time, positive, negative, supply]))


def test_known_tank(tmp_path):
    path = tmp_path / "tank.txt"
    write_tank(path, 4.1e9, 1.2, 0.63, 4.0e-3)
    point = oscillator_deck.read_point(path, 9, 0.9)
    assert point.f_hz == pytest.approx(4.1e9, rel=1e-3)
    assert point.swing_v == pytest.approx(1.2, rel=1e-2)
    assert point.common_mode_v == pytest.approx(0.63, abs=1e-3)
    assert point.current_a == pytest.approx(4.0e-3, rel=1e-6)
    assert (point.band, point.vctrl) == (9, 0.9)


def test_window_skips_the_start(tmp_path):
    path = tmp_path / "tank.txt"
    time = np.arange(4e-9, 9e-9, 5e-12)
    frequency = np.where(time < 5e-9, 2.0e9, 4.0e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 5e-12
    tank = 0.5 * np.sin(phase)
    np.savetxt(path, np.column_stack([time, 0.65 + tank, 0.65 - tank, np.full_like(time, -3e-3)]))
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
    garbled.write_text("4e-9 0.6 0.7 -1e-3\n4.005e-9 0.6 nonsense -1e-3\n")
    with pytest.raises(ValueError):
        oscillator_deck.read_point(garbled, 0, 0.9)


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
