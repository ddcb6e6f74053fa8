from pathlib import Path

import pytest

from quietpulse.waveform import WaveformError, column, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_columns_by_name():
    table = read_table(CASES / "table_ok.txt")
    assert list(table["time"]) == [0.0, 1e-10, 2e-10]
    assert list(column(table, "V(SQ)")) == [0.0, 1.2, 1.2]


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_nan.txt", "table_backwards.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        column(read_table(CASES / "table_ok.txt"), "v(outp)")


def test_repeated_time_keeps_later_sample():
    table = read_table(CASES / "table_repeated_time.txt")
    assert list(table["time"]) == [0.0, 1e-10, 2e-10]
    assert list(column(table, "v(out)")) == [0.0, 0.5, -0.5]
