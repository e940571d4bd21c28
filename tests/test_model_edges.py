import json
import os

import numpy as np
import pytest

from model import fit, macro

PARAMS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "params", "tt.json")
BAND = 9
STOP = 200e-9
TOLERANCE = 2e-12
ADC_DELAY = 1e-12


def edge_deck(params, run_dir):
    """The model in hold at VCM, released by div_rst at the first rising reference edge."""
    vdd = params["vdd"]
    files = macro.osdi(run_dir)
    source, edges = macro.reference_source({"f_hz": 125e6, "first_edge_s": 2e-9}, STOP, vdd)
    levels = {"hold": 1, "div_rst": 0, "pd": 0, "band3": 1, "band2": 0, "band1": 0, "band0": 1,
              "trim2": 1, "trim1": 0, "trim0": 0, "sel1": 0, "sel0": 0, "out_en": 1}
    lines = ["tap32 edge timing", macro.analog_subckt(params), f"vdd vdd 0 {vdd}", source]
    lines += [f"v{name} {name} 0 {level * vdd}" for name, level in levels.items()]
    lines += ["xmodel " + macro.PORTS.replace("vss", "0") + " swavelo_model",
              ".options method=trap reltol=1e-4", ".control"]
    lines += [f"pre_osdi {path}" for path in files]
    lines += [f"tran 10p {STOP} 0 {macro.MAX_STEP}", "eprint xmodel.dfb", "set filetype=binary",
              "write {raw} v(xmodel.div_rst_r) v(xmodel.vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def event_times(log):
    """Times at which the detector's feedback input changes, from eprint."""
    rising, falling = [], []
    with open(log) as handle:
        lines = handle.read().splitlines()
    start = next(k for k, line in enumerate(lines) if line.strip() == "xmodel.dfb")
    level = None
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) != 2:
            if rising or falling:
                break
            continue
        try:
            moment = float(fields[0])
        except ValueError:
            break
        value = fields[1][0]
        if level is not None and value != level:
            (rising if value == "1" else falling).append(moment)
        level = value
    return np.array(rising), np.array(falling)


def release_time(time, signal, level):
    index = np.where((signal[:-1] > level) & (signal[1:] <= level))[0][0]
    return time[index] + (time[index + 1] - time[index]) * (signal[index] - level) / (signal[index] - signal[index + 1])


@pytest.fixture(scope="module")
def released(tmp_path_factory):
    params = json.load(open(PARAMS))
    run_dir = str(tmp_path_factory.mktemp("edges"))
    deck, _ = edge_deck(params, run_dir)
    data = macro.run(deck, run_dir, "edges")
    rising, falling = event_times(os.path.join(run_dir, "edges.log"))
    return params, data, rising, falling


def test_tap32_edges_follow_the_phase_within_2_ps(released):
    params, data, rising, falling = released
    vdd = params["vdd"]
    assert np.ptp(data["xmodel.vctrl"]) < 1e-6
    assert data["xmodel.vctrl"][-1] == pytest.approx(params["vcm_v"], abs=1e-6)
    f = fit.frequency(params, BAND, float(data["xmodel.vctrl"][-1]))
    delay = params["divider"]["tap32_delay_s"]
    release = release_time(data["time"], data["xmodel.div_rst_r"], vdd / 2)

    assert len(rising) >= 20 and len(falling) >= 20
    expected_rising = release + (32 * np.arange(1, len(rising) + 1) + f * delay) / f
    expected_falling = release + (16 + 32 * np.arange(len(falling)) + f * delay) / f
    error_rising = rising - ADC_DELAY - expected_rising
    error_falling = falling - ADC_DELAY - expected_falling
    worst = max(np.max(np.abs(error_rising)), np.max(np.abs(error_falling)))
    assert worst < TOLERANCE, f"worst tap32 edge error {worst * 1e12:.2f} ps"


def test_first_feedback_edge_comes_32_cycles_and_a_chain_delay_after_release(released):
    params, data, rising, _ = released
    f = fit.frequency(params, BAND, float(data["xmodel.vctrl"][-1]))
    release = release_time(data["time"], data["xmodel.div_rst_r"], params["vdd"] / 2)
    first = rising[0] - ADC_DELAY - release
    assert first == pytest.approx(32 / f + params["divider"]["tap32_delay_s"], abs=TOLERANCE)


def test_reference_edges_reach_the_detector_on_time(tmp_path):
    params = json.load(open(PARAMS))
    deck, edges = edge_deck(params, str(tmp_path))
    deck = deck.replace("eprint xmodel.dfb", "eprint xmodel.dref_in")
    macro.run(deck, str(tmp_path), "reference")
    text = open(tmp_path / "reference.log").read().replace("xmodel.dref_in", "xmodel.dfb")
    (tmp_path / "renamed.log").write_text(text)
    rising, falling = event_times(tmp_path / "renamed.log")
    expected = np.array([moment for moment, up in edges if up][:len(rising)])
    assert len(rising) >= 20
    assert np.max(np.abs(rising - ADC_DELAY - expected)) < TOLERANCE


@pytest.mark.parametrize("prescaler_phase", [0.25, 0.75])
def test_prescaler_phase_delays_the_first_feedback_edge(tmp_path, prescaler_phase):
    params = json.load(open(PARAMS))
    params["divider"]["prescaler_phase"] = prescaler_phase
    deck, _ = edge_deck(params, str(tmp_path))
    data = macro.run(deck, str(tmp_path), "edges")
    rising, _ = event_times(tmp_path / "edges.log")
    f = fit.frequency(params, BAND, float(data["xmodel.vctrl"][-1]))
    release = release_time(data["time"], data["xmodel.div_rst_r"], params["vdd"] / 2)
    late = 2 * prescaler_phase / f
    assert rising[0] - ADC_DELAY - release == pytest.approx(32 / f + params["divider"]["tap32_delay_s"] + late,
                                                            abs=TOLERANCE)
    assert np.diff(rising[:10]) == pytest.approx(np.full(9, 32 / f), abs=TOLERANCE)
