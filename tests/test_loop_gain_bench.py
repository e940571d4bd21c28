import importlib.util

import pytest

from conftest import ROOT
from model import trim_table

spec = importlib.util.spec_from_file_location("loop_gain_bench", ROOT / "benches" / "loop_gain.py")
loop_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_gain)

CASES = ROOT / "tests" / "cases" / "loop_gain"


def counter(centres, log=None):
    """count_of for bands whose long-window counts are given, recording each call."""
    def count_of(band, cycles):
        if log is not None:
            log.append((band, cycles))
        return round(centres[band] * cycles / loop_gain.LONG_WINDOW)
    return count_of


def evenly(first, step):
    return {band: first + step * band for band in range(16)}


# WINDOW COUNT

def test_window_count_at_the_target():
    assert loop_gain.window_count(4e9, 1024, 125e6) == 512
    assert loop_gain.window_count(4e9, 512, 125e6) == 256
    assert loop_gain.window_count(4.0156e9, 1024, 125e6) == 514
    assert loop_gain.window_count(4e9, 1024, 250e6) == 256


# BAND SEARCH

def test_search_visits_the_binary_trials_only():
    log = []
    band, error, counts = loop_gain.band_search(counter(evenly(470, 6), log))
    # Band 7 counts 512 and band 6 counts 506, so the search ends on 7 with no error.
    assert (band, error) == (7, 0)
    assert [b for b, _ in log] == [8, 4, 6, 7]
    assert all(cycles == loop_gain.LONG_WINDOW for _, cycles in log)
    assert counts == {8: 518, 4: 494, 6: 506, 7: 512}


@pytest.mark.parametrize("centre_9, expected", [(514, (9, 2)), (516, (8, -4)), (515, (9, 3))])
def test_search_takes_the_nearer_bracketing_band(centre_9, expected):
    centres = evenly(460, 6)
    centres[8], centres[9] = 508, centre_9
    band, error, _ = loop_gain.band_search(counter(centres))
    assert (band, error) == expected


def test_search_keeps_the_lower_band_on_a_tie():
    centres = evenly(460, 6)
    centres[8], centres[9] = 509, 515
    assert loop_gain.band_search(counter(centres))[:2] == (8, -3)


def test_search_recounts_band_zero_over_the_short_window():
    log = []
    centres = evenly(515, 6)
    centres[0] = 515
    band, error, counts = loop_gain.band_search(counter(centres, log))
    assert log[-1] == (0, loop_gain.SHORT_WINDOW)
    assert counts[0] == 2 * round(515 / 2)
    assert (band, error) == (0, counts[0] - 512)


def test_search_fails_far_beyond_either_end():
    with pytest.raises(loop_gain.SearchFailure):
        loop_gain.band_search(counter(evenly(560, 6)))
    with pytest.raises(loop_gain.SearchFailure):
        loop_gain.band_search(counter(evenly(400, 6)))


def test_search_takes_band_fifteen_within_a_step():
    band, error, _ = loop_gain.band_search(counter(evenly(420, 6)))
    assert (band, error) == (15, 510 - 512)


# TRIM TABLE

def test_trim_table_reads_back_what_the_generator_wrote(tmp_path):
    table = {(band, error): (band + 3 * error) % 8 for band in trim_table.BANDS for error in trim_table.ERRORS}
    for error in (-16, 0, 9):
        for band in trim_table.BANDS:
            table[band, error] = 5
    path = tmp_path / "trim_table.sv"
    trim_table.write_module(table, ["a test table"], path)
    assert trim_table.read_module(path) == table


def test_trim_table_of_the_logic(tmp_path):
    # The logic's table reads back into the one that writes the same file.
    source = ROOT / "rtl" / "trim_table.sv"
    table = trim_table.read_module(source)
    assert sorted(table) == [(band, error) for band in trim_table.BANDS for error in trim_table.ERRORS]
    assert set(table.values()) <= set(range(8))
    first = source.read_text().splitlines()[0]
    sources = first.split(" from ", 1)[1].split("; edit the generator", 1)[0]
    path = tmp_path / "trim_table.sv"
    trim_table.write_module(table, [sources], path)
    assert path.read_text() == source.read_text()


def test_trim_code_takes_the_end_rows_beyond_the_span():
    table = {(band, error): error % 8 for band in trim_table.BANDS for error in trim_table.ERRORS}
    assert trim_table.table_code(table, 3, 40) == table[3, 15]
    assert trim_table.table_code(table, 3, -40) == table[3, -16]
    assert trim_table.table_code(table, 3, -5) == table[3, -5]


def test_trim_table_refuses_a_short_module():
    with pytest.raises(ValueError):
        trim_table.read_module(CASES / "trim_table_short.sv")
