import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "blocks", "pfd.sp")
VDD = 1.8
EDGE = 40e-12
STOP = 76e-9

# SAMPLE TIMES OF THE DECK
REF_FIRST = 2.025e-9
PERIOD = 8e-9
SAMPLE_DELAY = 1.5e-9
LOW_RAMP_STEPS = 9


def edge_source(name, node, rises, falls, start_high=False):
    """PWL source whose mid-supply crossings fall exactly on rises and falls."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for time, high in events:
        target = VDD if high else 0.0
        points += [(time - EDGE / 2, level), (time + EDGE / 2, target)]
        level = target
    points.append((STOP, level))
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {node} vss pwl({text})"


def sample_time(cycle):
    return REF_FIRST + cycle * PERIOD + SAMPLE_DELAY


def ramp_first(wide_from, high_ramp):
    """Rise of the first capture flip-flop 1 ns before the first wide step it reads."""
    if high_ramp:
        cycle = max(wide_from, LOW_RAMP_STEPS) - 7
    else:
        cycle = wide_from
        if wide_from >= LOW_RAMP_STEPS:
            return []
    return [sample_time(cycle + 1) - 1e-9]


def pair_case(name, up, upb, dn, dnb, lockwin_low=()):
    """Detector case with both outputs and their complements, and lockwin high except at lockwin_low."""
    lines = [f".subckt fake_{name} vss",
             edge_source("up", "up", *up),
             edge_source("upb", "upb", upb[0], upb[1], start_high=True),
             edge_source("dn", "dn", *dn),
             edge_source("dnb", "dnb", dnb[0], dnb[1], start_high=True),
             edge_source("lockwin", "lockwin", [t + 0.3e-9 for t in lockwin_low],
                         [t - 0.3e-9 for t in lockwin_low], start_high=True),
             f".ends fake_{name}",
             f"x{name} 0 fake_{name}"]
    return lines


def lockwin_case(name, lockwin_high=()):
    return [f".subckt fake_{name} vss",
            edge_source("lockwin", "lockwin", [t - 0.3e-9 for t in lockwin_high],
                        [t + 0.3e-9 for t in lockwin_high]),
            "vup up vss 0",
            "vdn dn vss 0",
            f".ends fake_{name}",
            f"x{name} 0 fake_{name}"]


def ramp_case(name, wide_from, high_ramp):
    return [f".subckt detector_{name} vss",
            edge_source("first", "first", ramp_first(wide_from, high_ramp), []),
            f".ends detector_{name}",
            f".subckt fake_{name} vss",
            f"xdetector vss detector_{name}",
            f".ends fake_{name}",
            f"x{name} 0 fake_{name}"]


def run_deck(tmp_path, lag_wide_from=9, lead_wide_from=5, lead_reset=400e-12, drop=None, lag_misses=(),
             false_300=()):
    """The testbench's measurements on ideal sources with known edges, in place of the detector."""
    text = open(DECK).read()
    control = text[text.index(".save"):]
    ns = 1e-9

    # zero error: UP/UPB 3 ps apart on the rise and 2 ps on the fall, DN/DNB 1 ps and 5 ps
    circuit = pair_case("zero", ([26.2 * ns], [26.6 * ns]), ([26.598 * ns], [26.203 * ns]),
                        ([26.201 * ns], [26.625 * ns]), ([26.63 * ns], [26.202 * ns]))
    # fb late by 1 ns: DN lasts 430 ps, and DNB rises 7 ps after DN falls
    circuit += pair_case("lag", ([26.2 * ns], [27.6 * ns]), ([27.6 * ns], [26.2 * ns]),
                         ([27.2 * ns], [27.63 * ns]), ([27.637 * ns], [27.2 * ns]),
                         lockwin_low=[sample_time(cycle) for cycle in lag_misses])
    # fb early by 1 ns: UP lasts lead_reset
    up_fall = 26.2 * ns + lead_reset
    circuit += pair_case("lead", ([26.2 * ns], [up_fall]), ([up_fall], [26.2 * ns]),
                         ([25.2 * ns], [up_fall + 1e-12]), ([up_fall + 1e-12], [25.2 * ns]))
    circuit += lockwin_case("lag300", [sample_time(cycle) for cycle in false_300])
    circuit += lockwin_case("lead300")
    circuit += lockwin_case("hold")
    for name, wide_from in (("lag", lag_wide_from), ("lead", lead_wide_from)):
        circuit += ramp_case(f"ramp_{name}_low", wide_from, False)
        circuit += ramp_case(f"ramp_{name}_high", wide_from, True)
    if drop:
        circuit = [line for line in circuit if not line.startswith(f"x{drop} ")]

    deck = "\n".join(["pfd testbench measurements", f".param vdd={VDD}", "vsupply vdd 0 {vdd}"] + circuit)
    (tmp_path / "pfd.sp").write_text(deck + "\n" + control)
    result = subprocess.run(["ngspice", "-b", "pfd.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_widths_skews_and_reset_delay(tmp_path):
    result, figures = run_deck(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["up_width_ps"] == pytest.approx(400, abs=0.5)
    assert figures["dn_width_ps"] == pytest.approx(424, abs=0.5)
    assert figures["up_skew_ps"] == pytest.approx(3, abs=0.2)
    assert figures["dn_skew_ps"] == pytest.approx(7, abs=0.2)
    assert figures["complement_skew_ps"] == pytest.approx(7, abs=0.2)
    assert figures["reset_delay_ps"] == pytest.approx(430, abs=0.5)
    assert figures["hold_pulses"] == 0


def test_reset_delay_takes_the_longer_case(tmp_path):
    _, figures = run_deck(tmp_path, lead_reset=470e-12)
    assert figures["reset_delay_ps"] == pytest.approx(470, abs=0.5)


def test_lock_window_counts(tmp_path):
    _, figures = run_deck(tmp_path, lag_misses=(3, 9), false_300=(5,))
    assert figures["lockwin_miss_lag"] == 2
    assert figures["lockwin_miss_lead"] == 0
    assert figures["lockwin_false_300"] == 1


@pytest.mark.parametrize("lag_from, lead_from", [(9, 5), (5, 9), (3, 15), (8, 12)])
def test_threshold_joins_both_ramps(tmp_path, lag_from, lead_from):
    _, figures = run_deck(tmp_path, lag_wide_from=lag_from, lead_wide_from=lead_from)
    assert figures["threshold_lag_ps"] == pytest.approx(220 + 25 * (lag_from - 0.5))
    assert figures["threshold_lead_ps"] == pytest.approx(220 + 25 * (lead_from - 0.5))
    assert figures["threshold_ps"] == pytest.approx(220 + 12.5 * (lag_from + lead_from - 1))


@pytest.mark.parametrize("lag_from", [2, 16])
def test_threshold_left_out_when_not_bracketed(tmp_path, lag_from):
    result, figures = run_deck(tmp_path, lag_wide_from=lag_from)
    assert "threshold_ps" not in figures
    assert "threshold sweep did not bracket the decision" in result.stdout


@pytest.mark.parametrize("case", ["lead", "ramp_lag_high"])
def test_missing_case_is_an_error(tmp_path, case):
    result, _ = run_deck(tmp_path, drop=case)
    assert "Error" in result.stdout + result.stderr
