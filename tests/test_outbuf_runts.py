import pathlib
import re
import shutil
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "blocks" / "outbuf.sp"
PERIOD = 1 / 4.1e9
EDGE = 20e-12


def counting_block():
    """The enable sweep's counting lines, taken from the bench itself."""
    text = DECK.read_text()
    start = text.index("  linearize out vdd_block")
    stop = text.index("\n", text.index("  let pulses = floor(mid_rises + 0.5)"))
    return text[start:stop]


def pwl(pulses, stop, top=1.8):
    """Points of a wave that is low except for (start, width, level) pulses."""
    points = [(0.0, 0.0)]
    for start, width, level in pulses:
        points += [(start, 0.0), (start + EDGE, level * top), (start + width, level * top),
                   (start + width + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{time:.4e} {value:.4f}" for time, value in points)


def clock(first, count, high=0.5 * PERIOD):
    return [(first + n * PERIOD, high, 1.0) for n in range(count)]


def count(pulses, with_out=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    stop = 6e-9
    out = f"vout out 0 pwl({pwl(pulses, stop)})\nrout out 0 1k\n" if with_out else ""
    deck = f"""runt counting test
vsupply vdd_block 0 1.8
rload vdd_block 0 1k
{out}
.control
set num_threads=1
let rate = 4.1e9
let grid = 2p
let tstart = 0.1n
tran 2p {stop} 0 2p
{counting_block()}
echo "runts = $&runts"
echo "pulses = $&pulses"
.endc
.end
"""
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(runts|pulses) = ([-0-9.eE+]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_clean_clock_has_no_runt():
    assert count(clock(0.5e-9, 10)) == {"runts": 0, "pulses": 10}


def test_short_high_pulse_is_a_runt():
    pulses = clock(0.5e-9, 4) + [(0.5e-9 + 5 * PERIOD, 50e-12, 1.0)] + clock(0.5e-9 + 7 * PERIOD, 4)
    assert count(pulses) == {"runts": 1, "pulses": 9}


def test_width_threshold_is_forty_percent_of_the_period():
    below = clock(0.5e-9, 3) + [(0.5e-9 + 4 * PERIOD, 0.36 * PERIOD, 1.0)]
    above = clock(0.5e-9, 3) + [(0.5e-9 + 4 * PERIOD, 0.44 * PERIOD, 1.0)]
    assert count(below)["runts"] == 1
    assert count(above)["runts"] == 0


def test_short_low_gap_is_a_runt():
    gap = 50e-12
    pulses = [(0.5e-9, 2e-9, 1.0), (0.5e-9 + 2e-9 + EDGE + gap, 1e-9, 1.0)]
    assert count(pulses)["runts"] == 1


def test_swing_that_stops_short_of_eighty_percent_is_a_runt():
    pulses = clock(0.5e-9, 3) + [(0.5e-9 + 4 * PERIOD, 0.5 * PERIOD, 0.65)]
    assert count(pulses) == {"runts": 1, "pulses": 4}


def test_pulses_before_the_window_are_not_counted():
    pulses = [(0.02e-9, 40e-12, 1.0)] + clock(0.5e-9, 3)
    assert count(pulses) == {"runts": 0, "pulses": 3}


def test_missing_output_gives_no_figure():
    assert "runts" not in count(clock(0.5e-9, 3), with_out=False)
