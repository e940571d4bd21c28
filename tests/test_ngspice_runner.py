import os
import pathlib

import pytest

from benches import ngspice

SETTINGS = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/header.spice", "SIGNOFF_NETLIST": "/tmp/cells.spice",
            "SIGNOFF_VDD": "1.62"}

DIVIDER = """resistive divider
vin in 0 1.8
r1 in out 3k
r2 out 0 1k
.control
op
echo "out_v = $&v(out)"
.endc
.end
"""


# SETTINGS FROM THE ENVIRONMENT

def test_settings_are_read_when_asked_for(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    assert ngspice.RUN_DIR == "/tmp/run"
    assert ngspice.HEADER == "/tmp/header.spice"
    assert ngspice.NETLIST == "/tmp/cells.spice"
    assert ngspice.VDD == pytest.approx(1.62)
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert ngspice.VDD == pytest.approx(1.98)


def test_from_import_takes_the_settings(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    from benches.ngspice import HEADER, VDD
    assert HEADER == "/tmp/header.spice"
    assert VDD == pytest.approx(1.62)


def test_a_missing_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        ngspice.HEADER


def test_an_unknown_name_is_an_attribute_error():
    with pytest.raises(AttributeError):
        ngspice.CORNER


# RUNS

def test_simulate_returns_the_log_in_the_given_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = tmp_path / "run"
    report = ngspice.simulate("divider", DIVIDER, str(folder))
    value = float(report.split("out_v =")[1].split()[0])
    assert value == pytest.approx(0.45, rel=1e-6)
    assert "num_threads=1" in (folder / ".spiceinit").read_text()
    assert ngspice.cpu_seconds("divider", str(folder)) >= 0
    assert (folder / "cpu.txt").read_text().startswith("divider ")
    assert os.path.exists(folder / "divider.err")


def test_simulate_defaults_to_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ngspice.simulate("divider", DIVIDER)
    assert (tmp_path / "divider.log").exists()


def test_a_deck_with_an_error_fails(tmp_path):
    broken = DIVIDER.replace("r2 out 0 1k", "r2 out 0 1k\nxmissing out 0 nosuchcell")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice.simulate("broken", broken, str(tmp_path))


# An operating point that Newton, gmin and source stepping are all barred from
# finding, so ngspice reaches it only by its transient fallback.
DIODES = """diode chain
vin in 0 1.8
r1 in a 1
d1 a b steep
d2 b 0 steep
.model steep d is=1e-30 n=0.5
.options itl1=2 gminsteps=0 srcsteps=0 noopiter
.control
op
echo "a_v = $&v(a)"
.endc
.end
"""


def test_a_transient_op_passes_unless_refused(tmp_path):
    report = ngspice.simulate("diodes", DIODES, str(tmp_path))
    assert "a_v =" in report
    assert "Transient op" in (tmp_path / "diodes.err").read_text()
    with pytest.raises(RuntimeError, match="transient op"):
        ngspice.simulate("diodes", DIODES, str(tmp_path), refuse_transient_op=True)


def test_a_converged_op_is_not_refused(tmp_path):
    report = ngspice.simulate("divider", DIVIDER, str(tmp_path), refuse_transient_op=True)
    assert float(report.split("out_v =")[1].split()[0]) == pytest.approx(0.45, rel=1e-6)


# VERILOG-A

def test_verilog_a_compiles_into_the_target(tmp_path):
    source = pathlib.Path(__file__).resolve().parents[1] / "benches" / "scaffold" / "phase" / "reference_guard.va"
    target = tmp_path / "guard.osdi"
    assert ngspice.compile_verilog_a(str(source), str(target)) == str(target)
    assert target.stat().st_size > 0


def test_a_missing_verilog_a_source_fails(tmp_path):
    with pytest.raises(RuntimeError, match="openvaf failed"):
        ngspice.compile_verilog_a(str(tmp_path / "missing.va"), str(tmp_path / "missing.osdi"))


# METERED TOP

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "metered"


def test_metered_top_brings_out_each_block_supply():
    text, blocks = ngspice.metered_top(CASES / "two_blocks.spice")
    assert blocks == ["first", "second"]
    lines = text.splitlines()
    assert lines[0] == ".subckt swavelo_analog_metered in out vdd vss supply_first supply_second"
    assert "xfirst in mid supply_first vss inverter" in lines
    assert "xsecond mid out supply_second vss inverter" in lines
    assert "cwire mid vss 5f" in lines


def test_metered_top_refuses_other_elements_on_vdd():
    with pytest.raises(RuntimeError):
        ngspice.metered_top(CASES / "decap_on_vdd.spice")


def test_metered_top_of_the_analog_top():
    text, blocks = ngspice.metered_top(pathlib.Path(ngspice.ROOT) / "blocks" / "swavelo_analog.spice")
    assert {"osc", "div", "out", "filter", "main", "aux5"} <= set(blocks)
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == len(blocks)
    assert not any(" vdd " in line for line in instances)
