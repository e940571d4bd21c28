import pathlib
import shutil

import pytest

from model.area import area_ratios, filter_capacitors, mim_capacitance, passive_same_current, passive_same_resistor

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "area"

# Hand-computed for the case netlists: C2 is two 20 um squares, C1 one 10 um square, C4 one 20 um square and the
# compensation one 15 um square, with 2.00 fF/um^2 and 0.19 fF/um on sides shortened by 0.025 um, and B = 5.
C2 = 1626.3645e-15
C1 = 206.58225e-15
ACTIVE_AREA = 1525.0
SAME_RESISTOR = (8338.40475e-15, 211.8303e-15)
SAME_RESISTOR_AREA = 4650.54
SAME_CURRENT = (1586.0717e-15, 40.2928e-15)
SAME_CURRENT_AREA = 1202.53


def test_unit_capacitance():
    assert mim_capacitance(20, 20) == pytest.approx(813.18225e-15, rel=1e-9)
    assert mim_capacitance(10, 10) == pytest.approx(C1, rel=1e-9)


def test_roles_and_areas_from_the_netlists():
    parts = filter_capacitors(CASES / "good")
    assert parts["c2"]["capacitance_f"] == pytest.approx(C2, rel=1e-9)
    assert parts["c1"]["capacitance_f"] == pytest.approx(C1, rel=1e-9)
    assert parts["c2"]["area_um2"] == pytest.approx(800)
    assert parts["c1"]["area_um2"] == pytest.approx(100)
    assert parts["c4"]["area_um2"] == pytest.approx(400)
    assert parts["compensation"]["area_um2"] == pytest.approx(225)


def test_passive_capacitors():
    assert passive_same_resistor(C1, C2, 5) == pytest.approx(SAME_RESISTOR, rel=1e-5)
    assert passive_same_current(C1, C2, 5) == pytest.approx(SAME_CURRENT, rel=1e-5)


def test_hand_computed_ratios():
    result = area_ratios(5, CASES / "good")
    assert result["active_area_um2"] == pytest.approx(ACTIVE_AREA)
    assert result["passive_same_resistor_area_um2"] == pytest.approx(SAME_RESISTOR_AREA, rel=1e-5)
    assert result["passive_same_current_area_um2"] == pytest.approx(SAME_CURRENT_AREA, rel=1e-5)
    assert result["filter_area_ratio"] == pytest.approx(0.32792, rel=1e-4)
    assert result["filter_area_ratio_same_current"] == pytest.approx(1.26816, rel=1e-4)


def test_ratios_are_not_swapped_or_inverted():
    result = area_ratios(5, CASES / "good")
    assert result["filter_area_ratio"] < 0.5 < 1 < result["filter_area_ratio_same_current"]


def test_a_larger_c1_moves_the_figures(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "tree")
    path = tmp_path / "tree" / "blocks" / "loop_filter.spice"
    path.write_text(path.read_text().replace("xc1 aux vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                                             "xc1 aux vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20"))
    before = area_ratios(5, CASES / "good")
    after = area_ratios(5, tmp_path / "tree")
    assert after["active_area_um2"] == pytest.approx(ACTIVE_AREA + 300)
    assert after["filter_area_ratio_same_current"] != pytest.approx(before["filter_area_ratio_same_current"], rel=0.01)


def test_unknown_capacitor_fails():
    with pytest.raises(ValueError, match="no known role"):
        filter_capacitors(CASES / "stray")


def test_missing_compensation_fails():
    with pytest.raises(ValueError, match="compensation"):
        filter_capacitors(CASES / "nocomp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        filter_capacitors(tmp_path)
