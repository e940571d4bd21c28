import importlib
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
FREQ = 4e9
VDD = 1.8
RELEASE = 3.025e-9  # where the 50 ps rst fall crosses vdd/2


@pytest.fixture
def div(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    monkeypatch.syspath_prepend(str(BENCHES))
    for module in ("div", "ngspice"):
        sys.modules.pop(module, None)
    return importlib.import_module("div")


def square(cycles, ratio, first_fall):
    """High until release, then falling at first_fall input cycles after it and every ratio cycles."""
    low = (cycles >= first_fall) & (np.mod(cycles - first_fall, ratio) < ratio / 2)
    return np.where(low, 0.0, VDD)


def waves(run_cycles=112, ratio32=32, ratio64=64, held=True):
    period = 1 / FREQ
    time = np.arange(0, 3e-9 + run_cycles * period, period / 32)
    cycles = (time - RELEASE) * FREQ
    tank = 0.4 * np.sin(2 * np.pi * FREQ * time)
    rst = np.interp(time, [0, 3e-9, 3.05e-9, 1], [VDD, VDD, 0, 0])
    tap32 = square(cycles, ratio32, 18.3)
    tap64 = square(cycles, ratio64, 34.6)
    if not held:
        tap32[cycles < 0] = 0.0
    current = np.full_like(time, -1.5e-3)
    return time, 0.9 + tank, 0.9 - tank, rst, tap32, tap64, current


def test_correct_chain_divides(div):
    divides, release_cycles, supply, reason = div.check(FREQ, waves())
    assert divides, reason
    assert release_cycles == 34
    assert supply == pytest.approx(1.5e-3)


def test_wrong_ratio_fails(div):
    divides, _, _, reason = div.check(FREQ, waves(ratio64=60))
    assert not divides
    assert "/64" in reason
    divides, _, _, reason = div.check(FREQ, waves(ratio32=30))
    assert not divides
    assert "/32" in reason


def test_falling_edges_alone_give_the_tap64_period(div):
    # 100 cycles hold both tap64 falls but not a second tap64 rise.
    assert div.check(FREQ, waves(run_cycles=100))[0]


def test_short_run_fails(div):
    divides, _, _, reason = div.check(FREQ, waves(run_cycles=90))
    assert not divides
    assert "tap64 periods" in reason


def test_tap_not_held_by_reset_fails(div):
    divides, _, _, reason = div.check(FREQ, waves(held=False))
    assert not divides
    assert "held high" in reason


def test_sweep_starts_at_3_ghz_and_passes_both_limits(div):
    assert div.SWEEP_GHZ[0] == 3.0
    assert 4.8 in div.SWEEP_GHZ and 5.0 in div.SWEEP_GHZ
    assert list(div.SWEEP_GHZ) == sorted(div.SWEEP_GHZ)
