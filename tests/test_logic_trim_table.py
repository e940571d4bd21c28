import importlib.util
import json
import math

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("trim_table", ROOT / "model" / "trim_table.py")
trim_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_table)

SHAPE_VOLTS = (0.3, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.5)


def write_tuning(path, kvco, bands=range(16), vcm=0.9):
    """Straight tuning lines, 1% apart at VCM, with the given Kvco in Hz/V for each band."""
    lines = ["band,vctrl,f_ghz"]
    for band in bands:
        centre = 4e9 * 1.01 ** (band - 8)
        volts = SHAPE_VOLTS if band == 8 else (0.3, vcm, 1.5)
        for volt in volts:
            lines.append(f"{band},{volt:.4f},{(centre + kvco(band) * (volt - vcm)) / 1e9:.7f}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# LC TANK
# A band's fixed capacitance plus a varactor that bends like the one in the oscillator.

INDUCTANCE = 0.5e-9


def varactor(volt):
    return 0.3e-12 - 0.09e-12 * np.tanh(2.5 * (np.asarray(volt) - 0.85))


def band_capacitance(band):
    return 2.95e-12 - 0.03e-12 * band


def lc_frequency(band, volt):
    return 1 / (2 * math.pi * np.sqrt(INDUCTANCE * (band_capacitance(band) + varactor(volt))))


def lc_kvco(band, volt, delta=1e-6):
    return (lc_frequency(band, volt + delta) - lc_frequency(band, volt - delta)) / (2 * delta)


def write_lc(path):
    lines = ["band,vctrl,f_ghz"]
    for band in range(16):
        for volt in SHAPE_VOLTS if band == 8 else (0.3, 0.9, 1.5):
            lines.append(f"{band},{volt:.4f},{lc_frequency(band, volt) / 1e9:.9f}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_monotone_curve_keeps_a_line_and_passes_its_points():
    volts = np.array(SHAPE_VOLTS)
    grid = np.linspace(0.3, 1.5, 121)
    assert trim_table.monotone_curve(volts, 4e9 + 150e6 * volts, grid) == pytest.approx(4e9 + 150e6 * grid)
    bent = lc_frequency(8, volts)
    assert trim_table.monotone_curve(volts, bent, volts) == pytest.approx(bent, rel=1e-12)
    assert np.all(np.diff(trim_table.monotone_curve(volts, bent, grid)) > 0)


def test_nominal_kvco_gives_the_nominal_code(tmp_path):
    curves = trim_table.read_tuning(write_tuning(tmp_path / "a.csv", lambda band: 150e6))
    assert trim_table.ideal_code(curves, 8, 0) == pytest.approx(4.0, abs=0.01)
    assert trim_table.ideal_code(curves, 8, 5) == pytest.approx(4.0, abs=0.01)


def test_low_kvco_raises_the_code_two_steps(tmp_path):
    curves = trim_table.read_tuning(write_tuning(tmp_path / "a.csv", lambda band: 150e6 / 1.104 ** 2))
    assert trim_table.ideal_code(curves, 8, 0) == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("band, error", [(5, -2), (8, 1), (10, 2), (11, -1)])
def test_kvco_of_an_lc_tank_at_its_lock_point(tmp_path, band, error):
    """Bands measured at three points follow the shape band as an LC tank does, Kvco read where the loop settles."""
    curves = trim_table.read_tuning(write_lc(tmp_path / "lc.csv"))
    target = lc_frequency(band, 0.9) * 512 / (512 + error)
    grid = np.linspace(0.3, 1.5, 120001)
    volt = float(np.interp(target, lc_frequency(band, grid), grid))
    expected = 4 + math.log(150e6 / lc_kvco(band, volt)) / math.log(1.104)
    assert trim_table.ideal_code(curves, band, error) == pytest.approx(expected, abs=0.25)


def test_corners_meet_midway_between_their_codes(tmp_path):
    """Codes 2, 6 and 6 give 4, the code nearest the worst corner, where their mean would give 5."""
    slopes = (150e6 * 1.104 ** 2, 150e6 / 1.104 ** 2, 150e6 / 1.104 ** 2)
    corners = [trim_table.read_tuning(write_tuning(tmp_path / f"{k}.csv", lambda band, s=s: s))
               for k, s in enumerate(slopes)]
    assert trim_table.build_table(corners)[8, 0] == 4
    assert trim_table.build_table(corners[::-1])[8, 0] == 4


def test_band_out_of_the_locked_range_takes_the_common_code(tmp_path):
    curves = trim_table.read_tuning(write_tuning(tmp_path / "a.csv", lambda band: 150e6))
    assert not trim_table.in_use(curves, 0) and trim_table.in_use(curves, 8)
    table = trim_table.build_table([curves])
    assert table[0, 0] == table[15, 0] == 4


def test_measured_json_reads_like_the_csv(tmp_path):
    csv_curves = trim_table.read_tuning(write_lc(tmp_path / "lc.csv"))
    volts = list(SHAPE_VOLTS)
    tuning = {"vctrl_v": volts, "bands": {}, "measured_vctrl_v": {}}
    for band in range(16):
        tuning["bands"][str(band)] = [float(lc_frequency(band, v)) for v in volts]
        tuning["measured_vctrl_v"][str(band)] = volts if band == 8 else [0.3, 0.9, 1.5]
    path = tmp_path / "measured.json"
    path.write_text(json.dumps({"tuning": tuning}))
    json_curves = trim_table.read_tuning(str(path))
    for band in (3, 8, 12):
        assert json_curves[band][0] == pytest.approx(csv_curves[band][0])
        assert json_curves[band][1] == pytest.approx(csv_curves[band][1], rel=1e-9)
    assert trim_table.ideal_code(json_curves, 10, 2) == pytest.approx(trim_table.ideal_code(csv_curves, 10, 2), abs=1e-3)


def test_measured_json_takes_vcm_from_its_supply(tmp_path):
    # The model bench also measures the end bands at 0.3 V, so band 0 has no middle point.
    volts = list(SHAPE_VOLTS)
    tuning = {"vctrl_v": volts, "bands": {}, "measured_vctrl_v": {}}
    for band in range(16):
        tuning["bands"][str(band)] = [float(lc_frequency(band, v)) for v in volts]
        tuning["measured_vctrl_v"][str(band)] = volts if band == 8 else [0.3, 0.9] if band in (0, 15) else [0.9]
    path = tmp_path / "measured.json"
    path.write_text(json.dumps({"vdd": 1.8, "tuning": tuning}))
    assert trim_table.read_tuning(str(path))["vcm"] == 0.9
    path.write_text(json.dumps({"vdd": 1.7, "tuning": tuning}))
    with pytest.raises(ValueError, match="no point at VCM"):
        trim_table.read_tuning(str(path))


def test_missing_band_fails(tmp_path):
    with pytest.raises(ValueError):
        trim_table.read_tuning(write_tuning(tmp_path / "a.csv", lambda band: 150e6, bands=range(15)))


def test_sparse_shape_band_fails(tmp_path):
    path = write_tuning(tmp_path / "a.csv", lambda band: 150e6)
    kept = [row for row in open(path).read().splitlines()
            if not row.startswith("8,") or row[2:8] in ("0.3000", "0.9000", "1.5000", "1.0000")]
    (tmp_path / "b.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError):
        trim_table.read_tuning(str(tmp_path / "b.csv"))


def test_band_without_a_vcm_point_fails(tmp_path):
    path = write_tuning(tmp_path / "a.csv", lambda band: 150e6)
    kept = [row for row in open(path).read().splitlines() if not (row.startswith("5,") and row[2:8] != "1.5000")]
    (tmp_path / "b.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError):
        trim_table.read_tuning(str(tmp_path / "b.csv"))
