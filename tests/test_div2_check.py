import importlib
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
FREQ = 5e9
VDD = 1.8


@pytest.fixture
def div2(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    monkeypatch.syspath_prepend(str(BENCHES))
    for module in ("div2", "ngspice"):
        sys.modules.pop(module, None)
    return importlib.import_module("div2")


def clock(time, ratio, top=VDD, bottom=0.0, phase=0.0):
    """Clipped sine at FREQ / ratio, with edges of about a tenth of its period."""
    shape = np.clip(0.5 + 1.5 * np.sin(2 * np.pi * FREQ * time / ratio + phase), 0.0, 1.0)
    return bottom + (top - bottom) * shape


def waves(div2, ratio=2, **outp):
    period = 1 / FREQ
    time = np.arange(0, div2.SETTLE + div2.MEASURED_CYCLES * period, period / div2.POINTS_PER_CYCLE)
    tank = 0.4 * np.sin(2 * np.pi * FREQ * time)
    positive = clock(time, ratio, **outp)
    negative = clock(time, ratio, phase=np.pi)
    return time, 0.9 + tank, 0.9 - tank, positive, negative


def write(path, columns, drop=None):
    """wrdata's default layout, a time column before every vector."""
    names = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    time, vectors = columns[0], list(columns[1:])
    if drop is not None:
        del names[drop], vectors[drop]
    header = " ".join(f"time {name}" for name in names)
    rows = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(path, rows, fmt="%.9e", header=header, comments="")
    return path


def test_clean_divide_by_2_passes(div2):
    divides, reason = div2.check(FREQ, VDD, *waves(div2))
    assert divides, reason


@pytest.mark.parametrize("ratio", [1, 1.4, 2.6, 3, 4])
def test_other_ratios_fail(div2, ratio):
    divides, reason = div2.check(FREQ, VDD, *waves(div2, ratio=ratio))
    assert not divides
    assert "outp periods" in reason


def test_swing_to_80_percent_fails(div2):
    divides, reason = div2.check(FREQ, VDD, *waves(div2, top=0.8 * VDD))
    assert not divides
    assert "swings" in reason


def test_swing_from_20_percent_fails(div2):
    divides, reason = div2.check(FREQ, VDD, *waves(div2, bottom=0.2 * VDD))
    assert not divides
    assert "swings" in reason


def test_one_runt_fails(div2):
    time, inp, inn, outp, outn = waves(div2)
    cycle = (time > div2.SETTLE + 10 / FREQ) & (time < div2.SETTLE + 12 / FREQ)
    outp[cycle] = np.minimum(outp[cycle], 0.6 * VDD)
    divides, reason = div2.check(FREQ, VDD, time, inp, inn, outp, outn)
    assert not divides


def test_output_that_stops_fails(div2):
    time, inp, inn, outp, outn = waves(div2)
    late = time > div2.SETTLE + 20 / FREQ
    outn[late] = outn[late][0]
    divides, reason = div2.check(FREQ, VDD, time, inp, inn, outp, outn)
    assert not divides
    assert "outn" in reason


def test_outn_in_phase_with_outp_fails(div2):
    time, inp, inn, outp, _ = waves(div2)
    divides, reason = div2.check(FREQ, VDD, time, inp, inn, outp, outp.copy())
    assert not divides
    assert "outn falls" in reason


def test_outputs_swapped_with_inputs_fail(div2):
    time, inp, inn, outp, outn = waves(div2)
    divides, reason = div2.check(FREQ, VDD, time, outp, outn, inp, inn)
    assert not divides
    assert "drive" in reason


def test_output_order_does_not_matter(div2):
    time, inp, inn, outp, outn = waves(div2)
    assert div2.check(FREQ, VDD, time, inp, inn, outn, outp)[0]


def test_run_shorter_than_the_settle_fails(div2):
    time, inp, inn, outp, outn = waves(div2)
    short = time < div2.SETTLE + 2 / FREQ
    divides, reason = div2.check(FREQ, VDD, *(column[short] for column in (time, inp, inn, outp, outn)))
    assert not divides


def test_file_round_trip_passes(div2, tmp_path):
    divides, reason = div2.check_file(write(tmp_path / "clean.txt", waves(div2)), FREQ, VDD)
    assert divides, reason


def test_missing_column_fails(div2, tmp_path):
    path = write(tmp_path / "three.txt", waves(div2), drop=3)
    with pytest.raises(div2.BenchError, match="3 vectors"):
        div2.check_file(path, FREQ, VDD)


def test_empty_file_fails(div2, tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(div2.BenchError, match="no data"):
        div2.check_file(path, FREQ, VDD)


def test_sweep_starts_at_3_ghz_and_crosses_the_row(div2):
    assert div2.SWEEP_GHZ[0] == 3.0
    assert {4.8, 5.0, 5.5} <= set(div2.SWEEP_GHZ)
    assert list(div2.SWEEP_GHZ) == sorted(div2.SWEEP_GHZ)
