import pathlib

import numpy as np
import pytest

from measure.wave import read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["default_plain.txt", "default_names.txt", "single_names.txt"])
def test_ngspice_layouts_give_the_same_columns(name):
    time, sine, pulse = read_wrdata(CASES / name)
    assert len(time) == 318
    assert time[-1] == pytest.approx(5e-9)
    assert sine[0] == pytest.approx(0.9)
    assert pulse.max() == pytest.approx(1.8)
    assert np.interp(0.35e-9, time, pulse) == pytest.approx(1.8)
    assert np.interp(0.05e-9, time, pulse) == pytest.approx(0.0)


def test_single_scale_without_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1 2 3\n 1e-9 4 5 6\n 2e-9 7 8 9\n")
    columns = read_wrdata(path)
    assert len(columns) == 4
    assert list(columns[3]) == [3, 6, 9]


def test_repeated_time_keeps_the_last(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    time, value = read_wrdata(path)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(value) == [1, 3, 4]


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" time v(a)\n", "no data"),
    (" 0 1\n 1e-9 2 3\n", "columns"),
    (" 0 1\n 1e-9 abc\n", "not numeric"),
    (" 0 1\n 1e-9 nan\n", "NaN"),
    (" 0 1\n 2e-9 2\n 1e-9 3\n", "backwards"),
    (" 0 1\n 0 2\n", "does not increase"),
    (" time v(a) time v(b)\n 0 1 0 2\n 1e-9 3 2e-9 4\n", "scale column"),
    (" time v(a) v(b)\n 0 1\n 1e-9 2\n", "names"),
])
def test_garbled_input_raises(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)
