import pathlib

import pytest

from flow import netlist_spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "netlist_spice"


@pytest.fixture(scope="module")
def cells():
    return netlist_spice.read_cells([CASES / "cells.spice"])


def convert(name, cells):
    return netlist_spice.convert((CASES / name).read_text(), cells, "top")


def test_cell_ports_and_inputs(cells):
    assert cells["sky130_fd_sc_hd__dfrtp_1"]["ports"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cells["sky130_fd_sc_hd__nand2_1"]["inputs"] == {"A", "B"}
    assert cells["sky130_fd_sc_hd__conb_1"]["inputs"] == set()


def test_subckt_ports_msb_first(cells):
    lines = convert("good.v", cells).splitlines()
    assert ".subckt top clk rst_n data1 data0 q y1 y0 tied vdd vss" in lines
    assert lines[-1] == ".ends top"


def test_port_order_and_supplies(cells):
    lines = convert("good.v", cells).splitlines()
    assert "x_2_ data1 data0 vss vss vdd vdd n__1_ sky130_fd_sc_hd__nand2_1" in lines
    assert "xcore_state_reg clk n__1_ rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in lines


def test_tie_cell_and_assigns(cells):
    lines = convert("good.v", cells).splitlines()
    assert "xtie vss vss vdd vdd n_tie_HI tied sky130_fd_sc_hd__conb_1" in lines
    assert "vlink0 y1 q 0" in lines
    assert "vlink1 y0 vss 0" in lines


def test_tap_cell_left_out(cells):
    text = convert("good.v", cells)
    assert "tapvpwrvgnd" not in text.split(".subckt")[1]
    assert "left out: 1." in text


@pytest.mark.parametrize("case, message", [
    ("missing_cell.v", "sky130_fd_sc_hd__inv_1 of instance _2_ is not in the cell library"),
    ("garbled.v", "line 5: cannot read"),
    ("open_input.v", "input B of _1_"),
])
def test_bad_netlists_fail(cells, case, message):
    with pytest.raises(netlist_spice.NetlistError, match=message):
        convert(case, cells)


def test_command_fails_on_unknown_cell(tmp_path):
    output = tmp_path / "logic.spice"
    status = netlist_spice.main([str(CASES / "missing_cell.v"), str(output), "--cells", str(CASES / "cells.spice"),
                                 "--top", "top"])
    assert status == 1
    assert not output.exists()


def test_placed_netlist(cells):
    lines = convert("placed.v", cells).splitlines()
    assert ".subckt top clk data1 data0 y vdd vss" in lines
    assert "x_1_ data1 data0 vss vss vdd vdd n_net1 sky130_fd_sc_hd__nand2_1" in lines
    assert "xcore_state_reg_0___DFF_PN0_ clk n_net1 vdd vss vss vdd vdd y sky130_fd_sc_hd__dfrtp_1" in lines


def test_power_ports_become_the_supplies(cells):
    lines = convert("power_ports.v", cells).splitlines()
    assert ".subckt top a y vdd vss" in lines
    assert "x_1_ a vdd vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in lines
