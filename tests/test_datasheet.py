import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"


def loop_figures():
    return datasheet.bench_figures(CASE, "loop", "tt")


def test_bench_figures_reads_only_figure_lines():
    figures = loop_figures()
    assert figures["band_preset"] == 9
    assert figures["power_osc_mw"] == 6.0
    assert "first" not in figures


def test_missing_bench_log_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(CASE, "loop", "ss_hot")


def test_power_groups_add_up():
    table, total = datasheet.power_table(loop_figures(), 0.25)
    assert total == pytest.approx(18.0)
    assert "| Oscillator core | 6.00 | 6.3 |" in table
    assert "| Pumps, bias of pumps, op-amp and filter | 1.70 | 1.8 |" in table
    assert "| Bias, reference buffer and detector | 1.30 | 1.0 |" in table
    assert "| Total | 18.25 | 20.4 |" in table


def test_power_missing_or_extra_block_fails():
    figures = loop_figures()
    del figures["power_div_mw"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_table(figures, 0.25)
    figures = loop_figures()
    figures["power_extra_mw"] = 0.0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_table(figures, 0.25)


def test_power_total_mismatch_fails():
    figures = loop_figures()
    figures["power_mw"] = 9.0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_table(figures, 0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worst_corner(order):
    values = {"reference_spur": [("tt", -60.0), ("ss_hot", -50.0)][::order],
              "jitter": [("tt", 0.5), ("ff_cold", 0.9)][::order]}
    table = datasheet.margin_table(values)
    assert "| Reference spur | -50.0 dBc | ss_hot | −42 dBc | 8.0 dB |" in table
    assert "| Integrated jitter, 10 kHz to 40 MHz | 0.900 ps rms | ff_cold | 1.5 ps | 0.600 ps (40%) |" in table


def test_missing_row_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.margin_table({"reference_spur": [("tt", -60.0)]})


def test_modes_section_has_the_four_modes():
    text = datasheet.modes_section()
    for heading in ("### Normal start-up", "### Reference bypass", "### Band override", "### Power-down"):
        assert heading in text
    assert "## Mode runs" not in text


def test_row_labels_follow_the_row_name_only_where_given(tmp_path, monkeypatch):
    import results_table
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,netlist\n"
                      "output_duty,tt,51.0,schematic\noutput_duty,ff_cold,52.6,schematic\n"
                      "lock_typical,tt,4.4,schematic\n")
    lines = results_table.table(values, "run X", {"output_duty": "4.0 GHz tap"})
    duty = [line for line in lines if line.startswith("| output_duty")]
    assert duty and duty[0].startswith("| output_duty, 4.0 GHz tap | 45 to 55 % | 52.6 % | ff_cold | run X, bench loop")
    assert any(line.startswith("| lock_typical | <= 50 ps | 4.4 ps | tt |") for line in lines)
    assert not any(line.startswith("| output_duty |") for line in lines)
