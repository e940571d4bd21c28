import os
import subprocess

import numpy as np

from measure import edges, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PHASE = os.path.join(ROOT, "benches", "scaffold", "phase")
VDD = 1.8
F0 = 4e9
COUNT0 = -0.3
GAIN = 16.0
OFFSET_CYCLES = 8.0  # excess phase gained over the run, a 1% frequency offset
STOP = 200e-9
MAX_STEP = 1e-9
FIRST = 5.03e-9
PERIOD = 8e-9
DELAY = 0.2e-9
GUARD_STEP = 4e-12


def run_deck(tmp_path):
    """The guarded divider alone on a phase ramp, with the reference guard beside it."""
    for name in ("divider", "reference_guard"):
        subprocess.run(["openvaf", os.path.join(PHASE, name + ".va"), "-o", str(tmp_path / f"{name}.osdi")],
                       check=True, capture_output=True)
    deck = f"""guarded divider
.param phase_f0={F0} phase_count0={COUNT0} phase_edge={GAIN} phase_window={1.2 * MAX_STEP}
.include {PHASE}/divider_guarded.spice
vdd vdd 0 {VDD}
vinp inp 0 pwl(0 0 {STOP} {OFFSET_CYCLES})
vrst rst 0 0
vpd pd 0 0
xdiv inp 0 rst clk2g clk1g tap32 tap64 ibias pd vdd 0 divider
ctap tap32 0 10f
.model guard_card phase_reference_guard first={FIRST} period={PERIOD} delay={DELAY} window={1.2 * MAX_STEP} step={GUARD_STEP}
nguard 0 guard_card
.options method=trap
.control
pre_osdi {tmp_path}/divider.osdi
pre_osdi {tmp_path}/reference_guard.osdi
set wr_singlescale
tran 20p {STOP} 0 {MAX_STEP}
wrdata {tmp_path}/guard.txt v(tap32)
.endc
.end
"""
    (tmp_path / "guard.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "guard.sp")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return wave.read_wrdata(str(tmp_path / "guard.txt"))


def expected_rises(stop):
    rate = (F0 + OFFSET_CYCLES / STOP) / 32
    counts = np.arange(1, np.floor(COUNT0 + rate * stop) + 1)
    return (counts - COUNT0) / rate


def test_tap32_rises_on_whole_counts(tmp_path):
    time, tap32 = run_deck(tmp_path)
    measured = edges.crossings(time, tap32, VDD / 2, "rise")
    expected = expected_rises(time[-1])
    assert len(measured) == len(expected)
    assert np.max(np.abs(measured - expected)) < 0.5e-12


def test_steps_are_short_only_at_edges(tmp_path):
    time, _ = run_deck(tmp_path)
    steps = np.diff(time)
    rise_time = 2 * np.log(2) / (2 * np.pi * GAIN) * 32 / F0

    # inside every tap32 rise, every reference edge and between them
    for centre in expected_rises(time[-1]):
        inside = (time > centre - rise_time) & (time < centre + rise_time)
        assert np.max(steps[inside[1:]]) <= rise_time / 6 * 1.001
    for centre in np.arange(FIRST + DELAY, time[-1] - PERIOD, PERIOD):
        inside = (time > centre - 50e-12) & (time < centre + 50e-12)
        assert np.max(steps[inside[1:]]) <= GUARD_STEP * 1.001
    assert np.max(steps) > 0.9 * MAX_STEP
    assert len(time) < 150 * STOP / PERIOD
