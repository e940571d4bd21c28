import json
import math
import os
import re
import struct

import numpy as np
import pytest

from model import fit, macro

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "model", "params", "tt.json")


@pytest.fixture(scope="module")
def params():
    with open(PARAMS) as handle:
        return json.load(handle)


# PORTS

def test_model_ports_match_the_analog_top(params):
    text = open(os.path.join(ROOT, "blocks", "swavelo_analog.spice")).read()
    top = re.search(r"^\.subckt\s+swavelo_analog\s+(.*)$", text, re.MULTILINE).group(1).split()
    model = re.search(r"^\.subckt\s+swavelo_model\s+(.*)$", macro.analog_subckt(params), re.MULTILINE).group(1).split()
    assert model == top


# REFERENCE

def test_reference_edges_alternate_at_half_periods():
    edges, _ = macro.reference_edges({"f_hz": 125e6, "first_edge_s": 2e-9}, 40e-9)
    times = np.array([moment for moment, _ in edges])
    assert times == pytest.approx(2e-9 + 4e-9 * np.arange(10), abs=1e-18)
    assert [rising for _, rising in edges] == [True, False] * 5


def test_reference_step_moves_later_edges_only():
    edges, _ = macro.reference_edges({"f_hz": 100e6, "first_edge_s": 1e-9, "step_s": 0.25e-9,
                                      "step_time_s": 23e-9}, 60e-9)
    times = np.array([moment for moment, _ in edges])
    nominal = 1e-9 + 5e-9 * np.arange(len(times))
    assert times - nominal == pytest.approx(np.where(nominal >= 23e-9, 0.25e-9, 0.0), abs=1e-18)


def test_reference_step_on_an_edge_is_refused():
    with pytest.raises(macro.ModelError):
        macro.reference_edges({"f_hz": 125e6, "first_edge_s": 2e-9, "step_s": 0.25e-9, "step_time_s": 10.1e-9}, 60e-9)


def test_reference_modulation_and_stop():
    edges, _ = macro.reference_edges({"f_hz": 125e6, "first_edge_s": 2e-9, "modulation": (10e-12, 5e6),
                                      "stop_s": 31e-9}, 100e-9)
    times = np.array([moment for moment, _ in edges])
    nominal = 2e-9 + 4e-9 * np.arange(len(times))
    assert times - nominal == pytest.approx(10e-12 * np.sin(2 * math.pi * 5e6 * nominal), abs=1e-18)
    assert edges[-1][1] is False and edges[-1][0] == pytest.approx(30e-9, abs=1e-11)
    edges, _ = macro.reference_edges({"f_hz": 125e6, "first_edge_s": 2e-9, "stop_s": 27e-9}, 100e-9)
    assert edges[-1][1] is False and edges[-1][0] == pytest.approx(30e-9, abs=1e-18)


def test_reference_with_an_unknown_key_is_refused():
    with pytest.raises(macro.ModelError):
        macro.reference_edges({"frequency": 125e6}, 1e-6)


# REGISTER WRITES

def pwl_points(text, name):
    if re.search(rf"^v{name} {name} 0 0$", text, re.MULTILINE):
        return np.array([0.0]), np.array([0.0])
    match = re.search(rf"^v{name} {name} 0 pwl\((.*?)\)", text, re.MULTILINE | re.DOTALL)
    lines = [line.strip() for line in match.group(1).splitlines()]
    values = [float(item) for line in lines for item in line.lstrip("+").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def level_at(text, name, moment):
    times, values = pwl_points(text, name)
    return np.interp(moment, times, values)


def test_register_write_spans_one_logic_period_from_a_falling_edge():
    edges, _ = macro.reference_edges({"f_hz": 125e6, "first_edge_s": 2e-9}, 1e-6)
    text = macro.register_sources([(100e-9, 3, 0x95)], edges, 1.8, 1e-6)
    times, values = pwl_points(text, "reg_we")
    assert times[1] == pytest.approx(102e-9, abs=1e-15)
    assert times[3] == pytest.approx(118e-9, abs=1e-15)
    for k, bit in enumerate([1, 0, 1, 0, 1, 0, 0, 1]):
        assert level_at(text, f"reg_wdata{k}", 110e-9) == pytest.approx(1.8 * bit)
    for k, bit in enumerate([1, 1, 0]):
        assert level_at(text, f"reg_addr{k}", 110e-9) == pytest.approx(1.8 * bit)


def test_register_writes_do_not_overlap():
    edges, _ = macro.reference_edges({"f_hz": 125e6, "first_edge_s": 2e-9}, 1e-6)
    text = macro.register_sources([(100e-9, 1, 2), (101e-9, 2, 5)], edges, 1.8, 1e-6)
    times, values = pwl_points(text, "reg_we")
    rises = times[1:][np.diff(values) > 0]
    assert len(rises) == 2 and rises[1] - rises[0] >= 16e-9


def test_register_write_out_of_range_is_refused():
    edges, _ = macro.reference_edges({"f_hz": 125e6, "first_edge_s": 2e-9}, 1e-6)
    with pytest.raises(macro.ModelError):
        macro.register_sources([(100e-9, 8, 0)], edges, 1.8, 1e-6)
    with pytest.raises(macro.ModelError):
        macro.register_sources([(0.99e-6, 1, 0)], edges, 1.8, 1e-6)


# PRESET

def test_preset_state_is_consistent_with_the_opamp(params):
    state = macro.preset_state(params, {"band": 9, "trim": 4, "vctrl_v": 0.8, "integrator_v": -0.12,
                                        "aux_v": 0.93}, 2.2e-9)
    a0 = macro.opamp_gain(params)
    assert state["xmodel.out"] - state["xmodel.main"] == pytest.approx(-0.12, abs=1e-12)
    assert state["xmodel.out"] == pytest.approx(params["vcm_v"] + a0 * (0.93 - state["xmodel.main"]), abs=1e-9)
    f = fit.frequency(params, 9, 0.8)
    first = (32 + f * params["divider"]["tap32_delay_s"] - state["xmodel.count"]) / f
    assert first == pytest.approx(2.2e-9, abs=1e-15)


# RAW FILES

def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        for row in rows:
            handle.write(struct.pack(f"<{len(row)}d", *row))


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(xmodel.vctrl)", "v(tap32)"], [(0.0, 0.9, 0.0), (1e-9, 0.91, 1.8)])
    data = macro.read_raw(str(path))
    assert data["time"] == pytest.approx([0.0, 1e-9])
    assert data["xmodel.vctrl"] == pytest.approx([0.9, 0.91])
    assert data["tap32"] == pytest.approx([0.0, 1.8])


def test_garbled_raw_file_is_refused(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: test\nNo. Points: 2\nBinary:\n" + b"\0" * 16)
    with pytest.raises(macro.ModelError):
        macro.read_raw(str(path))
    path.write_text("Title: text only\n")
    with pytest.raises(macro.ModelError):
        macro.read_raw(str(path))


# FIRST PULSE

def pulse_data(up, dn, release=100e-9, vdd=1.8):
    time = np.arange(0, 200e-9, 1e-12)
    hold = np.where(time < release, vdd, 0.0)
    start = release + 4.2e-9
    signals = {}
    for name, width in (("up", up), ("dn", dn)):
        signals[name] = np.where((time >= start) & (time < start + width), vdd, 0.0)
    return {"time": time, "xmodel.hold_r": hold, "xmodel.up": signals["up"], "xmodel.dn": signals["dn"]}


@pytest.mark.parametrize("up, dn", [(1.1e-9, 0.225e-9), (0.225e-9, 0.9e-9)])
def test_first_pulse_widths_and_sign(up, dn):
    result = macro.first_pulse(pulse_data(up, dn), 1.8)
    assert result["delay_s"] == pytest.approx(4.2e-9, abs=2e-12)
    assert result["up_width_s"] == pytest.approx(up, abs=2e-12)
    assert result["dn_width_s"] == pytest.approx(dn, abs=2e-12)
    assert result["error_s"] == pytest.approx(up - dn, abs=3e-12)


def test_first_pulse_without_a_pulse_fails():
    data = pulse_data(1e-9, 0.2e-9)
    data["xmodel.dn"] = np.zeros_like(data["time"])
    with pytest.raises(macro.ModelError):
        macro.first_pulse(data, 1.8)


def test_landed_edges_take_the_point_after_the_crossing():
    time = np.array([0.0, 100e-12, 100.2e-12, 300e-12])
    signal = np.array([0.0, 0.1, 0.95, 1.8])
    assert macro.landed_edges(time, signal, 0.9) == pytest.approx([100.2e-12])


# CLOSED LOOP FROM A STEP

def test_closed_loop_of_a_first_order_step():
    period = 8e-9
    tau = 1 / (2 * math.pi * 2e6)
    moments = period * np.arange(2000)
    samples = 1 - np.exp(-(moments + period) / tau)
    frequencies = np.logspace(5, 7.5, 201)
    closed, peaking, bw3db = macro.closed_loop(moments, samples, frequencies)
    assert bw3db == pytest.approx(2e6, rel=0.05)
    assert peaking == pytest.approx(0.0, abs=0.1)
    assert abs(closed[0]) == pytest.approx(1.0, abs=0.01)


def test_closed_loop_of_a_slower_step_is_narrower():
    period = 8e-9
    moments = period * np.arange(4000)
    fast = 1 - np.exp(-(moments + period) * 2 * math.pi * 2e6)
    slow = 1 - np.exp(-(moments + period) * 2 * math.pi * 1e6)
    frequencies = np.logspace(5, 7.5, 201)
    assert macro.closed_loop(moments, slow, frequencies)[2] < 0.6 * macro.closed_loop(moments, fast, frequencies)[2]
