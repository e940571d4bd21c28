import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("trim_table", ROOT / "model" / "trim_table.py")
trim_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_table)


def write_tuning(path, kvco, bands=range(16), vcm=0.9):
    """Straight tuning lines, 1% apart at VCM, with the given Kvco in Hz/V for each band."""
    lines = ["band,vctrl,f_ghz"]
    for band in bands:
        centre = 4e9 * 1.01 ** (band - 8)
        volts = (0.3, vcm - 0.1, vcm, vcm + 0.1, 1.5) if band == 8 else (0.3, vcm, 1.5)
        for volt in volts:
            lines.append(f"{band},{volt:.4f},{(centre + kvco(band) * (volt - vcm)) / 1e9:.7f}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_nominal_kvco_gives_the_nominal_code(tmp_path):
    curves = trim_table.read_tuning(write_tuning(tmp_path / "a.csv", lambda band: 150e6))
    assert trim_table.ideal_code(curves, 3, 0) == pytest.approx(4.0, abs=0.01)
    assert trim_table.ideal_code(curves, 3, 5) == pytest.approx(4.0, abs=0.01)


def test_low_kvco_raises_the_code_two_steps(tmp_path):
    curves = trim_table.read_tuning(write_tuning(tmp_path / "a.csv", lambda band: 150e6 / 1.104 ** 2))
    assert trim_table.ideal_code(curves, 12, 0) == pytest.approx(6.0, abs=0.01)


def test_band_enters_only_where_its_corners_differ_by_half_a_step(tmp_path):
    steep = lambda band: 150e6 * (1.104 ** 2 if band == 10 else 1.0)
    corners = [trim_table.read_tuning(write_tuning(tmp_path / f"{k}.csv", steep)) for k in range(3)]
    table = trim_table.build_table(corners)
    assert table[10, 0] == 2 and table[9, 0] == 4 and table[11, 0] == 4
    mild = lambda band: 150e6 * (1.104 ** 0.4 if band == 10 else 1.0)
    corners = [trim_table.read_tuning(write_tuning(tmp_path / f"m{k}.csv", mild)) for k in range(3)]
    assert trim_table.build_table(corners)[10, 0] == 4


def test_band_out_of_the_locked_range_takes_the_common_code(tmp_path):
    steep = lambda band: 150e6 * (1.104 ** 3 if band == 0 else 1.0)
    curves = trim_table.read_tuning(write_tuning(tmp_path / "a.csv", steep))
    assert not trim_table.in_use(curves, 0) and trim_table.in_use(curves, 8)
    assert trim_table.build_table([curves])[0, 0] == 4


def test_missing_band_fails(tmp_path):
    with pytest.raises(ValueError):
        trim_table.read_tuning(write_tuning(tmp_path / "a.csv", lambda band: 150e6, bands=range(15)))
