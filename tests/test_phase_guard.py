import os
import subprocess

import numpy as np

from measure import edges, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PHASE = os.path.join(ROOT, "benches", "scaffold", "phase")
VDD = 1.8
F0 = 4e9
COUNT0 = -0.3
GAIN = 22.0  # a 40 ps div16 rise, 20 to 80%
OFFSET_CYCLES = 8.0  # excess phase gained over the run, a 1% frequency offset
STOP = 200e-9
MAX_STEP = 1e-9
FIRST = 5.03e-9
PERIOD = 8e-9
DELAY = 0.2e-9
GUARD_STEP = 4e-12
BEFORE = 80e-12
AFTER = 400e-12
FINE = 7e-12
COARSE = 35e-12


def run_deck(tmp_path):
    """The phase-domain div16 alone on a phase ramp, with the reference guard beside it."""
    for name in ("divider", "reference_guard"):
        subprocess.run(["openvaf", os.path.join(PHASE, name + ".va"), "-o", str(tmp_path / f"{name}.osdi")],
                       check=True, capture_output=True)
    deck = f"""phase-domain div16
vdd vdd 0 {VDD}
vinp inp 0 pwl(0 0 {STOP} {OFFSET_CYCLES})
vrst rst 0 0
vpd pd 0 0
.model divider_card phase_divider f0={F0} count0={COUNT0} gain={GAIN} window={1.2 * MAX_STEP}
+ before={BEFORE} after={AFTER} fine={FINE} coarse={COARSE}
ndiv inp 0 rst pd div16 vdd 0 divider_card
cload div16 0 10f
.model guard_card phase_reference_guard first={FIRST} period={PERIOD} delay={DELAY} window={1.2 * MAX_STEP} step={GUARD_STEP}
nguard 0 guard_card
.options method=trap
.control
pre_osdi {tmp_path}/divider.osdi
pre_osdi {tmp_path}/reference_guard.osdi
set wr_singlescale
tran 20p {STOP} 0 {MAX_STEP}
wrdata {tmp_path}/guard.txt v(div16)
.endc
.end
"""
    (tmp_path / "guard.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "guard.sp")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return wave.read_wrdata(str(tmp_path / "guard.txt"))


def count_times(first, stop, spacing):
    """Times at which the count passes first, first + spacing, ... up to stop."""
    rate = (F0 + OFFSET_CYCLES / STOP) / 32
    counts = np.arange(first, COUNT0 + rate * stop, spacing)
    return counts, (counts - COUNT0) / rate


def test_div16_rises_on_half_counts(tmp_path):
    time, div16 = run_deck(tmp_path)
    measured = edges.crossings(time, div16, VDD / 2, "rise")
    counts, expected = count_times(0.5, time[-1], 0.5)
    assert len(measured) == len(expected)
    assert counts[0] == 0.5 and expected[0] > 0

    # the rises that clock tap32 high are placed exactly, the others within the coarse step
    whole = np.abs(counts - np.round(counts)) < 1e-9
    assert np.max(np.abs(measured - expected)[whole]) < 0.5e-12
    assert np.max(np.abs(measured - expected)[~whole]) < 0.1 * COARSE

    # held high from the start, first fall at count 0.25
    falls = edges.crossings(time, div16, VDD / 2, "fall")
    assert abs(falls[0] - count_times(0.25, time[-1], 0.5)[1][0]) < 0.5e-12


def test_div16_rise_time(tmp_path):
    time, div16 = run_deck(tmp_path)
    rise_time = np.log(16) / 2 / (4 * np.pi * GAIN) * 32 / F0
    counts, centres = count_times(1.0, time[-1], 1.0)
    _, measured = edges.rising_edge(time, div16, VDD, t_start=centres[5] - 100e-12, t_stop=centres[5] + 100e-12)
    assert abs(measured - rise_time) < 0.05 * rise_time


def test_steps_are_short_only_at_edges(tmp_path):
    time, _ = run_deck(tmp_path)
    steps = np.diff(time)
    starts = time[:-1]

    # fine from before each whole-count rise to after it, coarse at the other edges, where the
    # step that enters a zone may reach one zone step into it, and the zones end 1% early in
    # time because they are set at f0 and the count runs 1% fast
    counts, centres = count_times(0.25, time[-1], 0.25)
    for count, centre in zip(counts, centres):
        step = FINE if abs(count - round(count)) < 1e-9 else COARSE
        inside = (starts > centre - BEFORE + step) & (starts < centre + 0.99 * AFTER)
        assert np.max(steps[inside]) <= step * 1.001

    for centre in np.arange(FIRST + DELAY, time[-1] - PERIOD, PERIOD):
        inside = (starts > centre - 50e-12) & (starts < centre + 50e-12)
        assert np.max(steps[inside]) <= GUARD_STEP * 1.001
    assert np.max(steps) > 0.9 * MAX_STEP
    assert len(time) < 250 * STOP / PERIOD
